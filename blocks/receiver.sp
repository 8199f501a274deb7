* =============================================================================
* receiver.sp: CMOS inverter clock receiver
* =============================================================================

.subckt receiver in out vdd vss cw=0.15f

* input stage
Nn1 mid in  vss vss nmos_lvt l=20n nfin=4    $ 4 fins: input stays near 0.6 fF
Np1 mid in  vdd vdd pmos_lvt l=20n nfin=4    $ equal fins put the trip point near vdd/2

* output stage
* The low level carries the CG current of the balun, so the pull-down is
* twice the pull-up to keep that level under 10% of vdd at ss.
Nn2 out mid vss vss nmos_lvt l=20n nfin=20   $ 20 fins: halves the low level under the CG current
Np2 out mid vdd vdd pmos_lvt l=20n nfin=10   $ 10 fins: under 10 ps rise into the balun at ss

* wire load
Cw1 in  vss {cw}
Cw2 mid vss {cw}
Cw3 out vss {cw}

.ends receiver
