adjuster code sweep at 6.4 GHz input, range 3
* =============================================================================
* adjuster_sweep.sp: I-to-Q spacing over the signed code
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param magnitude=0 negative=0 range=3

vsup  vdd  0   {vdd}
* The divider's supply ramps up after the operating point, because the
* operating point with the divider latches powered does not converge.
vdiv  vdd_div 0 pwl(0 0 50p 0 150p {vdd})
vclk  src  0   pulse(0 {vdd} 100p 15p 15p 63.125p 156.25p)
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
* -63 to +63 in steps of four plus both ends. The spacing must fall as the
* signed code rises.
.control
let codes = vector(33)*4 - 64
let codes[0] = -63
let codes[32] = 63
let spacing = vector(33)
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
  tran 0.5p 1.0n
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  meas tran i_rise_s when vi=0 rise=2
  meas tran q_rise_s when vq=0 rise=1 td=$&i_rise_s
  let spacing[index] = q_rise_s - i_rise_s
  let index = index + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let reversals = 0
let index = 0
while index < 32
  if spacing[index + 1] > spacing[index]
    let reversals = reversals + 1
  end
  let index = index + 1
end
let span_ps = 1e12*(spacing[0] - spacing[32])
let spacing_min_ps = 1e12*spacing[32]
let spacing_max_ps = 1e12*spacing[0]
print reversals span_ps spacing_min_ps spacing_max_ps
.endc

.end
