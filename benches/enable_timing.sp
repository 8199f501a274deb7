gate enables through the retimer, toggled across the phase cycle
* =============================================================================
* enable_timing.sp: enable retiming and output pulse width testbench
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
* The four phases are rail-to-rail pulses through 1 kohm. The enables toggle
* together every 3.382 phase periods, so successive edges step by 0.382 of
* a period and land all over the phase cycle. The run at 3.2 GHz output is
* repeated at 1.6 GHz with fewer toggles.
.param period=312.5p start=150p toggles=40
.param first={start+6*period} spacing={3.382*period}

* The supply ramps up from zero so that the operating point is the trivial
* one.
vsup  vdd  0 pwl(0 0 100p {vdd})
vi    si   0 pulse(0 {vdd} {start}            12p 12p {period/2-12p} {period})
vq    sq   0 pulse(0 {vdd} {start+period/4}   12p 12p {period/2-12p} {period})
vib   sib  0 pulse(0 {vdd} {start+period/2}   12p 12p {period/2-12p} {period})
vqb   sqb  0 pulse(0 {vdd} {start+3*period/4} 12p 12p {period/2-12p} {period})
ri    si   ph_i  {1k*rspread}
rq    sq   ph_q  {1k*rspread}
rib   sib  ph_ib {1k*rspread}
rqb   sqb  ph_qb {1k*rspread}

* XOR, average and update-divider taps on each phase
cph_i  ph_i  0 {2f*cspread}
cph_q  ph_q  0 {2f*cspread}
cph_ib ph_ib 0 {2f*cspread}
cph_qb ph_qb 0 {2f*cspread}

* enables and park from the logic, 20 ps edges
ven   en   0 pulse(0 {vdd} {first-10p} 20p 20p {spacing-20p} {2*spacing})
vpark park 0 0

* The retimer has its own supply branch for the power figure.
vret  vdd  vdd_ret 0
xretimer en en en en ph_i ph_q ph_ib ph_qb ret0 ret1 ret2 ret3 vdd_ret 0 retimer

xgate_i  ph_i  ret0 park out_i  vdd 0 gate
xgate_q  ph_q  ret1 park out_q  vdd 0 gate
xgate_ib ph_ib ret2 park out_ib vdd 0 gate
xgate_qb ph_qb ret3 park out_qb vdd 0 gate
cout_i  out_i  0 {10f*cspread}
cout_q  out_q  0 {10f*cspread}
cout_ib out_ib 0 {10f*cspread}
cout_qb out_qb 0 {10f*cspread}

.options method=trap

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Output cycle k of a phase runs from that phase's k-th source edge for one
* period. Every cycle from two periods before the first toggle to the end
* is examined on all four outputs. A cycle whose output passes 0.2 of the
* supply carries a pulse. A pulse is a runt when it is narrower than 40% of
* the period at mid-supply, or when it never reaches 0.8 of the supply.
* Latency runs from an enable rise to the first output pulse on any phase.
.control
let periods = vector(2)
let periods[0] = 312.5e-12
let periods[1] = 625e-12
let counts = vector(2)
let counts[0] = 40
let counts[1] = 16
let least_all = vector(2)
let runts_all = vector(2)
let pulses_all = vector(2)
let latency_min_all = vector(2)
let latency_max_all = vector(2)
let power_all = vector(2)
let start = 150e-12

let pass = 0
while pass < 2
  let period = periods[pass]
  let toggles = counts[pass]
  let first = start + 6*period
  let spacing = 3.382*period
  let stop = first + toggles*spacing + 3*period
  set stop_time = $&stop
  if pass > 0
    set new_period = $&period
    set new_toggles = $&toggles
    alterparam period=$new_period
    alterparam toggles=$new_toggles
    reset
  end
  tran 1p $stop_time 0 1p

  let top = vecmax(v(vdd))
  let mid = top/2
  let low = 0.2*top
  let high = 0.8*top
  let cycles = floor((stop - start)/period) - 1
  let k0 = floor((first - start)/period) - 2

  * output pulse widths
  let least = period
  let runts = 0
  let pulses = 0
  let j = 0
  foreach out out_i out_q out_ib out_qb
    let k = k0
    while k < cycles
      let wstart = start + (k + j/4)*period
      let wend = wstart + period
      let peak = -1
      meas tran peak max v($out) from=$&wstart to=$&wend
      if peak < 0
        echo Error: an output window was not measured
        quit 1
      end
      if peak > low
        if peak < mid
          let runts = runts + 1
        else
          let rise = -1
          let fall = -1
          meas tran rise when v($out)=$&mid rise=1 td=$&wstart
          meas tran fall when v($out)=$&mid fall=1 td=$&rise
          if rise < wstart or fall < rise or fall > wend
            echo Error: an output pulse was not measured
            quit 1
          end
          let width = fall - rise
          let pulses = pulses + 1
          if width < least
            let least = width
          end
          if width < 0.4*period or peak < high
            let runts = runts + 1
          end
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end
  if pulses < 5*toggles
    echo Error: too few output pulses
    quit 1
  end

  * latency
  let latency_min = 10
  let latency_max = 0
  let n = 0
  while n < toggles
    let edge = first + n*spacing
    let earliest = stop
    foreach out out_i out_q out_ib out_qb
      let rise = -1
      meas tran rise when v($out)=$&mid rise=1 td=$&edge
      if rise < edge
        echo Error: an enabled output did not start
        quit 1
      end
      if rise < earliest
        let earliest = rise
      end
    end
    let latency = (earliest - edge)/period
    if latency < latency_min
      let latency_min = latency
    end
    if latency > latency_max
      let latency_max = latency
    end
    let n = n + 2
  end

  * retimer supply power at 3.2 GHz
  if pass = 0
    let current = 0
    meas tran current avg i(vret) from=$&first to=$&stop
    if current <= 0
      echo Error: the retimer supply current was not measured
      quit 1
    end
    let power_all[0] = 1e6*top*current
  end

  let least_all[pass] = 100*least/period
  let runts_all[pass] = runts
  let pulses_all[pass] = pulses
  let latency_min_all[pass] = latency_min
  let latency_max_all[pass] = latency_max
  let pass = pass + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let least_pulse_pct = least_all[0]
let runts = runts_all[0]
let pulses = pulses_all[0]
let latency_min_cycles = latency_min_all[0]
let latency_max_cycles = latency_max_all[0]
let retimer_power_uw = power_all[0]
let least_pulse_1g6_pct = least_all[1]
let runts_1g6 = runts_all[1]
let pulses_1g6 = pulses_all[1]
let latency_min_1g6_cycles = latency_min_all[1]
let latency_max_1g6_cycles = latency_max_all[1]
print least_pulse_pct runts pulses latency_min_cycles latency_max_cycles retimer_power_uw
print least_pulse_1g6_pct runts_1g6 pulses_1g6 latency_min_1g6_cycles latency_max_1g6_cycles
.endc

.end
