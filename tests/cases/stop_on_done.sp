stop on done: a ramp of 1 V a nanosecond, stopped when done rises at 2 ns
vdone done 0 pwl(0 0 2n 0 2.02n 0.7)
vramp ramp 0 pwl(0 0 10n 10)
rdone done 0 1meg
rramp ramp 0 1meg
.control
set wr_singlescale
set wr_vecnames
save done ramp
stop when v(done) > 0.35
tran 50p 10n 0 10p
let run_end = time[length(time) - 1]
print run_end
linearize
wrdata stop.txt done ramp
.endc
.end
