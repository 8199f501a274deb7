adjuster code reach, step and falling-edge shift at 3.2 GHz
* =============================================================================
* adjuster.sp: adjuster reach and step per starve range
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param magnitude=0 negative=0 range=0
.param half=156.25p

vsup  vdd  0   {vdd}
vclk  src  0   pulse(0 {vdd} 100p 15p 15p {half-15p} 312.5p)
rsrc  src  clkin 50

xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun
xadjuster bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd 0 divider

* code and range
vd0 d0 0 {vdd*(floor(magnitude/1)  - 2*floor(magnitude/2))}
vd1 d1 0 {vdd*(floor(magnitude/2)  - 2*floor(magnitude/4))}
vd2 d2 0 {vdd*(floor(magnitude/4)  - 2*floor(magnitude/8))}
vd3 d3 0 {vdd*(floor(magnitude/8)  - 2*floor(magnitude/16))}
vd4 d4 0 {vdd*(floor(magnitude/16) - 2*floor(magnitude/32))}
vd5 d5 0 {vdd*(floor(magnitude/32) - 2*floor(magnitude/64))}
vd6 d6 0 {vdd*negative}
vr0 r0 0 {vdd*(range - 2*floor(range/2))}
vr1 r1 0 {vdd*floor(range/2)}

* The plain Newton start met a NaN in the operating point at ff, range 3.
* Gmin stepping straight away finds it.
.options method=trap noopiter

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
* Each range is run at code 0, +63 and -63. Edges are taken in the third
* input cycle, once the divider has settled.
.control
let reach = vector(4)
let lsb = vector(4)
let shift = vector(4)
let usable = vector(4)*0 + 1
foreach r 0 1 2 3
  let rise_p = vector(3)
  let rise_n = vector(3)
  let fall_p = vector(3)
  let fall_n = vector(3)
  let index = 0
  foreach setting 0 1 2
    if $setting = 0
      alterparam magnitude=0
      alterparam negative=0
    end
    if $setting = 1
      alterparam magnitude=63
      alterparam negative=0
    end
    if $setting = 2
      alterparam magnitude=63
      alterparam negative=1
    end
    alterparam range=$r
    reset
    tran 0.5p 1.05n
    let mid = v(vdd)[0]/2
    let ckp_rise_s = -1
    let ckn_rise_s = -1
    let ckp_fall_s = -1
    let ckn_fall_s = -1
    meas tran ckp_rise_s trig v(clkin) val=$&mid rise=3 targ v(ckp) val=$&mid rise=3
    meas tran ckn_rise_s trig v(clkin) val=$&mid fall=3 targ v(ckn) val=$&mid rise=3
    meas tran ckp_fall_s trig v(clkin) val=$&mid fall=3 targ v(ckp) val=$&mid fall=3
    meas tran ckn_fall_s trig v(clkin) val=$&mid rise=3 targ v(ckn) val=$&mid fall=3
    if ckp_rise_s < 0 or ckn_rise_s < 0 or ckp_fall_s < 0 or ckn_fall_s < 0
      if $setting = 0
        echo Error: an edge is missing at code 0 in range $r
        quit 1
      end
      let usable[$r] = 0
    end
    let rise_p[index] = ckp_rise_s
    let rise_n[index] = ckn_rise_s
    let fall_p[index] = ckp_fall_s
    let fall_n[index] = ckn_fall_s
    let index = index + 1
  end

  if usable[$r] = 0
    continue
  end

  * spacing is ckp rise to ckn rise, so +63 shortens it and -63 lengthens it
  let shorter = rise_p[1] - rise_p[0] - (rise_n[1] - rise_n[0])
  let longer  = rise_n[2] - rise_n[0] - (rise_p[2] - rise_p[0])
  if shorter < longer
    let reach[$r] = 1e12*shorter
  else
    let reach[$r] = 1e12*longer
  end
  let lsb[$r] = 1e12*(shorter + longer)/126
  let moved = abs(fall_p - fall_p[0]) + abs(fall_n - fall_n[0])
  let shift[$r] = 1e12*maximum(moved)
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A range whose full code swallows the clock pulse prints no reach or step.
* The usable_rN figures say which ranges were measured.
let usable_r0 = usable[0]
let usable_r1 = usable[1]
let usable_r2 = usable[2]
let usable_r3 = usable[3]
print usable_r0 usable_r1 usable_r2 usable_r3
if usable[0] = 1
  let reach_r0_ps = reach[0]
  let lsb_r0_ps = lsb[0]
  print reach_r0_ps lsb_r0_ps
end
if usable[1] = 1
  let reach_r1_ps = reach[1]
  let lsb_r1_ps = lsb[1]
  print reach_r1_ps lsb_r1_ps
end
if usable[2] = 1
  let reach_r2_ps = reach[2]
  let lsb_r2_ps = lsb[2]
  print reach_r2_ps lsb_r2_ps
end
if usable[3] = 1
  let reach_r3_ps = reach[3]
  let lsb_r3_ps = lsb[3]
  print reach_r3_ps lsb_r3_ps
end
let falling_shift_ps = maximum(shift*usable)
print falling_shift_ps
.endc

.end
