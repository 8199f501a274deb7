balun delays, skew, swing and current at 6.4 GHz
* =============================================================================
* balun.sp: CG and CS delays, swing and supply current
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
vsup  vdd   0  {vdd}
vbal  vddb  0  {vdd}
vclk  src   0  pulse(0 {vdd} 100p 15p 15p 63.125p 156.25p)
rsrc  src   clkin 50

xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vddb 0 balun
xadjuster bp bn lo lo lo lo lo lo lo hi hi ckp ckn vbn vbp vdd 0 adjuster
xdivider  ckp ckn ip in qp qn vbp vdd 0 divider

* code 0, range 3
vlo lo 0 0
vhi hi 0 {vdd}

.options method=trap noopiter

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* Delays run from rx at vdd/2 to each output at its own mid-swing, in the
* fifth input cycle. The current is the balun supply over four cycles.
.control
tran 0.25p 1.0n
let mid = v(vdd)[0]/2
meas tran p_max max v(bp) from=600p to=1n
meas tran p_min min v(bp) from=600p to=1n
meas tran n_max max v(bn) from=600p to=1n
meas tran n_min min v(bn) from=600p to=1n
let p_mid = (p_max + p_min)/2
let n_mid = (n_max + n_min)/2
meas tran cg_rise_s trig v(rx) val=$&mid rise=5 targ v(bp) val=$&p_mid rise=5
meas tran cg_fall_s trig v(rx) val=$&mid fall=5 targ v(bp) val=$&p_mid fall=5
meas tran cs_rise_s trig v(rx) val=$&mid fall=5 targ v(bn) val=$&n_mid rise=5
meas tran cs_fall_s trig v(rx) val=$&mid rise=5 targ v(bn) val=$&n_mid fall=5
meas tran supply_a avg i(vbal) from=375p to=1n

let cg_rise_ps = 1e12*cg_rise_s
let cg_fall_ps = 1e12*cg_fall_s
let cs_rise_ps = 1e12*cs_rise_s
let cs_fall_ps = 1e12*cs_fall_s
let skew_ps = (cg_rise_ps + cg_fall_ps - cs_rise_ps - cs_fall_ps)/2
let swing_p_mv = 1e3*(p_max - p_min)
let swing_n_mv = 1e3*(n_max - n_min)
let current_ua = -1e6*supply_a

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
print cg_rise_ps cg_fall_ps cs_rise_ps cs_fall_ps skew_ps
print swing_p_mv swing_n_mv current_ua
.endc

.end
