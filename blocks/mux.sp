* =============================================================================
* mux.sp: detector input mux with input swap
* =============================================================================

.subckt mux xor xnor avi avq avib avqb vmid vhi vlo s0 s1 s2 swap outp outn
+ vdd vss cw=0.15f

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
Nbs0p1  s0b s0   vdd vdd pmos_lvt l=20n nfin=1   $ kit inverter pair
Nbs0n1  s0b s0   vss vss nmos_lvt l=20n nfin=1
Nbs0p2  s0t s0b  vdd vdd pmos_lvt l=20n nfin=2   $ drives the decoder
Nbs0n2  s0t s0b  vss vss nmos_lvt l=20n nfin=2

Nbs1p1  s1b s1   vdd vdd pmos_lvt l=20n nfin=1   $ kit inverter pair
Nbs1n1  s1b s1   vss vss nmos_lvt l=20n nfin=1
Nbs1p2  s1t s1b  vdd vdd pmos_lvt l=20n nfin=2   $ drives the decoder
Nbs1n2  s1t s1b  vss vss nmos_lvt l=20n nfin=2

Nbs2p1  s2b s2   vdd vdd pmos_lvt l=20n nfin=1   $ kit inverter pair
Nbs2n1  s2b s2   vss vss nmos_lvt l=20n nfin=1
Nbs2p2  s2t s2b  vdd vdd pmos_lvt l=20n nfin=2   $ drives the decoder
Nbs2n2  s2t s2b  vss vss nmos_lvt l=20n nfin=2

Nbswapp1  swapb swap   vdd vdd pmos_lvt l=20n nfin=1   $ kit inverter pair
Nbswapn1  swapb swap   vss vss nmos_lvt l=20n nfin=1
Nbswapp2  swapt swapb  vdd vdd pmos_lvt l=20n nfin=2   $ drives the swap gates
Nbswapn2  swapt swapb  vss vss nmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Select decoder
* ----------------------------------------------------------------------------
* select 0
Nd0p0  en0b s0b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd0p1  en0b s1b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd0p2  en0b s2b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd0n0  en0b s0b d0a vss nmos_lvt l=20n nfin=1
Nd0n1  d0a  s1b d0b vss nmos_lvt l=20n nfin=1
Nd0n2  d0b  s2b vss  vss nmos_lvt l=20n nfin=1
Nd0p3  en0  en0b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd0n3  en0  en0b vss vss nmos_lvt l=20n nfin=1

* select 1
Nd1p0  en1b s0t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd1p1  en1b s1b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd1p2  en1b s2b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd1n0  en1b s0t d1a vss nmos_lvt l=20n nfin=1
Nd1n1  d1a  s1b d1b vss nmos_lvt l=20n nfin=1
Nd1n2  d1b  s2b vss  vss nmos_lvt l=20n nfin=1
Nd1p3  en1  en1b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd1n3  en1  en1b vss vss nmos_lvt l=20n nfin=1

* select 2
Nd2p0  en2b s0b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd2p1  en2b s1t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd2p2  en2b s2b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd2n0  en2b s0b d2a vss nmos_lvt l=20n nfin=1
Nd2n1  d2a  s1t d2b vss nmos_lvt l=20n nfin=1
Nd2n2  d2b  s2b vss  vss nmos_lvt l=20n nfin=1
Nd2p3  en2  en2b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd2n3  en2  en2b vss vss nmos_lvt l=20n nfin=1

* select 3
Nd3p0  en3b s0t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd3p1  en3b s1t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd3p2  en3b s2b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd3n0  en3b s0t d3a vss nmos_lvt l=20n nfin=1
Nd3n1  d3a  s1t d3b vss nmos_lvt l=20n nfin=1
Nd3n2  d3b  s2b vss  vss nmos_lvt l=20n nfin=1
Nd3p3  en3  en3b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd3n3  en3  en3b vss vss nmos_lvt l=20n nfin=1

