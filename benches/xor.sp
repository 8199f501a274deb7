xor: quadrature gain and offset of the XOR detector at 3.2 GHz
* =============================================================================
* xor.sp: XOR and XNOR averages against quadrature error
* =============================================================================

.options method=trap
.param period=312.5p edge=15p
.param high={period/2 - edge}

* ----------------------------------------------------------------------------
* Supply and phases
* ----------------------------------------------------------------------------
* I is shared. Q lags by a quarter period exactly, 3 ps more and 3 ps less.
vsup vdd 0 {vdd}
vi  isrc 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
vq0 q0src 0 pulse(0 {vdd} {period/4}      {edge} {edge} {high} {period})
vqp qpsrc 0 pulse(0 {vdd} {period/4 + 3p} {edge} {edge} {high} {period})
vqm qmsrc 0 pulse(0 {vdd} {period/4 - 3p} {edge} {edge} {high} {period})
ri  isrc  ia 100
rq0 q0src q0 100
rqp qpsrc qp 100
rqm qmsrc qm 100

* ----------------------------------------------------------------------------
* Detectors with their averages
* ----------------------------------------------------------------------------
x0 ia q0 x0 xb0 vdd 0 xor
xp ia qp xp xbp vdd 0 xor
xm ia qm xm xbm vdd 0 xor
xa0  x0  ax0  0 average tau=1.2n
xab0 xb0 axb0 0 average tau=1.2n
xap  xp  axp  0 average tau=1.2n
xabp xbp axbp 0 average tau=1.2n
xam  xm  axm  0 average tau=1.2n
xabm xbm axbm 0 average tau=1.2n

* The averages start at mid-supply so that the drive current is already
* that of steady state.
.ic v(xa0.mid)={vdd/2} v(ax0)={vdd/2} v(xab0.mid)={vdd/2} v(axb0)={vdd/2}
.ic v(xap.mid)={vdd/2} v(axp)={vdd/2} v(xabp.mid)={vdd/2} v(axbp)={vdd/2}
.ic v(xam.mid)={vdd/2} v(axm)={vdd/2} v(xabm.mid)={vdd/2} v(axbm)={vdd/2}

.control
tran 1p 2.85n

* averages over four whole periods after five
meas tran vx0  avg v(x0)  from=1.5625n to=2.8125n
meas tran vxb0 avg v(xb0) from=1.5625n to=2.8125n
meas tran vxp  avg v(xp)  from=1.5625n to=2.8125n
meas tran vxbp avg v(xbp) from=1.5625n to=2.8125n
meas tran vxm  avg v(xm)  from=1.5625n to=2.8125n
meas tran vxbm avg v(xbm) from=1.5625n to=2.8125n

let diff0_mv    = 1e3*(vx0 - vxb0)
let diffplus_mv  = 1e3*(vxp - vxbp)
let diffminus_mv = 1e3*(vxm - vxbm)
let gain_mv_per_ps = (diffplus_mv - diffminus_mv)/6
let offset_ps = diff0_mv/gain_mv_per_ps
let xor_level_mv = 1e3*vx0
print diff0_mv diffplus_mv diffminus_mv gain_mv_per_ps offset_ps xor_level_mv
.endc

.end
