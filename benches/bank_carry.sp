adjuster bank carry and side change with asynchronous code steps
* =============================================================================
* bank_carry.sp: edge excursion at code carries and side changes
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param period=156.25p range=3 lo=31 cycles=9.625 tf=1.2n dw={cycles*period}
.param l0={lo-2*floor(lo/2)} l1={floor(lo/2)-2*floor(lo/4)} l2={floor(lo/4)-2*floor(lo/8)}
.param l3={floor(lo/8)-2*floor(lo/16)} l4={floor(lo/16)-2*floor(lo/32)} l5={floor(lo/32)-2*floor(lo/64)}
.param h0={lo+1-2*floor((lo+1)/2)} h1={floor((lo+1)/2)-2*floor((lo+1)/4)} h2={floor((lo+1)/4)-2*floor((lo+1)/8)}
.param h3={floor((lo+1)/8)-2*floor((lo+1)/16)} h4={floor((lo+1)/16)-2*floor((lo+1)/32)} h5={floor((lo+1)/32)-2*floor((lo+1)/64)}

vsup  vdd  0   {vdd}
* The divider supply ramps up after the operating point, because the
* operating point with the divider latches powered does not converge.
vdiv  vdd_div 0 pwl(0 0 50p 0 150p {vdd})
vclk  src  0   pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
rsrc  src  clkin 50

xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun
xadjuster bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd_div 0 divider

