* =============================================================================
* average.sp: two-pole RC average of a CMOS clock
* =============================================================================
* The first resistor is kept large against the driver so that the pull-up
* and pull-down resistance of the driver barely moves the level. The second
* section is only twice the impedance of the first, because the comparator
* samples its inputs on about 27 fF through the mux and a high output
* impedance would turn that into a switched-capacitor leak between sources.

.subckt average in out tau=1.2n cw=0.15f

* ----------------------------------------------------------------------------
* RC sections
* ----------------------------------------------------------------------------
R1  in  mid {20k*rspread}
C1  mid 0   {tau/20k*cspread}
R2  mid out {40k*rspread}
C2  out 0   {tau/40k*cspread}

* ----------------------------------------------------------------------------
* Wiring load
* ----------------------------------------------------------------------------
Cw1 in  0 {cw}
Cw2 mid 0 {cw}
Cw3 out 0 {cw}

.ends average
