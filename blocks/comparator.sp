* =============================================================================
* comparator.sp: StrongARM comparator with SR latch
* =============================================================================
* The input pair has its sources on vss and no clocked tail. The clock
* switches sit between the pair drains and the latch instead, so no node
* under the input gates swings at the firing edge. A tail switch under a
* pair this wide kicked the inputs by 0.4 V.

.subckt comparator clk inp inn out vdd vss cw=0.15f

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
Nc1p  ck1  clk vdd vdd pmos_lvt l=20n nfin=1    $ kit inverter
Nc1n  ck1  clk vss vss nmos_lvt l=20n nfin=1
Nc2p  ck2  ck1 vdd vdd pmos_lvt l=20n nfin=4    $ taper
Nc2n  ck2  ck1 vss vss nmos_lvt l=20n nfin=4
Nc3p  fire ck2 vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: 6 fF of switch gates in 10 ps
Nc3n  fire ck2 vss vss nmos_lvt l=20n nfin=16

* ----------------------------------------------------------------------------
* Input pair, clock switches and latch
* ----------------------------------------------------------------------------
Nin1  dp   inp  vss  vss nmos_slvt l=20n nfin=4 nf=160  $ 640 fins: 0.56 mV sigma pair offset
Nin2  dn   inn  vss  vss nmos_slvt l=20n nfin=4 nf=160  $ matched to Nin1
Nfs1  sp   fire dp   vss nmos_lvt  l=20n nfin=4 nf=16   $ 64 fins: mismatch divided by the pair gain
Nfs2  sn   fire dn   vss nmos_lvt  l=20n nfin=4 nf=16   $ matched to Nfs1
Nln1  xp   xn   sp   vss nmos_lvt  l=20n nfin=4 nf=16   $ 64 fins: mismatch divided by the pair gain
Nln2  xn   xp   sn   vss nmos_lvt  l=20n nfin=4 nf=16   $ matched to Nln1
Nlp1  xp   xn   vdd  vdd pmos_lvt  l=20n nfin=4 nf=8    $ 32 fins: regenerates late, small offset weight
Nlp2  xn   xp   vdd  vdd pmos_lvt  l=20n nfin=4 nf=8    $ matched to Nlp1

* precharge while clk is high
Nr1   xp   fire vdd  vdd pmos_lvt  l=20n nfin=4   $ 4 fins: reset well inside the high phase
Nr2   xn   fire vdd  vdd pmos_lvt  l=20n nfin=4

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* xp falls when inp > inn. Both buffers idle low during reset, so the NOR
* latch holds the last decision.
Nbp1  set   xp  vdd vdd pmos_lvt l=20n nfin=2   $ equal load on xp and xn
Nbn1  set   xp  vss vss nmos_lvt l=20n nfin=2
Nbp2  reset xn  vdd vdd pmos_lvt l=20n nfin=2
Nbn2  reset xn  vss vss nmos_lvt l=20n nfin=2

Nsr1  q1  reset vdd vdd pmos_lvt l=20n nfin=2   $ NOR: q = !(reset | qb)
Nsr2  q   qb    q1  vdd pmos_lvt l=20n nfin=2
Nsr3  q   reset vss vss nmos_lvt l=20n nfin=1
Nsr4  q   qb    vss vss nmos_lvt l=20n nfin=1
Nsr5  q2  set   vdd vdd pmos_lvt l=20n nfin=2   $ NOR: qb = !(set | q)
Nsr6  qb  q     q2  vdd pmos_lvt l=20n nfin=2
Nsr7  qb  set   vss vss nmos_lvt l=20n nfin=1
Nsr8  qb  q     vss vss nmos_lvt l=20n nfin=1

Nop   out qb vdd vdd pmos_lvt l=20n nfin=2   $ drives the logic bridge
Non   out qb vss vss nmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Wiring load
* ----------------------------------------------------------------------------
Cw1  clk   vss {cw}
Cw2  inp   vss {cw}
Cw3  inn   vss {cw}
Cw4  out   vss {cw}
Cw5  ck1   vss {cw}
Cw6  ck2   vss {cw}
Cw7  fire  vss {cw}
Cw8  dp    vss {cw}
Cw9  dn    vss {cw}
Cw10 sp    vss {cw}
Cw11 sn    vss {cw}
Cw12 xp    vss {cw}
Cw13 xn    vss {cw}
Cw14 set   vss {cw}
Cw15 reset vss {cw}
Cw16 q     vss {cw}
Cw17 qb    vss {cw}
Cw18 q1    vss {cw}
Cw19 q2    vss {cw}

.ends comparator
