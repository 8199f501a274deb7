* =============================================================================
* mismatch_no_device.sp: passives alone, which cannot take a draw
* =============================================================================
.subckt average in out tau=1.2n
R1 in  mid {20k*rspread}
C1 mid 0   {tau/40k*cspread}
R2 mid out {30k*rspread}
C2 out 0   {tau/60k*cspread}
.ends average
xavg in out average
