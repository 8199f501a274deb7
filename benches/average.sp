average: step settling and level error behind a CMOS driver
* =============================================================================
* average.sp: RC average settling and level error
* =============================================================================

.options method=trap
.param period=312.5p edge=15p

* ----------------------------------------------------------------------------
* Step response, 100 mV step at 0.1 ns
* ----------------------------------------------------------------------------
vstep step 0 pwl(0 0.3 0.1n 0.3 0.12n 0.4)
xfast step fastout 0 average tau=1.2n
xslow step slowout 0 average tau=3n

* ----------------------------------------------------------------------------
* 3.2 GHz clock at 50% through a converter-sized inverter
* ----------------------------------------------------------------------------
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
rclk clks clk 100
Ndp drv clk vdd vdd pmos_lvt l=20n nfin=4
Ndn drv clk 0   0   nmos_lvt l=20n nfin=4
xdrvfast drv drvfast 0 average tau=1.2n
xdrvslow drv drvslow 0 average tau=3n

.ic v(xdrvfast.mid)={vdd/2} v(drvfast)={vdd/2} v(xdrvslow.mid)={vdd/2} v(drvslow)={vdd/2}

.control
tran 1p 75n

* settling to 0.1% of the step
meas tran tfast when v(fastout)=0.3999 cross=1
meas tran tslow when v(slowout)=0.3999 cross=1
let settle_fast_ns = (tfast - 0.1e-9)*1e9
let settle_slow_ns = (tslow - 0.1e-9)*1e9

* level against vdd times the measured duty, over 4 periods after 3
meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply/2
meas tran thigh trig v(drv) val=$&vhalf rise=4 targ v(drv) val=$&vhalf fall=5
meas tran tper  trig v(drv) val=$&vhalf rise=4 targ v(drv) val=$&vhalf rise=5
meas tran lvdrv  avg v(drv)     from=0.9375n to=2.1875n
let duty_pct = 100*thigh/tper
let ideal = vsupply*thigh/tper
let dc_error_mv = 1e3*(lvdrv - ideal)
print settle_fast_ns settle_slow_ns duty_pct dc_error_mv
.endc

.end
