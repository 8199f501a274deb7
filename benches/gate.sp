gate enable, disable and park at 3.2 GHz through a real converter
* =============================================================================
* gate.sp: clock gate glitch, edge and park testbench
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
* The converter is driven by a CML pair through 100 ohm. Control events are
* placed at fixed phases of the gate clock, whose first rising edge (lag) is
* found by a short first run.
.param period=312.5p lag=100p
.param t0={lag+50p}

* The supply ramps up from zero so that the operating point is the trivial
* one. The converter otherwise sits on a balanced, high-gain state that can
* stall the operating point.
vsup  vdd  0    pwl(0 0 100p {vdd})
vcp   srcp 0    pulse(0.25 {vdd} 50p 20p 20p {period/2-20p} {period})
vcn   srcn 0    pulse({vdd} 0.25 50p 20p 20p {period/2-20p} {period})
rcp   srcp inp  100
rcn   srcn inn  100
vtrim trim 0    {vdd}
xconv inp inn 0 0 0 trim clk vdd 0 converter

* XOR and update-divider taps on the clock, serialiser on the output
cclk  clk  0    {2f*cspread}
xdut  clk en park out vdd 0 gate
cout  out  0    {10f*cspread}

* control events, 20 ps edges, times in clock periods after the first edge
vpark park 0 pwl(0 {vdd}
+ {t0+3.25*period}     {vdd}  {t0+3.25*period+20p}  0
+ {t0+19.25*period}    0      {t0+19.25*period+20p} {vdd})
ven en 0 pwl(0 0
+ {t0+1.75*period}     0      {t0+1.75*period+20p}  {vdd}
+ {t0+6.25*period}     {vdd}  {t0+6.25*period+20p}  0
+ {t0+8*period-30p}    0      {t0+8*period-10p}     {vdd}
+ {t0+10*period-30p}   {vdd}  {t0+10*period-10p}    0
+ {t0+12*period+20p}   0      {t0+12*period+40p}    {vdd}
+ {t0+14.5*period+10p} {vdd}  {t0+14.5*period+30p}  0
+ {t0+16.5*period+10p} 0      {t0+16.5*period+30p}  {vdd})

.options method=trap

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Cycle k runs from the k-th clock rising edge after 0.2 ns. The expected
* list marks the cycles that must carry a whole output pulse (1), and the
* output must stay low from 0.72 to 1.02 periods into every cycle. An enable
* edge 30 ps ahead of a clock edge may be taken at that edge or at the next,
* so cycles 8 and 10 may carry a pulse or not (2), but never a short one.
* Cycle 19 is cut short by park and only its fall is used.
.control
let period = 312.5e-12
tran 0.5p 0.6n
let mid = vecmax(v(vdd))/2
let first = -1
meas tran first when v(clk)=$&mid rise=1 td=0.2n
if first < 0
  echo Error: the converter output does not toggle
  quit 1
end
let lag = first - 50e-12
let stop = first + 21*period
set first_edge = $&first
set stop_time = $&stop
alterparam lag=$&lag
reset
tran 0.5p $stop_time
let mid = vecmax(v(vdd))/2
let period = 312.5e-12
let first = $first_edge

let expected = vector(21)*0
let expected[4] = 1
let expected[5] = 1
let expected[6] = 1
let expected[8] = 2
let expected[9] = 1
let expected[10] = 2
let expected[13] = 1
let expected[14] = 1
let expected[17] = 1
let expected[18] = 1

let edge_errors = 0
let short_pulses = 0
let k = 1
while k < 19
  let start = first + k*period
  let middle = first + (k + 0.6)*period
  let quiet = first + (k + 0.72)*period
  let finish = first + (k + 1.02)*period
  let high_peak = -1
  let low_peak = -1
  meas tran high_peak max v(out) from=$&start to=$&middle
  meas tran low_peak max v(out) from=$&quiet to=$&finish
  if high_peak < 0 or low_peak < 0
    echo Error: an output window was not measured
    quit 1
  end
  if low_peak > mid
    let edge_errors = edge_errors + 1
  end
  if high_peak > mid
    if expected[$&k] = 0
      let edge_errors = edge_errors + 1
    end
    let rise = -1
    let fall = -1
    meas tran rise when v(out)=$&mid rise=1 td=$&start
    meas tran fall when v(out)=$&mid fall=1 td=$&rise
    if rise < 0 or fall < 0
      echo Error: an output pulse was not measured
      quit 1
    end
    if fall - rise < 0.4*period
      let short_pulses = short_pulses + 1
    end
  else
    if expected[$&k] = 1
      let edge_errors = edge_errors + 1
    end
  end
  let k = k + 1
end

* edge timing on cycle 5, park on cycle 19
let start = first + 4.9*period
let clk_rise = -1
let out_rise = -1
let r10 = -1
let r90 = -1
let f90 = -1
let f10 = -1
let park_rise = -1
let park_fall = -1
let low = 0.1*vecmax(v(vdd))
let high = 0.9*vecmax(v(vdd))
meas tran clk_rise when v(clk)=$&mid rise=1 td=$&start
meas tran out_rise when v(out)=$&mid rise=1 td=$&start
meas tran r10 when v(out)=$&low rise=1 td=$&start
meas tran r90 when v(out)=$&high rise=1 td=$&start
meas tran f90 when v(out)=$&high fall=1 td=$&r90
meas tran f10 when v(out)=$&low fall=1 td=$&r90
let start = first + 19*period
meas tran park_rise when v(park)=$&mid rise=1 td=$&start
meas tran park_fall when v(out)=$&mid fall=1 td=$&park_rise
if clk_rise < 0 or out_rise < 0 or r10 < 0 or r90 < 0 or f90 < 0 or f10 < 0 or park_rise < 0 or park_fall < 0
  echo Error: an edge timing was not measured
  quit 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let delay_ps = 1e12*(out_rise - clk_rise)
let rise_ps = 1e12*(r90 - r10)
let fall_ps = 1e12*(f10 - f90)
let park_delay_ps = 1e12*(park_fall - park_rise)
print short_pulses edge_errors park_delay_ps rise_ps fall_ps delay_ps
.endc

.end
