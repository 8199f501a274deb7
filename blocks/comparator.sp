* =============================================================================
* comparator.sp: StrongARM comparator with SR latch
* =============================================================================
* A standard StrongARM with a clocked tail. The detector inputs see unequal
* source impedances (an RC average on one side, a ladder tap on the other),
* so a common-mode kick at the firing edge turns into a differential error
* before the sources recover. A bleed device keeps the tail near vss during
* reset for that reason (see Nbl).

.subckt comparator clk inp inn out vdd vss cw=0.15f

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
Nc1p  ck1  clk vdd vdd pmos_lvt l=20n nfin=1    $ kit inverter
Nc1n  ck1  clk vss vss nmos_lvt l=20n nfin=1
Nc2p  ck2  ck1 vdd vdd pmos_lvt l=20n nfin=4    $ taper
Nc2n  ck2  ck1 vss vss nmos_lvt l=20n nfin=4
Nc3p  fire ck2 vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: tail and precharge gates in about 10 ps
Nc3n  fire ck2 vss vss nmos_lvt l=20n nfin=16

* ----------------------------------------------------------------------------
* Tail, input pair and latch
* ----------------------------------------------------------------------------
* Offset per 10 mV of threshold shift on one device, tt, from a bisection of
* the input difference: input pair 10 mV, latch nmos 2.7 mV, latch pmos
* 1.6 mV, precharge 0.3 to 0.4 mV, tail, bleed and buffers under 0.05 mV.
Ntail tail fire vss  vss nmos_lvt  l=20n nfin=4 nf=32   $ 128 fins: tail settles before the latch fires
Nbl   tail vdd  vss  vss nmos_lvt  l=20n nfin=4 nf=2    $ bleed, see below
Nin1  dp   inp  tail vss nmos_slvt l=20n nfin=4 nf=160  $ 640 fins: 0.40 mV sigma, the same load on the mux as before
Nin2  dn   inn  tail vss nmos_slvt l=20n nfin=4 nf=160  $ matched to Nin1
Nln1  xp   xn   dp   vss nmos_lvt  l=20n nfin=4 nf=32   $ 128 fins: 0.24 mV sigma at the input
Nln2  xn   xp   dn   vss nmos_lvt  l=20n nfin=4 nf=32   $ matched to Nln1
Nlp1  xp   xn   vdd  vdd pmos_lvt  l=20n nfin=4 nf=16   $ 64 fins: 0.20 mV sigma at the input
Nlp2  xn   xp   vdd  vdd pmos_lvt  l=20n nfin=4 nf=16   $ matched to Nlp1

* Without the bleed the tail floats up to about vcm - vth during reset, and
* the pair's channel charge is drawn from the inputs at the firing edge. At
* tt that shifted the decision by 8 mV with an RC average on one input and
* a ladder tap on the other. 8 fins hold the tail low, which leaves 0.5 mV,
* for a static current through the precharge devices while clk is high.

* precharge while clk is high
Nr1   xp   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=2    $ 8 fins: 0.09 mV sigma at the input
Nr2   xn   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=2
Nr3   dp   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=4    $ 16 fins: 0.10 mV sigma at the input
Nr4   dn   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=4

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
Cw10 tail  vss {cw}
Cw11 xp    vss {cw}
Cw12 xn    vss {cw}
Cw13 set   vss {cw}
Cw14 reset vss {cw}
Cw15 q     vss {cw}
Cw16 qb    vss {cw}
Cw17 q1    vss {cw}
Cw18 q2    vss {cw}

.ends comparator
