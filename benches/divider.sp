divider frequency, I/Q spacing, swing and current at 6.4 and 3.2 GHz input
* =============================================================================
* divider.sp: divide-by-two testbench through the real clock path
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param period=312.5p

vsup  vdd     0  {vdd}
vdiv  vdd_div 0  {vdd}
vclk  src     0  pulse(0 {vdd} 50p 15p 15p {period/2-15p} {period})
rsrc  src     clkin 50

xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun
xadjuster bp bn 0 0 0 0 0 0 0 0 0 ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd_div 0 divider

* converters at mid-scale trim, each with a gate-sized load
vtrim trim 0 {vdd}
xconv_i  ip in 0 0 0 trim ph_i  vdd 0 converter
xconv_ib in ip 0 0 0 trim ph_ib vdd 0 converter
xconv_q  qp qn 0 0 0 trim ph_q  vdd 0 converter
xconv_qb qn qp 0 0 0 trim ph_qb vdd 0 converter
cph_i  ph_i  0 {2f*cspread}
cph_ib ph_ib 0 {2f*cspread}
cph_q  ph_q  0 {2f*cspread}
cph_qb ph_qb 0 {2f*cspread}

.options method=trap

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Each input frequency runs for 16 input cycles. Edges are taken from the
* ninth cycle on, after the divider has settled.
.control
let fin = vector(2)
let fin[0] = 6.4e9
let fin[1] = 3.2e9
let fout = vector(2)
let iq_error = vector(2)
let latch_skew = vector(2)
let swing = 0
let current = 0
let index = 0
foreach half 156.25p 312.5p
  alterparam period=$half
  reset
  let input_period = 1/fin[index]
  let settle = 8*input_period
  let stop = 16*input_period
  tran 0.5p $&stop
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)
  let mid = v(vdd)[0]/2

  * output period over three output cycles
  let ti_first = -1
  let ti_last = -1
  meas tran ti_first when di=0 rise=1 td=$&settle
  meas tran ti_last when di=0 rise=4 td=$&settle
  if ti_first < 0 or ti_last < 0
    echo Error: the divider output does not toggle
    quit 1
  end
  let fout[index] = 3/(ti_last - ti_first)

  * I rise to the next Q rise, against the ckp to ckn rising spacing
  let tq = -1
  let tckp = -1
  let tckn = -1
  meas tran tq when dq=0 rise=1 td=$&ti_first
  let before = ti_first - 0.75*input_period
  meas tran tckp when v(ckp)=$&mid rise=1 td=$&before
  meas tran tckn when v(ckn)=$&mid rise=1 td=$&tckp
  if tq < 0 or tckp < 0 or tckn < 0
    echo Error: a Q or clock edge is missing
    quit 1
  end
  let spacing = tq - ti_first
  let iq_error[index] = 1e12*(spacing - 0.25/fout[index])
  let latch_skew[index] = 1e12*(spacing - (tckn - tckp))

  * swing and current at 6.4 GHz input
  if index = 0
    let vhigh = 0
    let vlow = 1
    let idiv = 1
    let end_time = ti_first + 2/fout[index]
    meas tran vhigh max v(ip) from=$&ti_first to=$&end_time
    meas tran vlow min v(ip) from=$&ti_first to=$&end_time
    meas tran idiv avg i(vdiv) from=$&ti_first to=$&end_time
    if vhigh = 0 or vlow = 1 or idiv = 1
      echo Error: swing or current not measured
      quit 1
    end
    let swing = 1e3*(vhigh - vlow)
    let current = -1e6*idiv
  end
  let index = index + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let fout_6g4_ghz = fout[0]/1e9
let fout_3g2_ghz = fout[1]/1e9
let iq_error_6g4_ps = iq_error[0]
let iq_error_3g2_ps = iq_error[1]
let latch_skew_6g4_ps = latch_skew[0]
let latch_skew_3g2_ps = latch_skew[1]
let swing_mv = swing
let current_ua = current
print fout_6g4_ghz fout_3g2_ghz iq_error_6g4_ps iq_error_3g2_ps
print latch_skew_6g4_ps latch_skew_3g2_ps swing_mv current_ua
.endc

.end