* code steps
* Signed code lo, then eight steps between lo+1 and lo, a settling step to
* +1, and four steps between +1 and -1. A step every 9.625 (or 4.625) input
* periods lands at eight different phases of the clock.
vd0 d0 0 pwl(0 {vdd*l0}
+ {tf+0*dw} {vdd*l0} {tf+0*dw+20p} {vdd*h0}
+ {tf+1*dw} {vdd*h0} {tf+1*dw+20p} {vdd*l0}
+ {tf+2*dw} {vdd*l0} {tf+2*dw+20p} {vdd*h0}
+ {tf+3*dw} {vdd*h0} {tf+3*dw+20p} {vdd*l0}
+ {tf+4*dw} {vdd*l0} {tf+4*dw+20p} {vdd*h0}
+ {tf+5*dw} {vdd*h0} {tf+5*dw+20p} {vdd*l0}
+ {tf+6*dw} {vdd*l0} {tf+6*dw+20p} {vdd*h0}
+ {tf+7*dw} {vdd*h0} {tf+7*dw+20p} {vdd*l0}
+ {tf+8*dw} {vdd*l0} {tf+8*dw+20p} {vdd})
vd1 d1 0 pwl(0 {vdd*l1}
+ {tf+0*dw} {vdd*l1} {tf+0*dw+20p} {vdd*h1}
+ {tf+1*dw} {vdd*h1} {tf+1*dw+20p} {vdd*l1}
+ {tf+2*dw} {vdd*l1} {tf+2*dw+20p} {vdd*h1}
+ {tf+3*dw} {vdd*h1} {tf+3*dw+20p} {vdd*l1}
+ {tf+4*dw} {vdd*l1} {tf+4*dw+20p} {vdd*h1}
+ {tf+5*dw} {vdd*h1} {tf+5*dw+20p} {vdd*l1}
+ {tf+6*dw} {vdd*l1} {tf+6*dw+20p} {vdd*h1}
+ {tf+7*dw} {vdd*h1} {tf+7*dw+20p} {vdd*l1}
+ {tf+8*dw} {vdd*l1} {tf+8*dw+20p} 0)
vd2 d2 0 pwl(0 {vdd*l2}
+ {tf+0*dw} {vdd*l2} {tf+0*dw+20p} {vdd*h2}
+ {tf+1*dw} {vdd*h2} {tf+1*dw+20p} {vdd*l2}
+ {tf+2*dw} {vdd*l2} {tf+2*dw+20p} {vdd*h2}
+ {tf+3*dw} {vdd*h2} {tf+3*dw+20p} {vdd*l2}
+ {tf+4*dw} {vdd*l2} {tf+4*dw+20p} {vdd*h2}
+ {tf+5*dw} {vdd*h2} {tf+5*dw+20p} {vdd*l2}
+ {tf+6*dw} {vdd*l2} {tf+6*dw+20p} {vdd*h2}
+ {tf+7*dw} {vdd*h2} {tf+7*dw+20p} {vdd*l2}
+ {tf+8*dw} {vdd*l2} {tf+8*dw+20p} 0)
vd3 d3 0 pwl(0 {vdd*l3}
+ {tf+0*dw} {vdd*l3} {tf+0*dw+20p} {vdd*h3}
+ {tf+1*dw} {vdd*h3} {tf+1*dw+20p} {vdd*l3}
+ {tf+2*dw} {vdd*l3} {tf+2*dw+20p} {vdd*h3}
+ {tf+3*dw} {vdd*h3} {tf+3*dw+20p} {vdd*l3}
+ {tf+4*dw} {vdd*l3} {tf+4*dw+20p} {vdd*h3}
+ {tf+5*dw} {vdd*h3} {tf+5*dw+20p} {vdd*l3}
+ {tf+6*dw} {vdd*l3} {tf+6*dw+20p} {vdd*h3}
+ {tf+7*dw} {vdd*h3} {tf+7*dw+20p} {vdd*l3}
+ {tf+8*dw} {vdd*l3} {tf+8*dw+20p} 0)
vd4 d4 0 pwl(0 {vdd*l4}
+ {tf+0*dw} {vdd*l4} {tf+0*dw+20p} {vdd*h4}
+ {tf+1*dw} {vdd*h4} {tf+1*dw+20p} {vdd*l4}
+ {tf+2*dw} {vdd*l4} {tf+2*dw+20p} {vdd*h4}
+ {tf+3*dw} {vdd*h4} {tf+3*dw+20p} {vdd*l4}
+ {tf+4*dw} {vdd*l4} {tf+4*dw+20p} {vdd*h4}
+ {tf+5*dw} {vdd*h4} {tf+5*dw+20p} {vdd*l4}
+ {tf+6*dw} {vdd*l4} {tf+6*dw+20p} {vdd*h4}
+ {tf+7*dw} {vdd*h4} {tf+7*dw+20p} {vdd*l4}
+ {tf+8*dw} {vdd*l4} {tf+8*dw+20p} 0)
vd5 d5 0 pwl(0 {vdd*l5}
+ {tf+0*dw} {vdd*l5} {tf+0*dw+20p} {vdd*h5}
+ {tf+1*dw} {vdd*h5} {tf+1*dw+20p} {vdd*l5}
+ {tf+2*dw} {vdd*l5} {tf+2*dw+20p} {vdd*h5}
+ {tf+3*dw} {vdd*h5} {tf+3*dw+20p} {vdd*l5}
+ {tf+4*dw} {vdd*l5} {tf+4*dw+20p} {vdd*h5}
+ {tf+5*dw} {vdd*h5} {tf+5*dw+20p} {vdd*l5}
+ {tf+6*dw} {vdd*l5} {tf+6*dw+20p} {vdd*h5}
+ {tf+7*dw} {vdd*h5} {tf+7*dw+20p} {vdd*l5}
+ {tf+8*dw} {vdd*l5} {tf+8*dw+20p} 0)
vd6 d6 0 pwl(0 0
+ {tf+9*dw} 0 {tf+9*dw+20p} {vdd}
+ {tf+10*dw} {vdd} {tf+10*dw+20p} 0
+ {tf+11*dw} 0 {tf+11*dw+20p} {vdd}
+ {tf+12*dw} {vdd} {tf+12*dw+20p} 0)
vr0 r0 0 {vdd*(range - 2*floor(range/2))}
vr1 r1 0 {vdd*floor(range/2)}

.options method=trap noopiter

