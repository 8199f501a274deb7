* =============================================================================
* comparator.sp: StrongARM comparator with SR latch
* =============================================================================
* A StrongARM with a clocked tail. The detector inputs see unequal source
* impedances (an RC average on one side, a ladder tap on the other), so a
* common-mode kick on both inputs turns into a differential error until the
* sources recover. A bleed device softens the kick at the firing edge, and
* the reset is self-timed so that the precharge kick follows it closely.

.subckt comparator clk inp inn out vdd vss cw=0.15f

* ----------------------------------------------------------------------------
* Clock buffer and self-timed reset
* ----------------------------------------------------------------------------
* fire falls as soon as either side has decided, not at the next rising clk.
* The precharge edge lifts the pair drains by vdd and kicks both inputs
* through the gate overlap. Left until the rising clk, 5 ns before the next
* decision, that kick was still decaying through the RC average, and moved
* the XOR side 16 to 29 mV against the ladder tap. Right after the firing
* kick it nearly cancels it. done holds fire low until clk rises.
Nc1p  ck1   clk   vdd vdd pmos_lvt l=20n nfin=1    $ kit inverter
Nc1n  ck1   clk   vss vss nmos_lvt l=20n nfin=1    $ kit inverter
Nc2p1 ck2   ck1   vdd vdd pmos_lvt l=20n nfin=4    $ NAND: ck2 = !(ck1 & doneb)
Nc2p2 ck2   doneb vdd vdd pmos_lvt l=20n nfin=4    $ drives the 16-fin fire driver
Nc2n1 ck2   ck1   c2  vss nmos_lvt l=20n nfin=4    $ stack of two, as wide as the pull-ups
Nc2n2 c2    doneb vss vss nmos_lvt l=20n nfin=4    $ stack of two, as wide as the pull-ups
Nc3p  fire  ck2   vdd vdd pmos_lvt l=20n nfin=16   $ 16 fins: tail and precharge gates in about 10 ps
Nc3n  fire  ck2   vss vss nmos_lvt l=20n nfin=16   $ as the pull-up, fire falls in about 10 ps

Nd1p1 d1    set   vdd vdd pmos_lvt l=20n nfin=2    $ NOR3: doneb = !(set | reset | done)
Nd1p2 d2    reset d1  vdd pmos_lvt l=20n nfin=2    $ series stack of three, 2 fins each
Nd1p3 doneb done  d2  vdd pmos_lvt l=20n nfin=2    $ series stack of three, 2 fins each
Nd1n1 doneb set   vss vss nmos_lvt l=20n nfin=1    $ kit size, one of three in parallel
Nd1n2 doneb reset vss vss nmos_lvt l=20n nfin=1    $ kit size, one of three in parallel
Nd1n3 doneb done  vss vss nmos_lvt l=20n nfin=1    $ kit size, one of three in parallel
Nd2p1 d3    clk   vdd vdd pmos_lvt l=20n nfin=2    $ NOR: done = !(clk | doneb)
Nd2p2 done  doneb d3  vdd pmos_lvt l=20n nfin=2
Nd2n1 done  clk   vss vss nmos_lvt l=20n nfin=1
Nd2n2 done  doneb vss vss nmos_lvt l=20n nfin=1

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

* Without the bleed the pair is barely on during reset, and it draws its
* channel charge from the inputs at the firing edge. At tt that shifted the
* decision by 8 mV with an RC average on one input and a ladder tap on the
* other. With 8 fins of bleed the pair conducts through the precharge
* devices while fire is low (250 uA at tt, 190 uA at ss, 340 uA at ff),
* and the shift is 0.5 mV.

* precharge while fire is low
Nr1   xp   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=2    $ 8 fins: 0.09 mV sigma at the input
Nr2   xn   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=2
Nr3   dp   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=4    $ 16 fins: 0.10 mV sigma at the input
Nr4   dn   fire vdd  vdd pmos_lvt  l=20n nfin=4 nf=4

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* xp falls when inp > inn. Both buffers idle low during reset, so the NOR
* latch holds the last decision. set and reset also end the firing through
* doneb, three gates later, by which time the NOR latch has turned.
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
Cw19 c2    vss {cw}
Cw20 doneb vss {cw}
Cw21 done  vss {cw}
Cw22 d1    vss {cw}
Cw23 d2    vss {cw}
Cw24 d3    vss {cw}

.ends comparator
