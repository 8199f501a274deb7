* =============================================================================
* xor.sp: balanced XOR and XNOR of I and Q
* =============================================================================
* Every series stack is split into two one-fin halves with the inputs in
* opposite order, so that a and b see the same load and the same delay.

.subckt xor a b x xb vdd vss cw=0.15f

* ----------------------------------------------------------------------------
* Input complements
* ----------------------------------------------------------------------------
Nina   ab a vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: drives 8 fins of gates in 10 ps
Ninb   ab a vss vss nmos_lvt l=20n nfin=2   $ matched to the pull-up
Ninc   bb b vdd vdd pmos_lvt l=20n nfin=2   $ same as the a side
Nind   bb b vss vss nmos_lvt l=20n nfin=2   $ same as the a side

* ----------------------------------------------------------------------------
* XOR core, output node xcore = a XOR b
* ----------------------------------------------------------------------------
* pull-down a.b + ab.bb
Nxn1   xcore a  xs1 vss nmos_lvt l=20n nfin=1   $ half stack, a on top
Nxn2   xs1   b  vss vss nmos_lvt l=20n nfin=1   $ half stack, a on top
Nxn3   xcore b  xs2 vss nmos_lvt l=20n nfin=1   $ half stack, b on top
Nxn4   xs2   a  vss vss nmos_lvt l=20n nfin=1   $ half stack, b on top
Nxn5   xcore ab xs3 vss nmos_lvt l=20n nfin=1   $ half stack, ab on top
Nxn6   xs3   bb vss vss nmos_lvt l=20n nfin=1   $ half stack, ab on top
Nxn7   xcore bb xs4 vss nmos_lvt l=20n nfin=1   $ half stack, bb on top
Nxn8   xs4   ab vss vss nmos_lvt l=20n nfin=1   $ half stack, bb on top

* pull-up (a|b) in series with (ab|bb)
Nxp1   xp1   a  vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nxp2   xp1   b  vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nxp3   xcore ab xp1 vdd pmos_lvt l=20n nfin=1   $ half stack
Nxp4   xcore bb xp1 vdd pmos_lvt l=20n nfin=1   $ half stack
Nxp5   xp2   ab vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nxp6   xp2   bb vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nxp7   xcore a  xp2 vdd pmos_lvt l=20n nfin=1   $ half stack
Nxp8   xcore b  xp2 vdd pmos_lvt l=20n nfin=1   $ half stack

* ----------------------------------------------------------------------------
* XNOR core, output node ncore = a XNOR b
* ----------------------------------------------------------------------------
* pull-down a.bb + ab.b
Nnn1   ncore a  ns1 vss nmos_lvt l=20n nfin=1   $ half stack, a on top
Nnn2   ns1   bb vss vss nmos_lvt l=20n nfin=1   $ half stack, a on top
Nnn3   ncore bb ns2 vss nmos_lvt l=20n nfin=1   $ half stack, bb on top
Nnn4   ns2   a  vss vss nmos_lvt l=20n nfin=1   $ half stack, bb on top
Nnn5   ncore ab ns3 vss nmos_lvt l=20n nfin=1   $ half stack, ab on top
Nnn6   ns3   b  vss vss nmos_lvt l=20n nfin=1   $ half stack, ab on top
Nnn7   ncore b  ns4 vss nmos_lvt l=20n nfin=1   $ half stack, b on top
Nnn8   ns4   ab vss vss nmos_lvt l=20n nfin=1   $ half stack, b on top

* pull-up (a|bb) in series with (ab|b)
Nnp1   np1   a  vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nnp2   np1   bb vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nnp3   ncore ab np1 vdd pmos_lvt l=20n nfin=1   $ half stack
Nnp4   ncore b  np1 vdd pmos_lvt l=20n nfin=1   $ half stack
Nnp5   np2   ab vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nnp6   np2   b  vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: rail side, sets the rise delay
Nnp7   ncore a  np2 vdd pmos_lvt l=20n nfin=1   $ half stack
Nnp8   ncore bb np2 vdd pmos_lvt l=20n nfin=1   $ half stack

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
* The monitor compares the XOR average alone against the ladder, so rise and
* fall delay must match, not only XOR against XNOR. The pull-up ratio below
* was trimmed for a 350 mV average at exact quadrature, tt.
Nox1   x  ncore vdd vdd pmos_lvt l=20n nfin=8   $ 8 fins: trimmed for equal rise and fall delay
Nox2   x  ncore vss vss nmos_lvt l=20n nfin=6   $ 6 fins: low drop into the 20k average
Noxb1  xb xcore vdd vdd pmos_lvt l=20n nfin=8   $ same as x
Noxb2  xb xcore vss vss nmos_lvt l=20n nfin=6   $ same as x

* ----------------------------------------------------------------------------
* Wiring load
* ----------------------------------------------------------------------------
Cw1  a     vss {cw}
Cw2  b     vss {cw}
Cw3  x     vss {cw}
Cw4  xb    vss {cw}
Cw5  ab    vss {cw}
Cw6  bb    vss {cw}
Cw7  xcore vss {cw}
Cw8  ncore vss {cw}
Cw9  xs1   vss {cw}
Cw10 xs2   vss {cw}
Cw11 xs3   vss {cw}
Cw12 xs4   vss {cw}
Cw13 ns1   vss {cw}
Cw14 ns2   vss {cw}
Cw15 ns3   vss {cw}
Cw16 ns4   vss {cw}
Cw17 xp1   vss {cw}
Cw18 xp2   vss {cw}
Cw19 np1   vss {cw}
Cw20 np2   vss {cw}

.ends xor
