comparator: decisions, delay and kickback behind the mux
* =============================================================================
* comparator.sp: comparator decisions through the mux at 100 MHz
* =============================================================================

.options method=trap

* ----------------------------------------------------------------------------
* Supply and update clock
* ----------------------------------------------------------------------------
vsup vdd 0 {vdd}
vclk clks 0 pulse({vdd} 0 5n 20p 20p 4.98n 10n)
rclk clks clk 50

* ----------------------------------------------------------------------------
* Input difference behind the XOR and XNOR averages
* ----------------------------------------------------------------------------
* Cycle 0 sets the latch low at -2 mV. Cycles 1 to 6 see +2, -2, -0.5, +0.5, +0.2
* and -0.2 mV, with swap 0, 0, 1, 1, 0, 0, so that every decision toggles
* the output. Each step is applied 1 ns after the decision before it.
.param cm=0.35
vdp drvp 0 pwl(0 {cm-1m}
+  5.98n {cm-1m}      6n {cm+1m}
+ 15.98n {cm+1m}     16n {cm-1m}
+ 25.98n {cm-1m}     26n {cm-0.25m}
+ 35.98n {cm-0.25m}  36n {cm+0.25m}
+ 45.98n {cm+0.25m}  46n {cm+0.1m}
+ 55.98n {cm+0.1m}   56n {cm-0.1m})
vdn drvn 0 pwl(0 {cm+1m}
+  5.98n {cm+1m}      6n {cm-1m}
+ 15.98n {cm-1m}     16n {cm+1m}
+ 25.98n {cm+1m}     26n {cm+0.25m}
+ 35.98n {cm+0.25m}  36n {cm-0.25m}
+ 45.98n {cm-0.25m}  46n {cm-0.1m}
+ 55.98n {cm-0.1m}   56n {cm+0.1m})

xavx drvp xorav  0 average tau=1.2n
xavn drvn xnorav 0 average tau=1.2n
xlad vmid vhi vlo vdd 0 ladder

* ----------------------------------------------------------------------------
* Mux at select 0
* ----------------------------------------------------------------------------
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vswap swap 0 pwl(0 0 30.05n 0 30.07n {vdd} 50.05n {vdd} 50.07n 0)

xmux xorav xnorav vmid vmid vmid vmid vmid vhi vlo s0 s1 s2 swap cmpp cmpn vdd 0 mux
xdut clk cmpp cmpn out vdd 0 comparator
cload out 0 1f

.control
tran 1p 72n
let vhalf = 0.5*v(vdd)[0]

* decisions 1 to 6, read just before the next rising edge, expected 1 on
* odd cycles
let wrong_decisions = 0
let delay_ps = 0
let k = 1
while k < 7
  let tread = 9.5e-9 + k*10e-9
  unlet vout
  meas tran vout find v(out) at=$&tread
  let decision = floor(vout/(2*vhalf) + 0.5)
  let expected = k - 2*floor(k/2)
  let wrong_decisions = wrong_decisions + abs(decision - expected)
  let tstart = 4e-9 + k*10e-9
  unlet tdelay
  meas tran tdelay trig v(clk) val=$&vhalf fall=1 td=$&tstart targ v(out) val=$&vhalf cross=1 td=$&tstart
  let delay_ps = 0.5*(delay_ps + tdelay*1e12 + abs(delay_ps - tdelay*1e12))
  let k = k + 1
end

* kickback: ripple on the averages over the last cycle, input settled
meas tran xmax max v(xorav)  from=62n to=72n
meas tran xmin min v(xorav)  from=62n to=72n
meas tran nmax max v(xnorav) from=62n to=72n
meas tran nmin min v(xnorav) from=62n to=72n
let kickback_mv = 500*(xmax - xmin + nmax - nmin + abs(xmax - xmin - nmax + nmin))

print wrong_decisions delay_ps kickback_mv
.endc

.end
