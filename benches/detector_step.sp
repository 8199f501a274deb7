detector_step: chopped decisions across quadrature error steps
* =============================================================================
* detector_step.sp: detector decisions across 0.5 ps quadrature steps
* =============================================================================

.options method=trap
.param period=312.5p edge=10p pair=20n

* I-to-Q spacing error of each pair, pair 0 settles the averages
.param e0=2.25p e1=1.75p e2=1.25p e3=0.75p e4=0.25p
.param e5=-0.25p e6=0.25p e7=0.75p e8=0.25p e9=-0.25p

* ----------------------------------------------------------------------------
* Supply and phases
* ----------------------------------------------------------------------------
* Q is a chain of ten 64-period bursts in series, one per pair, each with
* its own delay after I. Ib and Qb only feed their averages.
vsup vdd 0 {vdd}
vi  isrc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vq0 q1   0  pulse(0 {vdd} {0*pair+period/4+e0} {edge} {edge} {period/2-edge} {period} 64)
vq1 q2   q1 pulse(0 {vdd} {1*pair+period/4+e1} {edge} {edge} {period/2-edge} {period} 64)
vq2 q3   q2 pulse(0 {vdd} {2*pair+period/4+e2} {edge} {edge} {period/2-edge} {period} 64)
vq3 q4   q3 pulse(0 {vdd} {3*pair+period/4+e3} {edge} {edge} {period/2-edge} {period} 64)
vq4 q5   q4 pulse(0 {vdd} {4*pair+period/4+e4} {edge} {edge} {period/2-edge} {period} 64)
vq5 q6   q5 pulse(0 {vdd} {5*pair+period/4+e5} {edge} {edge} {period/2-edge} {period} 64)
vq6 q7   q6 pulse(0 {vdd} {6*pair+period/4+e6} {edge} {edge} {period/2-edge} {period} 64)
vq7 q8   q7 pulse(0 {vdd} {7*pair+period/4+e7} {edge} {edge} {period/2-edge} {period} 64)
vq8 q9   q8 pulse(0 {vdd} {8*pair+period/4+e8} {edge} {edge} {period/2-edge} {period} 64)
vq9 qsrc q9 pulse(0 {vdd} {9*pair+period/4+e9} {edge} {edge} {period/2-edge} {period} 64)
eib ibsrc 0 vdd isrc 1
eqb qbsrc 0 vdd qsrc 1

* converter output impedance
ri  isrc  ph_i  1k
rq  qsrc  ph_q  1k
rib ibsrc ph_ib 1k
rqb qbsrc ph_qb 1k

* ----------------------------------------------------------------------------
* Update clock and controls
* ----------------------------------------------------------------------------
* upd_clk rises 60 ps after an I edge, where the code steps, and falls
* 5 ns later to fire the comparator. swap follows each rising edge.
vupd  updsrc 0 pulse(0 {vdd} 50p 20p 20p {5n-20p} 10n)
rupd  updsrc upd_clk 50
vswap swap 0 pulse(0 {vdd} 10.15n 20p 20p {10n-20p} 20n)
vs0   s0 0 0
vs1   s1 0 0
vs2   s2 0 0

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
xxor        ph_i ph_q x xb vdd 0 xor
xavg_x      x     avg_x  0 average tau=1.2n
xavg_xb     xb    avg_xb 0 average tau=1.2n
xavg_i      ph_i  avg_i  0 average tau=3n
xavg_q      ph_q  avg_q  0 average tau=3n
xavg_ib     ph_ib avg_ib 0 average tau=3n
xavg_qb     ph_qb avg_qb 0 average tau=3n
xladder     vmid vhi vlo vdd 0 ladder
xmux        avg_x avg_xb avg_i avg_q avg_ib avg_qb vmid vhi vlo s0 s1 s2 swap cmp_p cmp_n vdd 0 mux
xcomparator upd_clk cmp_p cmp_n cmp vdd 0 comparator
cload       cmp 0 1f

