deck with an undefined subcircuit
* =============================================================================
* unknown_subckt.sp: RC deck calling a missing subcircuit
* =============================================================================
v1 in 0 pulse(0 0.7 20p 1p 1p 99p 200p)
r1 in out 1k
c1 out 0 10f
xload out 0 missing_load
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 200p
wrdata rc_step.txt v(in) v(out)
.endc
.end
