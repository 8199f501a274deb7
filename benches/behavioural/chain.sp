* =============================================================================
* chain.sp: behavioural clock chain for the settling run
* =============================================================================
* The deck that includes this file sets these values as .param lines, fitted
* at the corner to the figures that the model bench measures:
*
*   adjuster_step        I-to-Q spacing per code LSB, range in use (s)
*   adjuster_skew        I-to-Q spacing error at s = 0 and 50% input duty (s)
*   output_period        divider output period (s)
*   converter_trim_step  duty per trim LSB (fraction)
*   update_division      update clock division of I
*   phase_resistance     converter output resistance (ohm)
*   phase_load           gate, retimer and update divider load on a phase (F)
*
* Names end in _behavioural, so that the stand-ins can share a deck with the
* transistor cells. Logic levels read against vdd/2. Each delay is a
* constant-slope ramp that meets a threshold and sets an SR latch, so the
* delay is linear in the threshold and the edge after it has one shape.
*
* Every gate and drive is a smoothstep of its input, and every time constant
* is 5 ps or more. Sharper stand-ins, run at the 2 ps step of the transistor
* decks, put their edges on the time grid and moved the I-to-Q spacing by up
* to 1.8 ps from one cycle to the next.

* -----------------------------------------------------------------------------
* Shared constants
* -----------------------------------------------------------------------------
.param ramp_slope          = 5e9        $ V/s, 5 mV/ps
.param ramp_cap            = 10f
.param ramp_band           = 20m        $ threshold crossing over about 8 ps
.param reset_resistance    = 500        $ 5 ps ramp reset
.param latch_cap           = 1f
.param latch_conductance   = 0.125m     $ 8 ps latch time constant
.param adjuster_base       = {10p + abs(adjuster_skew)/2}
.param adjuster_top        = {ramp_slope*(adjuster_base + 63*adjuster_step + 20p)}
.param converter_base      = 15p
.param converter_top       = {ramp_slope*(converter_base + 0.1*output_period + 20p)}
.param divider_gain        = 0.125m     $ 8 ps latch time constant
.param divider_swing       = 0.2

.func high(level, supply) {0.5*(1 + tanh(20*(level - supply/2)))}
.func ramp01(level, supply) {min(max((level - 0.25*supply)/(0.5*supply), 0), 1)}
.func soft(level, supply) {ramp01(level, supply)*ramp01(level, supply)*(3 - 2*ramp01(level, supply))}

* -----------------------------------------------------------------------------
* Receiver and balun
* -----------------------------------------------------------------------------
* Equal delays on both edges. Their share of the I-to-Q skew is carried by
* adjuster_skew.

.subckt receiver_behavioural in out vdd vss
cin    in    vss 0.6f
bdrive drive vss v = v(vdd)*soft(v(in), v(vdd))
rout   drive out 1k
cout   out   vss 5f
.ends receiver_behavioural

.subckt balun_behavioural in outp outn vdd vss
bp  drivep vss  v = v(vdd)*soft(v(in), v(vdd))
bn  driven vss  v = v(vdd)*(1 - soft(v(in), v(vdd)))
rp  drivep outp 1k
rn  driven outn 1k
cp  outp   vss  5f
cn  outn   vss  5f
.ends balun_behavioural

* -----------------------------------------------------------------------------
* Adjuster
* -----------------------------------------------------------------------------
* Reproduces the fitted step and the skew at s = 0: the ckp rise follows the
* inp rise by adjuster_base - adjuster_skew/2 plus one step per LSB of a
* negative s, the ckn rise follows the inn rise by adjuster_base +
* adjuster_skew/2 plus one step per LSB of a positive s. Both fall with their
* input. The range pins are left out, because tracking holds the range that
* calibration picked, and only that range's step is fitted.

.subckt adjuster_behavioural inp inn d0 d1 d2 d3 d4 d5 d6 ckp ckn vdd vss

* code
bunits units vss v = high(v(d0), v(vdd)) + 2*high(v(d1), v(vdd)) + 4*high(v(d2), v(vdd))
+ + 8*high(v(d3), v(vdd)) + 16*high(v(d4), v(vdd)) + 32*high(v(d5), v(vdd))
bside  side  vss v = high(v(d6), v(vdd))
bthp   thp   vss v = ramp_slope*(adjuster_base - adjuster_skew/2 + adjuster_step*v(units)*(1 - v(side)))
bthn   thn   vss v = ramp_slope*(adjuster_base + adjuster_skew/2 + adjuster_step*v(units)*v(side))

* ramps
brampp vss rampp i = ramp_slope*ramp_cap*soft(v(inp), v(vdd))*0.5*(1 - tanh((v(rampp) - adjuster_top)/20m))
+ - (1 - soft(v(inp), v(vdd)))*v(rampp)/reset_resistance
brampn vss rampn i = ramp_slope*ramp_cap*soft(v(inn), v(vdd))*0.5*(1 - tanh((v(rampn) - adjuster_top)/20m))
+ - (1 - soft(v(inn), v(vdd)))*v(rampn)/reset_resistance
crampp rampp vss {ramp_cap}
crampn rampn vss {ramp_cap}

