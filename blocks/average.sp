* =============================================================================
* average.sp: two-pole RC average of a CMOS clock
* =============================================================================
* The first resistor is kept large against the driver so that the pull-up
* and pull-down resistance of the driver barely moves the level. Through the
* mux, about 37 fF of comparator input hangs on the output and is carried
* from one average to the other at every swap. Both capacitors are
* therefore half the size that tau alone would give, so that a code step
* settles by the first decision 5 ns later and the swap charge left over
* from the previous code cancels the remaining lag to a few percent.

.subckt average in out vss tau=1.2n cw=0.15f

* ----------------------------------------------------------------------------
* RC sections
* ----------------------------------------------------------------------------
R1  in  mid {20k*rspread}
C1  mid vss {tau/40k*cspread}
R2  mid out {30k*rspread}
C2  out vss {tau/60k*cspread}

* ----------------------------------------------------------------------------
* Wiring load
* ----------------------------------------------------------------------------
Cw1 in  vss {cw}
Cw2 mid vss {cw}
Cw3 out vss {cw}

.ends average