* averages preset to the pair 0 levels
.ic v(xavg_x.mid)={vdd*(0.5+2*e0/period)}  v(avg_x)={vdd*(0.5+2*e0/period)}
.ic v(xavg_xb.mid)={vdd*(0.5-2*e0/period)} v(avg_xb)={vdd*(0.5-2*e0/period)}
.ic v(xavg_i.mid)={vdd/2}  v(avg_i)={vdd/2}  v(xavg_q.mid)={vdd/2}  v(avg_q)={vdd/2}
.ic v(xavg_ib.mid)={vdd/2} v(avg_ib)={vdd/2} v(xavg_qb.mid)={vdd/2} v(avg_qb)={vdd/2}

.control
save v(avg_x) v(avg_xb) v(cmp_p) v(cmp_n) v(cmp) v(vdd)
tran 1p 200n
let vhalf = 0.5*v(vdd)[0]

* spacing errors in ps, as in the sources
let error = vector(10)
let error[0] = 2.25
let error[1] = 1.75
let error[2] = 1.25
let error[3] = 0.75
let error[4] = 0.25
let error[5] = -0.25
let error[6] = 0.25
let error[7] = 0.75
let error[8] = 0.25
let error[9] = -0.25

* Pair k runs from 20k ns. Its decisions are read before the next rising
* edges, and the inputs 50 ps before each firing edge, signed as XOR less
* XNOR. A result of 1 is a step the right way, 0 a hold, -1 a wrong step.
let wrong_pairs = 0
let hold_pairs = 0
let measured = 0
let input_first = vector(10)
let input_second = vector(10)
let settled = vector(10)
let k = 1
while k < 10
  let t_first = k*20e-9 + 9.9e-9
  let t_second = k*20e-9 + 19.9e-9
  let t_fire_first = k*20e-9 + 5.01e-9
  let t_fire_second = k*20e-9 + 15.01e-9
  let t_from = k*20e-9 + 15.625e-9
  let t_to = k*20e-9 + 19.375e-9
  unlet out_first out_second p_first n_first p_second n_second level_x level_xb
  meas tran out_first  find v(cmp)    at=$&t_first
  meas tran out_second find v(cmp)    at=$&t_second
  meas tran p_first    find v(cmp_p)  at=$&t_fire_first
  meas tran n_first    find v(cmp_n)  at=$&t_fire_first
  meas tran p_second   find v(cmp_p)  at=$&t_fire_second
  meas tran n_second   find v(cmp_n)  at=$&t_fire_second
  meas tran level_x    avg  v(avg_x)  from=$&t_from to=$&t_to
  meas tran level_xb   avg  v(avg_xb) from=$&t_from to=$&t_to

  let first = floor(out_first/(2*vhalf) + 0.5)
  let second = floor(out_second/(2*vhalf) + 0.5)
  let pair_error = error[k]
  let result = (first - second)*pair_error/abs(pair_error)
  let wrong_pairs = wrong_pairs + 0.5*(abs(result) - result)
  let hold_pairs = hold_pairs + 1 - abs(result)
  let input_first[k] = 1e3*(p_first - n_first)
  let input_second[k] = 1e3*(n_second - p_second)
  let settled[k] = 1e3*(level_x - level_xb)
  let measured = measured + 1 + 0*(out_first + out_second + p_first + n_first + p_second + n_second + level_x + level_xb)
  let in_first_mv = input_first[k]
  let in_second_mv = input_second[k]
  echo "pair $&k error $&pair_error ps: decisions $&first $&second, result $&result, inputs $&in_first_mv $&in_second_mv mV"
  let k = k + 1
end

* Settled gain from pairs 1 and 9, both after a falling step. Pairs 4 and
* 6 hold the same error after opposite steps, so their first decisions
* differ only by what the previous pair left behind.
let gain_mv_per_ps = (settled[1] - settled[9])/(error[1] - error[9])
let input_gain_mv_per_ps = (input_second[4] - input_second[5])/(error[4] - error[5])
let history_pct = 100*(input_first[4] - input_first[6])/((error[3] - error[5])*input_gain_mv_per_ps)

* A measure that did not run leaves the figures unset, so the run fails.
if measured < 9
  echo "error: $&measured of 9 pairs measured"
  unlet wrong_pairs hold_pairs gain_mv_per_ps input_gain_mv_per_ps history_pct
end
print wrong_pairs hold_pairs gain_mv_per_ps input_gain_mv_per_ps history_pct
.endc

.end