* select 4
Nd4p0  en4b s0b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd4p1  en4b s1b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd4p2  en4b s2t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd4n0  en4b s0b d4a vss nmos_lvt l=20n nfin=1
Nd4n1  d4a  s1b d4b vss nmos_lvt l=20n nfin=1
Nd4n2  d4b  s2t vss  vss nmos_lvt l=20n nfin=1
Nd4p3  en4  en4b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd4n3  en4  en4b vss vss nmos_lvt l=20n nfin=1

* select 5
Nd5p0  en5b s0t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd5p1  en5b s1b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd5p2  en5b s2t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd5n0  en5b s0t d5a vss nmos_lvt l=20n nfin=1
Nd5n1  d5a  s1b d5b vss nmos_lvt l=20n nfin=1
Nd5n2  d5b  s2t vss  vss nmos_lvt l=20n nfin=1
Nd5p3  en5  en5b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd5n3  en5  en5b vss vss nmos_lvt l=20n nfin=1

* select 6
Nd6p0  en6b s0b vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd6p1  en6b s1t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd6p2  en6b s2t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd6n0  en6b s0b d6a vss nmos_lvt l=20n nfin=1
Nd6n1  d6a  s1t d6b vss nmos_lvt l=20n nfin=1
Nd6n2  d6b  s2t vss  vss nmos_lvt l=20n nfin=1
Nd6p3  en6  en6b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd6n3  en6  en6b vss vss nmos_lvt l=20n nfin=1

* select 7
Nd7p0  en7b s0t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd7p1  en7b s1t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd7p2  en7b s2t vdd vdd pmos_lvt l=20n nfin=1   $ NAND3
Nd7n0  en7b s0t d7a vss nmos_lvt l=20n nfin=1
Nd7n1  d7a  s1t d7b vss nmos_lvt l=20n nfin=1
Nd7n2  d7b  s2t vss  vss nmos_lvt l=20n nfin=1
Nd7p3  en7  en7b vdd vdd pmos_lvt l=20n nfin=1   $ true enable
Nd7n3  en7  en7b vss vss nmos_lvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Source gates
* ----------------------------------------------------------------------------
* Inputs sit near vdd/2, where both devices of a gate conduct. 2+2 fins give
* under 12k at ss, against 40k behind every average.
* select 0: xor against xnor
Ngp0n  xor   en0  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp0p  xor   en0b mp vdd pmos_lvt l=20n nfin=2
Ngn0n  xnor  en0  mn vss nmos_lvt l=20n nfin=2
Ngn0p  xnor  en0b mn vdd pmos_lvt l=20n nfin=2

* select 1: avi against vmid
Ngp1n  avi   en1  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp1p  avi   en1b mp vdd pmos_lvt l=20n nfin=2
Ngn1n  vmid  en1  mn vss nmos_lvt l=20n nfin=2
Ngn1p  vmid  en1b mn vdd pmos_lvt l=20n nfin=2

* select 2: avib against vmid
Ngp2n  avib  en2  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp2p  avib  en2b mp vdd pmos_lvt l=20n nfin=2
Ngn2n  vmid  en2  mn vss nmos_lvt l=20n nfin=2
Ngn2p  vmid  en2b mn vdd pmos_lvt l=20n nfin=2

* select 3: avqb against vmid
Ngp3n  avqb  en3  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp3p  avqb  en3b mp vdd pmos_lvt l=20n nfin=2
Ngn3n  vmid  en3  mn vss nmos_lvt l=20n nfin=2
Ngn3p  vmid  en3b mn vdd pmos_lvt l=20n nfin=2

* select 4: avq against avi
Ngp4n  avq   en4  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp4p  avq   en4b mp vdd pmos_lvt l=20n nfin=2
Ngn4n  avi   en4  mn vss nmos_lvt l=20n nfin=2
Ngn4p  avi   en4b mn vdd pmos_lvt l=20n nfin=2

