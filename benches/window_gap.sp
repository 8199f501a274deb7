latch window gap at the trimmed code, 3.2 GHz input at 45 and 55% duty
* =============================================================================
* window_gap.sp: ckp and ckn window gap at trimmed code
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param duty=0.45 magnitude=0 negative=0 range=3

vsup  vdd  0   {vdd}
* The divider's supply ramps up after the operating point, so that every
* pass starts the divider from the same state.
vdiv  vdd_div 0 pwl(0 0 50p 0 150p {vdd})
vclk  src  0   pulse(0 {vdd} 100p 15p 15p {duty*312.5p-15p} 312.5p)
rsrc  src  clkin 50

xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun
xadjuster bp bn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd_div 0 divider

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

.options method=trap noopiter

* -----------------------------------------------------------------------------
* Trim search and gap
* -----------------------------------------------------------------------------
* Range 3 is the finest that reaches 22 ps at tt. The signed code is found by
* bisection on the I-to-Q spacing against a quarter of the 625 ps output
* period. Both bracketing codes are then run, and the closer one is run once
* more for the window gaps.
.control
let target = 156.25e-12
let low = 0
let high = 0
let pass = 0
let code = 0
let size = 0
let spacing_low = 0
let spacing_high = 0
foreach level 0.45 0.55
  alterparam duty=$level
  let low = -63
  let high = 63
  let pass = 0
  while pass < 10

    * choose the code for this pass
    if pass < 7
      let code = floor((low + high)/2)
    end
    if pass = 7
      let code = low
    end
    if pass = 8
      let code = high
    end
    if pass = 9
      if abs(spacing_low - target) < abs(spacing_high - target)
        let code = low
      else
        let code = high
      end
    end
    let size = abs(code)
    alterparam magnitude=$&size
    if code < 0
      alterparam negative=1
    else
      alterparam negative=0
    end
    reset

    * run and measure the I-to-Q spacing
    tran 0.5p 1.5n
    let mid = v(vdd)[0]/2
    let vi = v(ip) - v(in)
    let vq = v(qp) - v(qn)
    meas tran i_rise_s when vi=0 rise=2
    meas tran q_rise_s when vq=0 rise=1 td=$&i_rise_s
    let spacing = q_rise_s - i_rise_s
    if pass < 7
      if spacing > target
        let low = code
      else
        let high = code
      end
    end
    if pass = 7
      let spacing_low = spacing
    end
    if pass = 8
      let spacing_high = spacing
    end

    * window gaps at the chosen code
    if pass = 9
      meas tran p_fall_s when v(ckp)=$&mid fall=3
      meas tran n_rise_s when v(ckn)=$&mid rise=1 td=$&p_fall_s
      meas tran n_fall_s when v(ckn)=$&mid fall=3
      meas tran p_rise_s when v(ckp)=$&mid rise=1 td=$&n_fall_s
      let gap_a = n_rise_s - p_fall_s
      let gap_b = p_rise_s - n_fall_s
      if gap_a < gap_b
        let gap = 1e12*gap_a
      else
        let gap = 1e12*gap_b
      end
      let error_ps = 1e12*(spacing - target)
      if $level = 0.45
        let gap45_ps = gap
        let code45 = code
        let trim_error45_ps = error_ps
        print gap45_ps code45 trim_error45_ps
      else
        let gap55_ps = gap
        let code55 = code
        let trim_error55_ps = error_ps
        print gap55_ps code55 trim_error55_ps
      end
    end
    let pass = pass + 1
  end
end
.endc

.end
