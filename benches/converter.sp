converter duty cycle, trim reach and delay at 3.2 GHz output
* =============================================================================
* converter.sp: CML-to-CMOS converter and duty trim testbench
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
* The divider is clocked by complementary CMOS pulses through 100 ohm at
* 6.4 GHz. The converter on I is measured and drives a real gate plus the
* XOR and update-divider loads. The other three set the divider load.
.param period=156.25p code=8

* Every supply but the bias one ramps up from zero, so the operating point
* is trivial there. The balanced, high-gain states of the divider and the
* converters otherwise stall the operating point at some corners.
vsup  vdd      0 {vdd}
vring vdd_ring 0 pwl(0 0 100p {vdd})
vckp sp 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
vckn sn 0 pulse({vdd} 0 20p 15p 15p {period/2-15p} {period})
rckp sp ckp 100
rckn sn ckn 100

xbias    vbn vbp vdd 0 bias
xdivider ckp ckn ip in qp qn vbp vdd_ring 0 divider

* trim code
vt0 t0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

xdut     ip in t0 t1 t2 t3 ph_i  vdd_ring 0 converter
xconv_ib in ip t0 t1 t2 t3 ph_ib vdd_ring 0 converter
xconv_q  qp qn t0 t1 t2 t3 ph_q  vdd_ring 0 converter
xconv_qb qn qp t0 t1 t2 t3 ph_qb vdd_ring 0 converter

* loads
ven    en    0   {vdd}
xgate  ph_i  en  0 out vdd_ring 0 gate
cout   out   0   {10f*cspread}
cph_i  ph_i  0   {2f*cspread}
cph_ib ph_ib 0   {3f*cspread}
cph_q  ph_q  0   {3f*cspread}
cph_qb ph_qb 0   {3f*cspread}

.options method=trap

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Codes 0, 8 and 15, each for 12 input cycles. Duty and delay are taken on
* the third output cycle.
.control
set run = 0
foreach setting 0 8 15
  alterparam code=$setting
  reset
  tran 0.5p 1.875n
  let di = v(ip) - v(in)
  let mid = vecmax(v(vdd))/2
  let cross = -1
  let rise = -1
  let fall = -1
  let next = -1
  meas tran cross when di=0 rise=1 td=0.9n
  meas tran rise when v(ph_i)=$&mid rise=1 td=$&cross
  meas tran fall when v(ph_i)=$&mid fall=1 td=$&rise
  meas tran next when v(ph_i)=$&mid rise=1 td=$&fall
  if cross < 0 or rise < 0 or fall < 0 or next < 0
    echo Error: a converter edge is missing at code $setting
    quit 1
  end
  let duty = 100*(fall - rise)/(next - rise)
  let delay = 1e12*(rise - cross)
  if $run = 0
    set duty_low = $&duty
    set delay_low = $&delay
  end
  if $run = 1
    set duty_mid = $&duty
    set delay_mid = $&delay
  end
  if $run = 2
    set duty_high = $&duty
    set delay_high = $&delay
  end
  let following = $run + 1
  set run = $&following
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let duty_pct = $duty_mid
let duty_code0_pct = $duty_low
let duty_code15_pct = $duty_high
let lsb_pct = ($duty_high - $duty_low)/15
let rise_shift_ps = $delay_high - $delay_low
let delay_ps = $delay_mid
print duty_pct duty_code0_pct duty_code15_pct lsb_pct rise_shift_ps delay_ps
.endc

.end
