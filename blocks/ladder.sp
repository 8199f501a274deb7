* =============================================================================
* ladder.sp: resistor ladder for the detector thresholds
* =============================================================================
* Taps at 0.5 and 0.5 +- 0.0288 of vdd, which is +-4.5 ps of quadrature
* error at 3.2 GHz. 200k in all draws 3.5 uA and leaves 50k at each tap.

.subckt ladder vmid vhi vlo vdd vss cw=0.15f

* ----------------------------------------------------------------------------
* Divider string
* ----------------------------------------------------------------------------
R1 vdd  vhi  {94.24k*rspread}
R2 vhi  vmid {5.76k*rspread}
R3 vmid vlo  {5.76k*rspread}
R4 vlo  vss  {94.24k*rspread}

* ----------------------------------------------------------------------------
* Wiring load
* ----------------------------------------------------------------------------
Cw1 vmid vss {cw}
Cw2 vhi  vss {cw}
Cw3 vlo  vss {cw}

.ends ladder
