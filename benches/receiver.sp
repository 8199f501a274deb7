receiver delay, edges, duty distortion and input capacitance
* =============================================================================
* receiver.sp: receiver edges and duty distortion into the balun
* =============================================================================

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------
.param period=156.25p

vsup  vdd  0   {vdd}
vclk  src  0   pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
rsrc  src  clkin 50

xbias     vbn vbp vdd 0 bias
xreceiver clkin rx vdd 0 receiver
xbalun    rx bp bn vbn vdd 0 balun

* adjuster input load on the balun
cbp bp 0 {1f*cspread}
cbn bn 0 {1f*cspread}

.options method=trap noopiter

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
* 6.4 GHz first, then 3.2 GHz. Edges are taken in the fourth cycle.
.control
foreach cycle 156.25p 312.5p
  alterparam period=$cycle
  reset
  tran 0.25p 1.4n
  let mid = v(vdd)[0]/2
  let low = v(vdd)[0]*0.1
  let high = v(vdd)[0]*0.9
  meas tran period_in_s trig v(clkin) val=$&mid rise=3 targ v(clkin) val=$&mid rise=4
  meas tran high_in_s   trig v(clkin) val=$&mid rise=4 targ v(clkin) val=$&mid fall=4
  meas tran high_out_s  trig v(rx) val=$&mid rise=4 targ v(rx) val=$&mid fall=4
  let shift = 100*(high_out_s - high_in_s)/period_in_s
  if $cycle = 156.25p
    meas tran delay_rise_s trig v(clkin) val=$&mid rise=4 targ v(rx) val=$&mid rise=4
    meas tran delay_fall_s trig v(clkin) val=$&mid fall=4 targ v(rx) val=$&mid fall=4
    meas tran rise_s trig v(rx) val=$&low rise=4 targ v(rx) val=$&high rise=4
    meas tran fall_s trig v(rx) val=$&high fall=4 targ v(rx) val=$&low fall=4

    * charge drawn through the source resistor over one input rise
    let iin = (v(src) - v(clkin))/50
    meas tran charge_c integ iin from=560p to=620p
    let delay_ps = 1e12*(delay_rise_s + delay_fall_s)/2
    let rise_ps = 1e12*rise_s
    let fall_ps = 1e12*fall_s
    let input_ff = 1e15*charge_c/v(vdd)[0]
    let duty_shift_pct = shift
    print delay_ps rise_ps fall_ps input_ff duty_shift_pct
  else
    let duty_shift_3g2_pct = shift
    print duty_shift_3g2_pct
  end
end
.endc

.end
