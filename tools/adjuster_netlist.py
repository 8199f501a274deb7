#!/usr/bin/env python3
# =============================================================================
# adjuster_netlist.py: writes blocks/adjuster.sp from its bank tables
# =============================================================================
# Usage: python3 tools/adjuster_netlist.py blocks/adjuster.sp
import sys
out = []
w = out.append
nets = []
def net(*names):
    for n in names:
        if n not in nets:
            nets.append(n)

rule = "* " + "-" * 77
w("* " + "=" * 77)
w("* adjuster.sp: rising-edge duty-cycle adjuster, sign-magnitude code")
w("* " + "=" * 77)
w("* Written by tools/adjuster_netlist.py: edit the generator, not this file.")
w("")
w(".subckt adjuster inp inn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd vss")
w("+ cw=0.15f")
net("inp", "inn", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "r0", "r1", "ckp", "ckn", "vbn", "vbp")
w("")
w(rule)
w("* Control inputs")
w(rule)
w("")
w("* kit-sized inverter pairs")
for name in ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "r0", "r1"]:
    w(f"Nn{name}a {name}_inv {name}     vss vss nmos_lvt l=20n nfin=2")
    w(f"Np{name}a {name}_inv {name}     vdd vdd pmos_lvt l=20n nfin=2")
    w(f"Nn{name}b {name}_buf {name}_inv vss vss nmos_lvt l=20n nfin=2")
    w(f"Np{name}b {name}_buf {name}_inv vdd vdd pmos_lvt l=20n nfin=2")
    net(f"{name}_inv", f"{name}_buf")
w("")
w("* side select, d6 low loads the ckp bank")
w("Nnside side_p d6_buf vss vss nmos_lvt l=20n nfin=2")
w("Npside side_p d6_buf vdd vdd pmos_lvt l=20n nfin=2")
net("side_p")
w("")
w("* range decode: leg b on r0|r1, leg c on r1, leg d on r0&r1")
w("Nnr0n r0_not r0_buf vss vss nmos_lvt l=20n nfin=2")
w("Npr0n r0_not r0_buf vdd vdd pmos_lvt l=20n nfin=2")
w("Nnr1n r1_not r1_buf vss vss nmos_lvt l=20n nfin=2")
w("Npr1n r1_not r1_buf vdd vdd pmos_lvt l=20n nfin=2")
w("Nnbe1 en_b   r0_not nand_b vss nmos_lvt l=20n nfin=2")
w("Nnbe2 nand_b r1_not vss    vss nmos_lvt l=20n nfin=2")
w("Npbe1 en_b   r0_not vdd    vdd pmos_lvt l=20n nfin=2")
w("Npbe2 en_b   r1_not vdd    vdd pmos_lvt l=20n nfin=2")
w("Nnde1 nand_d r0_buf nand_m vss nmos_lvt l=20n nfin=2")
w("Nnde2 nand_m r1_buf vss    vss nmos_lvt l=20n nfin=2")
w("Npde1 nand_d r0_buf vdd    vdd pmos_lvt l=20n nfin=2")
w("Npde2 nand_d r1_buf vdd    vdd pmos_lvt l=20n nfin=2")
w("Nnde3 en_d   nand_d vss    vss nmos_lvt l=20n nfin=2")
w("Npde3 en_d   nand_d vdd    vdd pmos_lvt l=20n nfin=2")
net("r0_not", "r1_not", "en_b", "nand_b", "nand_d", "nand_m", "en_d")

