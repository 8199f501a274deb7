mux: routing of every select and swap setting
* =============================================================================
* mux.sp: mux routing and settling with its real sources and load
* =============================================================================

.options method=trap

* ----------------------------------------------------------------------------
* Sources, each at its own level
* ----------------------------------------------------------------------------
vsup vdd 0 {vdd}
vxor  dxor  0 0.260
vxnor dxnor 0 0.280
vi    di    0 0.300
vq    dq    0 0.400
vib   dib   0 0.420
vqb   dqb   0 0.440
xa1 dxor  xorav  0 average tau=1.2n
xa2 dxnor xnorav 0 average tau=1.2n
xa3 di    avi    0 average tau=3n
xa4 dq    avq    0 average tau=3n
xa5 dib   avib   0 average tau=3n
xa6 dqb   avqb   0 average tau=3n
xlad vmid vhi vlo vdd 0 ladder

* ----------------------------------------------------------------------------
* Select and swap, one setting every 4 ns
* ----------------------------------------------------------------------------
* Setting m holds select m/2 with swap m mod 2.
vs0   s0   0 pwl(0 0 8n 0 8.02n {vdd} 16n {vdd} 16.02n 0 24n 0 24.02n {vdd} 32n {vdd} 32.02n 0 40n 0 40.02n {vdd} 48n {vdd} 48.02n 0 56n 0 56.02n {vdd})
vs1   s1   0 pwl(0 0 16n 0 16.02n {vdd} 32n {vdd} 32.02n 0 48n 0 48.02n {vdd})
vs2   s2   0 pwl(0 0 32n 0 32.02n {vdd})
vswap swap 0 pwl(0 0 4n 0 4.02n {vdd} 8n {vdd} 8.02n 0 12n 0 12.02n {vdd} 16n {vdd} 16.02n 0 20n 0 20.02n {vdd} 24n {vdd} 24.02n 0 28n 0 28.02n {vdd} 32n {vdd} 32.02n 0 36n 0 36.02n {vdd} 40n {vdd} 40.02n 0 44n 0 44.02n {vdd} 48n {vdd} 48.02n 0 52n 0 52.02n {vdd} 56n {vdd} 56.02n 0 60n 0 60.02n {vdd})

xdut xorav xnorav avi avq avib avqb vmid vhi vlo s0 s1 s2 swap outp outn vdd 0 mux

* comparator held in reset as the load
vclk clk 0 {vdd}
xcmp clk outp outn out vdd 0 comparator

.control
tran 1p 64n