* latches, set at the threshold and cleared by the falling input
* A code change while the clock is high cannot pull the latch back.
blatchp vss latchp i = latch_conductance*(soft(v(inp), v(vdd))*0.5*(1 + tanh((v(rampp) - v(thp))/ramp_band))
+ *(v(vdd) - v(latchp)) - (1 - soft(v(inp), v(vdd)))*v(latchp))
blatchn vss latchn i = latch_conductance*(soft(v(inn), v(vdd))*0.5*(1 + tanh((v(rampn) - v(thn))/ramp_band))
+ *(v(vdd) - v(latchn)) - (1 - soft(v(inn), v(vdd)))*v(latchn))
clatchp latchp vss {latch_cap}
clatchn latchn vss {latch_cap}

* outputs
bdrivep drivep vss v = v(vdd)*soft(v(latchp), v(vdd))
bdriven driven vss v = v(vdd)*soft(v(latchn), v(vdd))
rckp    drivep ckp 500
rckn    driven ckn 500
cckp    ckp    vss 5f
cckn    ckn    vss 5f

.ends adjuster_behavioural

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
* Master and slave latches with equal time constants, so I changes a fixed
* delay after each ckp rise and Q the same delay after each ckn rise. The 1 mV
* offset starts the division from all nodes at zero.

.subckt divider_behavioural ckp ckn ip in qp qn vdd vss
bmaster vss master i = soft(v(ckp), v(vdd))*divider_gain*(divider_swing*tanh((1m - v(slave))/30m) - v(master))
bslave  vss slave  i = soft(v(ckn), v(vdd))*divider_gain*(divider_swing*tanh(v(master)/30m) - v(slave))
cmaster master vss {latch_cap}
cslave  slave  vss {latch_cap}
bip ip vss v = v(vdd)/2 + v(master)/2
bin in vss v = v(vdd)/2 - v(master)/2
bqp qp vss v = v(vdd)/2 + v(slave)/2
bqn qn vss v = v(vdd)/2 - v(slave)/2
.ends divider_behavioural

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
* Reproduces the fitted raw duty at trim 8 and the trim step: the rise
* follows the input crossing by converter_base and the fall by converter_base
* plus the duty's offset from 50% of the output period. The output has the
* converter's drive resistance and edge into the loads of the next blocks.

.subckt converter_behavioural inp inn t0 t1 t2 t3 out vdd vss duty=0.5

* input crossing and trim
bsquare square vss v = 0.5*(1 + tanh((v(inp) - v(inn))/100m))
btrim   trim   vss v = high(v(t0), v(vdd)) + 2*high(v(t1), v(vdd)) + 4*high(v(t2), v(vdd))
+ + 8*high(v(t3), v(vdd))
bthfall thfall vss v = ramp_slope*(converter_base
+ + (duty + converter_trim_step*(v(trim) - 8) - 0.5)*output_period)

* ramps
brise vss rise i = ramp_slope*ramp_cap*v(square)*0.5*(1 - tanh((v(rise) - converter_top)/20m))
+ - (1 - v(square))*v(rise)/reset_resistance
bfall vss fall i = ramp_slope*ramp_cap*(1 - v(square))*0.5*(1 - tanh((v(fall) - converter_top)/20m))
+ - v(square)*v(fall)/reset_resistance
crise rise vss {ramp_cap}
cfall fall vss {ramp_cap}

* latch
blatch vss latch i = latch_conductance*(v(square)*0.5*(1 + tanh((v(rise) - ramp_slope*converter_base)/ramp_band))
+ *(v(vdd) - v(latch)) - (1 - v(square))*0.5*(1 + tanh((v(fall) - v(thfall))/ramp_band))*v(latch))
clatch latch vss {latch_cap}

* output
bdrive drive vss v = v(vdd)*soft(v(latch), v(vdd))
rout   drive out {phase_resistance}
cout   out   vss {phase_load}

.ends converter_behavioural

* -----------------------------------------------------------------------------
* Update divider
* -----------------------------------------------------------------------------
* Divides I by update_division through a 1k output. The logic bridge can add
* one time step of jitter to the update clock, which only shifts the
* comparator's firing.

.subckt update_divider_behavioural in out vdd vss
asense  [in]   [count_in]  update_sense
acount  count_in count_out update_count
adrive  [count_out] [drive] update_drive
rout    drive out 1k
.model update_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model update_count d_fdiv div_factor={update_division} high_cycles={update_division/2}
+ rise_delay=1p fall_delay=1p
.model update_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends update_divider_behavioural
