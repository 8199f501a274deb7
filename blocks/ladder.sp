* =============================================================================
* ladder.sp: resistor ladder for the detector thresholds
* =============================================================================
* Taps at 0.5 and 0.5 +- 0.0288 of vdd, which is +-4.5 ps of quadrature
* error at 3.2 GHz. A select change hangs about 37 fF of mux and comparator
* input, still at the last source's level, on one tap. Behind 50k at each
* tap, 10 to 13% of that step would be left at the decision 5 ns later
* (2.1 to 2.4 mV, about 0.5 ps of window), and the charge would spread to
* the other taps through the middle resistors. 12.5k at each tap leaves
* under 0.5% at every corner for 14 uA of static current at tt. Tap capacitors
* would take the charge back from behind 50k over hundreds of ns, so
* repeated decisions would build up an offset.

.subckt ladder vmid vhi vlo vdd vss cw=0.15f

* ----------------------------------------------------------------------------
* Divider string
* ----------------------------------------------------------------------------
R1 vdd  vhi  {23.56k*rspread}   $ 12.5k at each tap: settles 37 fF in 5 ns
R2 vhi  vmid {1.44k*rspread}    $ 0.0288 of vdd across each middle resistor
R3 vmid vlo  {1.44k*rspread}    $ matched to R2
R4 vlo  vss  {23.56k*rspread}   $ matched to R1

* ----------------------------------------------------------------------------
* Wiring load
* ----------------------------------------------------------------------------
Cw1 vmid vss {cw}
Cw2 vhi  vss {cw}
Cw3 vlo  vss {cw}

.ends ladder