* Each setting is read 3.9 ns after it is applied. The sources sit at least
* 20 mV apart, so a deviation over 8 mV is a wrong route. The largest
* deviation is the settling error left after 3.9 ns.
let errors = 0
let settle_error_mv = 0
* select 0, swap 0: outp xorav, outn xnorav
meas tran op0 find v(outp) at=3.9n
meas tran on0 find v(outn) at=3.9n
meas tran ep0 find v(xorav) at=3.9n
meas tran en0 find v(xnorav) at=3.9n
let dev = 1e3*(abs(op0 - ep0) + abs(on0 - en0))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 0, swap 1: outp xnorav, outn xorav
meas tran op1 find v(outp) at=7.9n
meas tran on1 find v(outn) at=7.9n
meas tran ep1 find v(xnorav) at=7.9n
meas tran en1 find v(xorav) at=7.9n
let dev = 1e3*(abs(op1 - ep1) + abs(on1 - en1))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 1, swap 0: outp avi, outn vmid
meas tran op2 find v(outp) at=11.9n
meas tran on2 find v(outn) at=11.9n
meas tran ep2 find v(avi) at=11.9n
meas tran en2 find v(vmid) at=11.9n
let dev = 1e3*(abs(op2 - ep2) + abs(on2 - en2))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 1, swap 1: outp vmid, outn avi
meas tran op3 find v(outp) at=15.9n
meas tran on3 find v(outn) at=15.9n
meas tran ep3 find v(vmid) at=15.9n
meas tran en3 find v(avi) at=15.9n
let dev = 1e3*(abs(op3 - ep3) + abs(on3 - en3))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 2, swap 0: outp avib, outn vmid
meas tran op4 find v(outp) at=19.9n
meas tran on4 find v(outn) at=19.9n
meas tran ep4 find v(avib) at=19.9n
meas tran en4 find v(vmid) at=19.9n
let dev = 1e3*(abs(op4 - ep4) + abs(on4 - en4))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 2, swap 1: outp vmid, outn avib
meas tran op5 find v(outp) at=23.9n
meas tran on5 find v(outn) at=23.9n
meas tran ep5 find v(vmid) at=23.9n
meas tran en5 find v(avib) at=23.9n
let dev = 1e3*(abs(op5 - ep5) + abs(on5 - en5))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 3, swap 0: outp avqb, outn vmid
meas tran op6 find v(outp) at=27.9n
meas tran on6 find v(outn) at=27.9n
meas tran ep6 find v(avqb) at=27.9n
meas tran en6 find v(vmid) at=27.9n
let dev = 1e3*(abs(op6 - ep6) + abs(on6 - en6))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 3, swap 1: outp vmid, outn avqb
meas tran op7 find v(outp) at=31.9n
meas tran on7 find v(outn) at=31.9n
meas tran ep7 find v(vmid) at=31.9n
meas tran en7 find v(avqb) at=31.9n
let dev = 1e3*(abs(op7 - ep7) + abs(on7 - en7))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 4, swap 0: outp avq, outn avi
meas tran op8 find v(outp) at=35.9n
meas tran on8 find v(outn) at=35.9n
meas tran ep8 find v(avq) at=35.9n
meas tran en8 find v(avi) at=35.9n
let dev = 1e3*(abs(op8 - ep8) + abs(on8 - en8))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 4, swap 1: outp avi, outn avq
meas tran op9 find v(outp) at=39.9n
meas tran on9 find v(outn) at=39.9n
meas tran ep9 find v(avi) at=39.9n
meas tran en9 find v(avq) at=39.9n
let dev = 1e3*(abs(op9 - ep9) + abs(on9 - en9))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 5, swap 0: outp xorav, outn vhi
meas tran op10 find v(outp) at=43.9n
meas tran on10 find v(outn) at=43.9n
meas tran ep10 find v(xorav) at=43.9n
meas tran en10 find v(vhi) at=43.9n
let dev = 1e3*(abs(op10 - ep10) + abs(on10 - en10))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 5, swap 1: outp vhi, outn xorav
meas tran op11 find v(outp) at=47.9n
meas tran on11 find v(outn) at=47.9n
meas tran ep11 find v(vhi) at=47.9n
meas tran en11 find v(xorav) at=47.9n
let dev = 1e3*(abs(op11 - ep11) + abs(on11 - en11))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 6, swap 0: outp xorav, outn vlo
meas tran op12 find v(outp) at=51.9n
meas tran on12 find v(outn) at=51.9n
meas tran ep12 find v(xorav) at=51.9n
meas tran en12 find v(vlo) at=51.9n
let dev = 1e3*(abs(op12 - ep12) + abs(on12 - en12))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 6, swap 1: outp vlo, outn xorav
meas tran op13 find v(outp) at=55.9n
meas tran on13 find v(outn) at=55.9n
meas tran ep13 find v(vlo) at=55.9n
meas tran en13 find v(xorav) at=55.9n
let dev = 1e3*(abs(op13 - ep13) + abs(on13 - en13))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 7, swap 0: outp vmid, outn vmid
meas tran op14 find v(outp) at=59.9n
meas tran on14 find v(outn) at=59.9n
meas tran ep14 find v(vmid) at=59.9n
meas tran en14 find v(vmid) at=59.9n
let dev = 1e3*(abs(op14 - ep14) + abs(on14 - en14))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))
* select 7, swap 1: outp vmid, outn vmid
meas tran op15 find v(outp) at=63.9n
meas tran on15 find v(outn) at=63.9n
meas tran ep15 find v(vmid) at=63.9n
meas tran en15 find v(vmid) at=63.9n
let dev = 1e3*(abs(op15 - ep15) + abs(on15 - en15))
let errors = errors + floor(0.5 + (dev - 8 + abs(dev - 8))/(2*abs(dev - 8) + 1e-9))
let settle_error_mv = 0.5*(settle_error_mv + dev + abs(settle_error_mv - dev))

print errors settle_error_mv
.endc

.end
