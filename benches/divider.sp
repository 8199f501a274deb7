divider frequency, I/Q spacing, swing and current at 6.4 and 3.2 GHz input
* =============================================================================
* divider.sp: divide-by-two testbench through the real clock path
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param period=312.5p

* The divider has a supply of its own for the current figure. The divider
* and converter supplies ramp up from zero, so their part of the operating
* point is trivial. Their balanced, high-gain states otherwise stall the
* operating point at some corners.
vsup  vdd      0      {vdd}
vdiv  vdd_div  0      pwl(0 0 100p {vdd})
vconv vdd_conv 0      pwl(0 0 100p {vdd})
vclk  src      0      pulse(0 {vdd} 50p 15p 15p {period/2-15p} {period})
rsrc  src      clkin  50

xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun
xadjuster bp bn 0 0 0 0 0 0 0 0 0 ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd_div 0 divider

* converters at mid-scale trim, each loaded by its gate, XOR and divider taps
vtrim trim 0 {vdd}
xconv_i  ip in 0 0 0 trim ph_i  vdd_conv 0 converter
xconv_ib in ip 0 0 0 trim ph_ib vdd_conv 0 converter
xconv_q  qp qn 0 0 0 trim ph_q  vdd_conv 0 converter
xconv_qb qn qp 0 0 0 trim ph_qb vdd_conv 0 converter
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
set run = 0
foreach input 156.25p 312.5p
  alterparam period=$input
  reset
  let input_period = $input
  let settle = 8*input_period
  let stop = 16*input_period
  tran 0.5p $&stop

  * vectors start afresh in each new plot
  let input_period = $input
  let settle = 8*input_period
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)
  let mid = vecmax(v(vdd))/2

  * output period over three output cycles
  let ti_first = -1
  let ti_last = -1
  meas tran ti_first when di=0 rise=1 td=$&settle
  meas tran ti_last when di=0 rise=4 td=$&settle
  if ti_first < 0 or ti_last < 0
    echo Error: the divider output does not toggle
    quit 1
  end
  let fout = 3/(ti_last - ti_first)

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
  let iq_error = 1e12*(spacing - 0.25/fout)
  let latch_skew = 1e12*(spacing - (tckn - tckp))

  if $run = 0
    set fout_fast = $&fout
    set iq_error_fast = $&iq_error
    set latch_skew_fast = $&latch_skew

    * swing and current at 6.4 GHz input
    let vhigh = 0
    let vlow = 1
    let idiv = 1
    let end_time = ti_first + 2/fout
    meas tran vhigh max v(ip) from=$&ti_first to=$&end_time
    meas tran vlow min v(ip) from=$&ti_first to=$&end_time
    meas tran idiv avg i(vdiv) from=$&ti_first to=$&end_time
    if vhigh = 0 or vlow = 1 or idiv = 1
      echo Error: swing or current not measured
      quit 1
    end
    let swing = 1e3*(vhigh - vlow)
    let current = -1e6*idiv
    set swing_fast = $&swing
    set current_fast = $&current
  else
    set fout_slow = $&fout
    set iq_error_slow = $&iq_error
    set latch_skew_slow = $&latch_skew
  end
  set run = 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let fout_6g4_ghz = $fout_fast/1e9
let fout_3g2_ghz = $fout_slow/1e9
let iq_error_6g4_ps = $iq_error_fast
let iq_error_3g2_ps = $iq_error_slow
let latch_skew_6g4_ps = $latch_skew_fast
let latch_skew_3g2_ps = $latch_skew_slow
let swing_mv = $swing_fast
let current_ua = $current_fast
print fout_6g4_ghz fout_3g2_ghz iq_error_6g4_ps iq_error_3g2_ps
print latch_skew_6g4_ps latch_skew_3g2_ps swing_mv current_ua
.endc

.end