for side, inp, ck, sel, sidename in [("p", "inn", "ckp", "side_p", "ckp"), ("n", "inp", "ckn", "d6_buf", "ckn")]:
    slow = f"slow_{side}"
    foot = f"foot_{side}"
    w("")
    w(rule)
    w(f"* {sidename} side")
    w(rule)
    w("")
    w("* input squaring, from the opposite balun output")
    w("* The balun swings only down to about 0.2 V, which left the starved switch")
    w("* half on against the pull-up. A squaring inverter fed from the opposite")
    w("* output gives the first inverter rail-to-rail edges and keeps the clock in")
    w("* phase with its own input.")
    w(f"Nqn_{side}  sq_{side} {inp} vss vss nmos_lvt l=20n nfin=4    $ trip point near 0.45 V, mid-swing of the balun")
    w(f"Nqp_{side}  sq_{side} {inp} vdd vdd pmos_lvt l=20n nfin=8")
    net(f"sq_{side}")
    w("")
    w("* first inverter, strong pull-up and starved pull-down")
    w(f"Npu_{side}  {slow} sq_{side} vdd    vdd pmos_lvt l=20n nfin=12   $ 12 fins: full bank moves the falling edge 3 ps at tt")
    w(f"Nsw_{side}  {slow} sq_{side} {foot} vss nmos_lvt l=20n nfin=16   $ 16 fins: small drop at the x8 current")
    net(slow, foot)
    w("")
    w("* starve legs, x1 x2 x4 x8")
    w(f"Nla_{side}  {foot} vbn vss    vss nmos_lvt l=20n nfin=3    $ 1.5 x Iref, always on")
    w(f"Nlb_{side}  {foot} vbn legb_{side} vss nmos_lvt l=20n nfin=3    $ 1.5 x Iref")
    w(f"Neb_{side}  legb_{side} en_b vss vss nmos_lvt l=20n nfin=6    $ twice the leg keeps the drop small")
    w(f"Nlc_{side}  {foot} vbn legc_{side} vss nmos_lvt l=20n nfin=6    $ 3 x Iref")
    w(f"Nec_{side}  legc_{side} r1_buf vss vss nmos_lvt l=20n nfin=12")
    w(f"Nld_{side}  {foot} vbn legd_{side} vss nmos_lvt l=20n nfin=12   $ 6 x Iref")
    w(f"Ned_{side}  legd_{side} en_d vss vss nmos_lvt l=20n nfin=24")
    net(f"legb_{side}", f"legc_{side}", f"legd_{side}")
    w("")
    w("* restoring inverter")
    w(f"Nrn_{side}  {ck} {slow} vss vss nmos_lvt l=20n nfin=6    $ 6 fins: drives the divider clock pair")
    w(f"Nrp_{side}  {ck} {slow} vdd vdd pmos_lvt l=20n nfin=6")
    w("")
    w("* capacitor bank")
    w("* PMOS switches hold each capacitor above |Vtp|, so a capacitor loads the")
    w("* falling node only above the restoring trip point and barely loads its")
    w("* rise. Each capacitor is reduced by cw so that node plus wire load stays")
    w("* binary at every corner. An NMOS on the switch gate grounds each capacitor")
    w("* while its switch is off, because the operating point diverged on a")
    w("* floating node behind an off PMOS. Both devices scale with the bit.")
    for k in range(6):
        u = 2 ** k
        cval = f"{{{u * 0.2:.1f}f*cspread-cw}}"
        w(f"Nb{k}_{side}  {slow} gate{k}_{side} cap{k}_{side} vdd pmos_lvt l=20n nfin={u}")
        w(f"Nk{k}_{side}  cap{k}_{side} gate{k}_{side} vss vss nmos_lvt l=20n nfin={u}")
        w(f"Cb{k}_{side}  cap{k}_{side} vss {cval}")
        net(f"gate{k}_{side}", f"cap{k}_{side}")
    w("")
    w("* bank drivers, make before break")
    w("* A NAND pulls each switch gate down through strong devices and lets it")
    w("* rise through a 1.5 uA limiter, so a switch turns on at once and turns off")
    w("* over a ramp estimated at 0.2 ns (d0) to 1 ns (d5) from the gate load and")
    w("* the limiter current. Dummy gates to even out the ramps were left out")
    w("* because a device with drain tied to source made the operating point")
    w("* singular at ff.")
    for k in range(6):
        u = 2 ** k
        g = f"gate{k}_{side}"
        w(f"Nlim{k}_{side} up{k}_{side} vbp vdd vdd pmos_rvt l=100n nfin=1")
        w(f"Npa{k}_{side}  {g} d{k}_buf up{k}_{side} vdd pmos_lvt l=20n nfin=1")
        w(f"Npb{k}_{side}  {g} {sel} up{k}_{side} vdd pmos_lvt l=20n nfin=1")
        w(f"Nna{k}_{side}  {g} d{k}_buf dn{k}_{side} vss nmos_lvt l=20n nfin=2")
        w(f"Nnb{k}_{side}  dn{k}_{side} {sel} vss vss nmos_lvt l=20n nfin=2")
        net(f"up{k}_{side}", f"dn{k}_{side}")

w("")
w(rule)
w("* Wire load")
w(rule)
for i, n in enumerate(nets):
    w(f"Cw{i + 1:<3d} {n:<8s} vss {{cw}}")
w("")
w(".ends adjuster")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
