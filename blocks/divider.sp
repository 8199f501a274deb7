* =============================================================================
* divider.sp: master-slave tail-less CML divide-by-two
* =============================================================================

.subckt divider ckp ckn ip in qp qn vbp vdd vss cw=0.15f

* -----------------------------------------------------------------------------
* Local hold clocks
* -----------------------------------------------------------------------------
* The hold inverters are skewed towards their pull-up, so the hold pair takes
* over quickly when the sample clock falls. The slow fall only lengthens the
* harmless overlap at the start of a sample window.
Nmhp ckph ckp vdd vdd pmos_lvt l=20n nfin=6   $ fast rise closes the hold gap
Nmhn ckph ckp vss vss nmos_lvt l=20n nfin=2   $ weak fall, overlap is benign
Nshp cknh ckn vdd vdd pmos_lvt l=20n nfin=6   $ matches the master
Nshn cknh ckn vss vss nmos_lvt l=20n nfin=2   $ matches the master

* -----------------------------------------------------------------------------
* Master latch, samples (qn, qp) while ckp is high
* -----------------------------------------------------------------------------
* The latches are ratioed. Each pair must pull its side well below the point
* where the opposite device turns off, or at ss the held state shrinks to a
* small swing that the next latch cannot resolve, and the ring stops.
* loads
Nmlp ip vbp vdd vdd pmos_lvt l=20n nfin=6     $ 3 x Iref, sets the output slew
Nmln in vbp vdd vdd pmos_lvt l=20n nfin=6     $ 3 x Iref, sets the output slew
* sample pair
Nmip in qn msam vss nmos_lvt l=20n nfin=6     $ beats the load, low level 0.15 V at ss
Nmin ip qp msam vss nmos_lvt l=20n nfin=6     $ beats the load, low level 0.15 V at ss
Nmsw msam ckp vss vss nmos_lvt l=20n nfin=12  $ low drop beside the pair
* hold pair
Nmhl in ip mhld vss nmos_lvt l=20n nfin=6     $ beats the load, low level 0.15 V at ss
Nmhr ip in mhld vss nmos_lvt l=20n nfin=6     $ beats the load, low level 0.15 V at ss
Nmhw mhld ckph vss vss nmos_lvt l=20n nfin=12 $ low drop beside the pair

* -----------------------------------------------------------------------------
* Slave latch, samples (ip, in) while ckn is high
* -----------------------------------------------------------------------------
* loads
Nslp qp vbp vdd vdd pmos_lvt l=20n nfin=6     $ as the master
Nsln qn vbp vdd vdd pmos_lvt l=20n nfin=6     $ as the master
* sample pair
Nsip qn ip ssam vss nmos_lvt l=20n nfin=6     $ as the master
Nsin qp in ssam vss nmos_lvt l=20n nfin=6     $ as the master
Nssw ssam ckn vss vss nmos_lvt l=20n nfin=12  $ as the master
* hold pair
Nshl qn qp shld vss nmos_lvt l=20n nfin=6     $ as the master
Nshr qp qn shld vss nmos_lvt l=20n nfin=6     $ as the master
Nshw shld cknh vss vss nmos_lvt l=20n nfin=12 $ as the master

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* A noiseless simulator can hold the ring on its balanced state for ever,
* so one off device leaks a little current from qn to break the tie. It adds
* 0.01 fF to one node, far below the quadrature budget.
Nstart qn vss vss vss nmos_lvt l=20n nfin=1   $ off, leakage only

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
cckp  ckp  vss {cw}
cckn  ckn  vss {cw}
cip   ip   vss {cw}
cin   in   vss {cw}
cqp   qp   vss {cw}
cqn   qn   vss {cw}
cvbp  vbp  vss {cw}
cckph ckph vss {cw}
ccknh cknh vss {cw}
cmsam msam vss {cw}
cmhld mhld vss {cw}
cssam ssam vss {cw}
cshld shld vss {cw}

.ends divider