* select 5: xor against vhi
Ngp5n  xor   en5  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp5p  xor   en5b mp vdd pmos_lvt l=20n nfin=2
Ngn5n  vhi   en5  mn vss nmos_lvt l=20n nfin=2
Ngn5p  vhi   en5b mn vdd pmos_lvt l=20n nfin=2

* select 6: xor against vlo
Ngp6n  xor   en6  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp6p  xor   en6b mp vdd pmos_lvt l=20n nfin=2
Ngn6n  vlo   en6  mn vss nmos_lvt l=20n nfin=2
Ngn6p  vlo   en6b mn vdd pmos_lvt l=20n nfin=2

* select 7: vmid against vmid
Ngp7n  vmid  en7  mp vss nmos_lvt l=20n nfin=2   $ 2 fins: see above
Ngp7p  vmid  en7b mp vdd pmos_lvt l=20n nfin=2
Ngn7n  vmid  en7  mn vss nmos_lvt l=20n nfin=2
Ngn7p  vmid  en7b mn vdd pmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Input swap
* ----------------------------------------------------------------------------
Nsw1n  mp swapb outp vss nmos_lvt l=20n nfin=2   $ straight, sized as the source gates
Nsw1p  mp swapt outp vdd pmos_lvt l=20n nfin=2
Nsw2n  mn swapb outn vss nmos_lvt l=20n nfin=2
Nsw2p  mn swapt outn vdd pmos_lvt l=20n nfin=2
Nsw3n  mp swapt outn vss nmos_lvt l=20n nfin=2   $ crossed
Nsw3p  mp swapb outn vdd pmos_lvt l=20n nfin=2
Nsw4n  mn swapt outp vss nmos_lvt l=20n nfin=2
Nsw4p  mn swapb outp vdd pmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Wiring load
* ----------------------------------------------------------------------------
Cw1   xor    vss {cw}
Cw2   xnor   vss {cw}
Cw3   avi    vss {cw}
Cw4   avq    vss {cw}
Cw5   avib   vss {cw}
Cw6   avqb   vss {cw}
Cw7   vmid   vss {cw}
Cw8   vhi    vss {cw}
Cw9   vlo    vss {cw}
Cw10  s0     vss {cw}
Cw11  s1     vss {cw}
Cw12  s2     vss {cw}
Cw13  swap   vss {cw}
Cw14  outp   vss {cw}
Cw15  outn   vss {cw}
Cw16  mp     vss {cw}
Cw17  mn     vss {cw}
Cw18  s0b    vss {cw}
Cw19  s0t    vss {cw}
Cw20  s1b    vss {cw}
Cw21  s1t    vss {cw}
Cw22  s2b    vss {cw}
Cw23  s2t    vss {cw}
Cw24  swapb  vss {cw}
Cw25  swapt  vss {cw}
Cw26  en0    vss {cw}
Cw27  en0b   vss {cw}
Cw28  d0a    vss {cw}
Cw29  d0b    vss {cw}
Cw30  en1    vss {cw}
Cw31  en1b   vss {cw}
Cw32  d1a    vss {cw}
Cw33  d1b    vss {cw}
Cw34  en2    vss {cw}
Cw35  en2b   vss {cw}
Cw36  d2a    vss {cw}
Cw37  d2b    vss {cw}
Cw38  en3    vss {cw}
Cw39  en3b   vss {cw}
Cw40  d3a    vss {cw}
Cw41  d3b    vss {cw}
Cw42  en4    vss {cw}
Cw43  en4b   vss {cw}
Cw44  d4a    vss {cw}
Cw45  d4b    vss {cw}
Cw46  en5    vss {cw}
Cw47  en5b   vss {cw}
Cw48  d5a    vss {cw}
Cw49  d5b    vss {cw}
Cw50  en6    vss {cw}
Cw51  en6b   vss {cw}
Cw52  d6a    vss {cw}
Cw53  d6b    vss {cw}
Cw54  en7    vss {cw}
Cw55  en7b   vss {cw}
Cw56  d7a    vss {cw}
Cw57  d7b    vss {cw}

.ends mux
