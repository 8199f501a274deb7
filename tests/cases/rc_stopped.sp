rc step response stopped early
* =============================================================================
* rc_stopped.sp: RC transient halted at 150 ps
* =============================================================================
v1 in 0 pulse(0 0.7 20p 1p 1p 99p 200p)
r1 in out 1k
c1 out 0 10f
.options method=trap
.control
set wr_singlescale
set wr_vecnames
stop when time > 150p
tran 0.5p 200p
wrdata rc_step.txt v(in) v(out)
.endc
.end