* -----------------------------------------------------------------------------
* Edge excursion
* -----------------------------------------------------------------------------
* Range 3 runs at 6.4 GHz across the 31 to 32 carry. Range 0 runs at 3.2 GHz
* across the 15 to 16 carry, because its code 31 delays the edge by most of
* the input high time even at 3.2 GHz and clips the ckp pulse.
* Every rising edge of ckp and ckn is timed against its input edge. For each
* step the settled delays are the two edges before the step and the last two
* before the next one, and the excursion is the farthest that any edge in
* between lies outside them.
.control
let kind = vector(13)*0 + 1
let kind[8] = 0
let kind[9] = 2
let kind[10] = 2
let kind[11] = 2
let kind[12] = 2
let worst = 0
foreach r 3 0
  if $r = 3
    let per = 156.25e-12
  else
    let per = 312.5e-12
  end
  alterparam period=$&per
  alterparam range=$r
  if $r = 3
    alterparam lo=31
    alterparam cycles=9.625
  else
    alterparam lo=15
    alterparam cycles=4.625
  end
  reset
  let dw = 9.625*per
  if $r = 0
    let dw = 4.625*per
  end
  let tf = 1.2e-9
  let tstop = tf + 13*dw
  tran 1p $&tstop 0 1p
  let mid = v(vdd)[0]/2
  let count = floor((tstop - 100e-12)/per) - 1
  let delay_p = vector(count)
  let delay_n = vector(count)

  * rising edge delays, cycle by cycle
  let n = 0
  while n < count
    let start_p = 100e-12 + n*per
    let start_n = start_p + per/2
    let edge_p = -1
    let edge_n = -1
    meas tran edge_p when v(ckp)=$&mid rise=1 td=$&start_p
    meas tran edge_n when v(ckn)=$&mid rise=1 td=$&start_n
    if edge_p < start_p or edge_n < start_n or edge_p > start_p + per or edge_n > start_n + per
      echo Error: a clock edge is missing in range $r near cycle $&n
      quit 1
    end
    let delay_p[n] = edge_p - start_p
    let delay_n[n] = edge_n - start_n
    let n = n + 1
  end

  * excursion per step
  let carry_r = 0
  let sign_r = 0
  let step_sum = 0
  let j = 0
  while j < 13
    let t_step = tf + j*dw
    let last_old = floor((t_step - 100e-12)/per) - 2
    let last_new = floor((t_step + dw - 100e-12)/per) - 2
    let excursion = vector(2)*0
    let settled = vector(4)*0
    let side = 0
    while side < 2
      if side = 0
        let delay = delay_p
      else
        let delay = delay_n
      end
      let old = (delay[last_old] + delay[last_old - 1])/2
      let new = (delay[last_new] + delay[last_new - 1])/2
      let low = old
      let high = new
      if new < old
        let low = new
        let high = old
      end
      let m = last_old + 1
      while m < last_new
        let beyond = delay[m] - high
        if low - delay[m] > beyond
          let beyond = low - delay[m]
        end
        if beyond > excursion[side]
          let excursion[side] = beyond
        end
        let m = m + 1
      end
      let settled[2*side] = old
      let settled[2*side + 1] = new
      let side = side + 1
    end
    let ckp_ps = 1e12*excursion[0]
    let ckn_ps = 1e12*excursion[1]
    let old_ps = 1e12*settled[0]
    let new_ps = 1e12*settled[1]
    let oldn_ps = 1e12*settled[2]
    let newn_ps = 1e12*settled[3]
    let step_kind = kind[j]
    echo step range $r number $&j kind $&step_kind excursion ckp $&ckp_ps ckn $&ckn_ps settled ckp $&old_ps to $&new_ps ckn $&oldn_ps to $&newn_ps
    if kind[j] = 1
      let step_sum = step_sum + abs(settled[1] - settled[0])
      if maximum(excursion) > carry_r
        let carry_r = maximum(excursion)
      end
    end
    if kind[j] = 2
      if maximum(excursion) > sign_r
        let sign_r = maximum(excursion)
      end
    end
    let j = j + 1
  end
  if carry_r > worst
    let worst = carry_r
  end
  if sign_r > worst
    let worst = sign_r
  end
  if $r = 3
    let carry_excursion_r3_ps = 1e12*carry_r
    let side_excursion_r3_ps = 1e12*sign_r
    let carry_step_r3_ps = 1e12*step_sum/8
    print carry_excursion_r3_ps side_excursion_r3_ps carry_step_r3_ps
  else
    let carry_excursion_r0_ps = 1e12*carry_r
    let side_excursion_r0_ps = 1e12*sign_r
    let carry_step_r0_ps = 1e12*step_sum/8
    print carry_excursion_r0_ps side_excursion_r0_ps carry_step_r0_ps
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let carry_excursion_ps = 1e12*worst
print carry_excursion_ps
.endc

.end
