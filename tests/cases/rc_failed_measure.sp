rc step with an unreachable measure
* =============================================================================
* rc_failed_measure.sp: RC deck whose second measure never triggers
* =============================================================================
v1 in 0 pulse(0 0.7 20p 1p 1p 99p 200p)
r1 in out 1k
c1 out 0 10f
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 200p
wrdata rc_step.txt v(in) v(out)
meas tran delay trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
meas tran late when v(out)=0.8 rise=1
.endc
.end
