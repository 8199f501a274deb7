* =============================================================================
* receiver.sp: CMOS inverter clock receiver
* =============================================================================

.subckt receiver in out vdd vss cw=0.15f

* input stage
Nn1 mid in  vss vss nmos_lvt l=20n nfin=3    $ 3 fins: input stays near 0.5 fF
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=3    $ equal fins put the trip point near vdd/2

* output stage
Nn2 out mid vss vss nmos_lvt l=20n nfin=10   $ 10 fins: sinks the CG current with 30 mV drop
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10   $ 10 fins: under 15 ps edges into the balun at ss

* wire load
Cw1 in  vss {cw}
Cw2 mid vss {cw}
Cw3 out vss {cw}

.ends receiver
