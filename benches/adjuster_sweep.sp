adjuster code sweep at 6.4 GHz input, 50% and 55% duty, range 3
* =============================================================================
* adjuster_sweep.sp: I-to-Q spacing over the signed code
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param magnitude=0 negative=0 range=3 high=63.125p

vsup  vdd  0   {vdd}
* The divider's supply ramps up after the operating point, because the
* operating point with the divider latches powered does not converge.
vdiv  vdd_div 0 pwl(0 0 50p 0 150p {vdd})
vclk  src  0   pulse(0 {vdd} 100p 15p 15p {high} 156.25p)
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
* Sweep
* -----------------------------------------------------------------------------
* Range 3 is the finest that reaches 22 ps at 3.2 GHz, tt. Codes run from
* -63 to +63 in steps of four plus both ends, at 50% and then 55% input
* duty. The spacing must fall as the signed code rises. Edges are taken in
* the second output period after the divider supply ramp, because at ss the
* first ones are start-up crossings that no code moves.
.control
let codes = vector(33)*4 - 64
let codes[0] = -63
let codes[32] = 63
let spacing50 = vector(33)
let spacing55 = vector(33)
foreach duty 50 55
  if $duty = 50
    alterparam high=63.125p
  else
    alterparam high=70.9375p
  end
  let index = 0
  while index < 33
    let size = abs(codes[index])
    alterparam magnitude=$&size
    if codes[index] < 0
      alterparam negative=1
    else
      alterparam negative=0
    end
    reset
    tran 0.5p 1.2n
    let vi = v(ip) - v(in)
    let vq = v(qp) - v(qn)
    meas tran i_rise_s when vi=0 rise=3
    meas tran q_rise_s when vq=0 rise=1 td=$&i_rise_s
    if $duty = 50
      let spacing50[index] = q_rise_s - i_rise_s
    else
      let spacing55[index] = q_rise_s - i_rise_s
    end
    let index = index + 1
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let reversals_50 = 0
let reversals_55 = 0
let index = 0
while index < 32
  if spacing50[index + 1] > spacing50[index]
    let reversals_50 = reversals_50 + 1
  end
  if spacing55[index + 1] > spacing55[index]
    let reversals_55 = reversals_55 + 1
  end
  let index = index + 1
end
let reversals = reversals_50 + reversals_55
let span_ps = 1e12*(spacing50[0] - spacing50[32])
let spacing_min_ps = 1e12*spacing50[32]
let spacing_max_ps = 1e12*spacing50[0]
let span_55_ps = 1e12*(spacing55[0] - spacing55[32])
let spacing_min_55_ps = 1e12*spacing55[32]
let spacing_max_55_ps = 1e12*spacing55[0]
print reversals reversals_50 reversals_55 span_ps spacing_min_ps spacing_max_ps
print span_55_ps spacing_min_55_ps spacing_max_55_ps
.endc

.end
