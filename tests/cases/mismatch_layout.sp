* =============================================================================
* mismatch_layout.sp: continuation lines, comments and finger counts
* =============================================================================
.subckt cell a b vdd vss cw=0.15f
Nsingle  b a vss vss nmos_lvt l=20n   $ no nfin, no nf: one fin
Nwide    b a vdd vdd pmos_lvt l=20n nfin=4
Nsplit   b a vss vss nmos_slvt l=20n
+ nfin=4
+ nf=16                              $ 64 fins over two continuations
Nspaced  b a vss vss nmos_lvt l=20n nfin = 2 nf = 2
Cw1 b vss {cw}
.ends cell
xone a b vdd 0 cell
Ntop b a 0 0 nmos_lvt l=20n nfin=1
