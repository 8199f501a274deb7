* =============================================================================
* adjuster.sp: rising-edge duty-cycle adjuster, sign-magnitude code
* =============================================================================
* Written by tools/adjuster_netlist.py: edit the generator, not this file.

.subckt adjuster inp inn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd vss
+ cw=0.15f

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------

* kit-sized inverter pairs
Nnd0a d0_inv d0     vss vss nmos_lvt l=20n nfin=2
Npd0a d0_inv d0     vdd vdd pmos_lvt l=20n nfin=2
Nnd0b d0_buf d0_inv vss vss nmos_lvt l=20n nfin=2
Npd0b d0_buf d0_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd1a d1_inv d1     vss vss nmos_lvt l=20n nfin=2
Npd1a d1_inv d1     vdd vdd pmos_lvt l=20n nfin=2
Nnd1b d1_buf d1_inv vss vss nmos_lvt l=20n nfin=2
Npd1b d1_buf d1_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd2a d2_inv d2     vss vss nmos_lvt l=20n nfin=2
Npd2a d2_inv d2     vdd vdd pmos_lvt l=20n nfin=2
Nnd2b d2_buf d2_inv vss vss nmos_lvt l=20n nfin=2
Npd2b d2_buf d2_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd3a d3_inv d3     vss vss nmos_lvt l=20n nfin=2
Npd3a d3_inv d3     vdd vdd pmos_lvt l=20n nfin=2
Nnd3b d3_buf d3_inv vss vss nmos_lvt l=20n nfin=2
Npd3b d3_buf d3_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd4a d4_inv d4     vss vss nmos_lvt l=20n nfin=2
Npd4a d4_inv d4     vdd vdd pmos_lvt l=20n nfin=2
Nnd4b d4_buf d4_inv vss vss nmos_lvt l=20n nfin=2
Npd4b d4_buf d4_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd5a d5_inv d5     vss vss nmos_lvt l=20n nfin=2
Npd5a d5_inv d5     vdd vdd pmos_lvt l=20n nfin=2
Nnd5b d5_buf d5_inv vss vss nmos_lvt l=20n nfin=2
Npd5b d5_buf d5_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd6a d6_inv d6     vss vss nmos_lvt l=20n nfin=2
Npd6a d6_inv d6     vdd vdd pmos_lvt l=20n nfin=2
Nnd6b d6_buf d6_inv vss vss nmos_lvt l=20n nfin=2
Npd6b d6_buf d6_inv vdd vdd pmos_lvt l=20n nfin=2
Nnr0a r0_inv r0     vss vss nmos_lvt l=20n nfin=2
Npr0a r0_inv r0     vdd vdd pmos_lvt l=20n nfin=2
Nnr0b r0_buf r0_inv vss vss nmos_lvt l=20n nfin=2
Npr0b r0_buf r0_inv vdd vdd pmos_lvt l=20n nfin=2
Nnr1a r1_inv r1     vss vss nmos_lvt l=20n nfin=2
Npr1a r1_inv r1     vdd vdd pmos_lvt l=20n nfin=2
Nnr1b r1_buf r1_inv vss vss nmos_lvt l=20n nfin=2
Npr1b r1_buf r1_inv vdd vdd pmos_lvt l=20n nfin=2

* side select, d6 low loads the ckp bank
Nnside side_p d6_buf vss vss nmos_lvt l=20n nfin=2
Npside side_p d6_buf vdd vdd pmos_lvt l=20n nfin=2

* range decode: leg b on r0|r1, leg c on r1, leg d on r0&r1
Nnr0n r0_not r0_buf vss vss nmos_lvt l=20n nfin=2
Npr0n r0_not r0_buf vdd vdd pmos_lvt l=20n nfin=2
Nnr1n r1_not r1_buf vss vss nmos_lvt l=20n nfin=2
Npr1n r1_not r1_buf vdd vdd pmos_lvt l=20n nfin=2
Nnbe1 en_b   r0_not nand_b vss nmos_lvt l=20n nfin=2
Nnbe2 nand_b r1_not vss    vss nmos_lvt l=20n nfin=2
Npbe1 en_b   r0_not vdd    vdd pmos_lvt l=20n nfin=2
Npbe2 en_b   r1_not vdd    vdd pmos_lvt l=20n nfin=2
Nnde1 nand_d r0_buf nand_m vss nmos_lvt l=20n nfin=2
Nnde2 nand_m r1_buf vss    vss nmos_lvt l=20n nfin=2
Npde1 nand_d r0_buf vdd    vdd pmos_lvt l=20n nfin=2
Npde2 nand_d r1_buf vdd    vdd pmos_lvt l=20n nfin=2
Nnde3 en_d   nand_d vss    vss nmos_lvt l=20n nfin=2
Npde3 en_d   nand_d vdd    vdd pmos_lvt l=20n nfin=2

* -----------------------------------------------------------------------------
* ckp side
* -----------------------------------------------------------------------------

* input squaring, from the opposite balun output
* The balun swings only down to about 0.2 V, which left the starved switch
* half on against the pull-up. A squaring inverter fed from the opposite
* output gives the first inverter rail-to-rail edges and keeps the clock in
* phase with its own input.
Nqn_p  sq_p inn vss vss nmos_lvt l=20n nfin=4    $ trip point near 0.45 V, mid-swing of the balun
Nqp_p  sq_p inn vdd vdd pmos_lvt l=20n nfin=8

* first inverter, strong pull-up and starved pull-down
Npu_p  slow_p sq_p vdd    vdd pmos_lvt l=20n nfin=12   $ 12 fins: full bank moves the falling edge 3 ps at tt
Nsw_p  slow_p sq_p foot_p vss nmos_lvt l=20n nfin=16   $ 16 fins: small drop at the x8 current

* starve legs, x1 x2 x4 x8
Nla_p  foot_p vbn vss    vss nmos_lvt l=20n nfin=3    $ 1.5 x Iref, always on
Nlb_p  foot_p vbn legb_p vss nmos_lvt l=20n nfin=3    $ 1.5 x Iref
Neb_p  legb_p en_b vss vss nmos_lvt l=20n nfin=6    $ twice the leg keeps the drop small
Nlc_p  foot_p vbn legc_p vss nmos_lvt l=20n nfin=6    $ 3 x Iref
Nec_p  legc_p r1_buf vss vss nmos_lvt l=20n nfin=12
Nld_p  foot_p vbn legd_p vss nmos_lvt l=20n nfin=12   $ 6 x Iref
Ned_p  legd_p en_d vss vss nmos_lvt l=20n nfin=24

* restoring inverter
Nrn_p  ckp slow_p vss vss nmos_lvt l=20n nfin=6    $ 6 fins: drives the divider clock pair
Nrp_p  ckp slow_p vdd vdd pmos_lvt l=20n nfin=6

* capacitor bank
* PMOS switches hold each capacitor above |Vtp|, so a capacitor loads the
* falling node only above the restoring trip point and barely loads its
* rise. Each capacitor is reduced by cw so that node plus wire load stays
* binary at every corner. An NMOS on the switch gate grounds each capacitor
* while its switch is off, because the operating point diverged on a
* floating node behind an off PMOS. Both devices scale with the bit.
Nb0_p  slow_p gate0_p cap0_p vdd pmos_lvt l=20n nfin=1
Nk0_p  cap0_p gate0_p vss vss nmos_lvt l=20n nfin=1
Cb0_p  cap0_p vss {0.2f*cspread-cw}
Nb1_p  slow_p gate1_p cap1_p vdd pmos_lvt l=20n nfin=2
Nk1_p  cap1_p gate1_p vss vss nmos_lvt l=20n nfin=2
Cb1_p  cap1_p vss {0.4f*cspread-cw}
Nb2_p  slow_p gate2_p cap2_p vdd pmos_lvt l=20n nfin=4
Nk2_p  cap2_p gate2_p vss vss nmos_lvt l=20n nfin=4
Cb2_p  cap2_p vss {0.8f*cspread-cw}
Nb3_p  slow_p gate3_p cap3_p vdd pmos_lvt l=20n nfin=8
Nk3_p  cap3_p gate3_p vss vss nmos_lvt l=20n nfin=8
Cb3_p  cap3_p vss {1.6f*cspread-cw}
Nb4_p  slow_p gate4_p cap4_p vdd pmos_lvt l=20n nfin=16
Nk4_p  cap4_p gate4_p vss vss nmos_lvt l=20n nfin=16
Cb4_p  cap4_p vss {3.2f*cspread-cw}
Nb5_p  slow_p gate5_p cap5_p vdd pmos_lvt l=20n nfin=32
Nk5_p  cap5_p gate5_p vss vss nmos_lvt l=20n nfin=32
Cb5_p  cap5_p vss {6.4f*cspread-cw}

* bank drivers, make before break
* A NAND pulls each switch gate down through strong devices and lets it
* rise through a 1.5 uA limiter, so a switch turns on at once and turns off
* over a ramp estimated at 0.2 ns (d0) to 1 ns (d5) from the gate load and
* the limiter current. Dummy gates to even out the ramps were left out
* because a device with drain tied to source made the operating point
* singular at ff.
Nlim0_p up0_p vbp vdd vdd pmos_rvt l=100n nfin=1
Npa0_p  gate0_p d0_buf up0_p vdd pmos_lvt l=20n nfin=1
Npb0_p  gate0_p side_p up0_p vdd pmos_lvt l=20n nfin=1
Nna0_p  gate0_p d0_buf dn0_p vss nmos_lvt l=20n nfin=2
Nnb0_p  dn0_p side_p vss vss nmos_lvt l=20n nfin=2
Nlim1_p up1_p vbp vdd vdd pmos_rvt l=100n nfin=1
Npa1_p  gate1_p d1_buf up1_p vdd pmos_lvt l=20n nfin=1
Npb1_p  gate1_p side_p up1_p vdd pmos_lvt l=20n nfin=1
Nna1_p  gate1_p d1_buf dn1_p vss nmos_lvt l=20n nfin=2
Nnb1_p  dn1_p side_p vss vss nmos_lvt l=20n nfin=2
Nlim2_p up2_p vbp vdd vdd pmos_rvt l=100n nfin=1
Npa2_p  gate2_p d2_buf up2_p vdd pmos_lvt l=20n nfin=1
Npb2_p  gate2_p side_p up2_p vdd pmos_lvt l=20n nfin=1
Nna2_p  gate2_p d2_buf dn2_p vss nmos_lvt l=20n nfin=2
Nnb2_p  dn2_p side_p vss vss nmos_lvt l=20n nfin=2
Nlim3_p up3_p vbp vdd vdd pmos_rvt l=100n nfin=1
Npa3_p  gate3_p d3_buf up3_p vdd pmos_lvt l=20n nfin=1
Npb3_p  gate3_p side_p up3_p vdd pmos_lvt l=20n nfin=1
Nna3_p  gate3_p d3_buf dn3_p vss nmos_lvt l=20n nfin=2
Nnb3_p  dn3_p side_p vss vss nmos_lvt l=20n nfin=2
Nlim4_p up4_p vbp vdd vdd pmos_rvt l=100n nfin=1
Npa4_p  gate4_p d4_buf up4_p vdd pmos_lvt l=20n nfin=1
Npb4_p  gate4_p side_p up4_p vdd pmos_lvt l=20n nfin=1
Nna4_p  gate4_p d4_buf dn4_p vss nmos_lvt l=20n nfin=2
Nnb4_p  dn4_p side_p vss vss nmos_lvt l=20n nfin=2
Nlim5_p up5_p vbp vdd vdd pmos_rvt l=100n nfin=1
Npa5_p  gate5_p d5_buf up5_p vdd pmos_lvt l=20n nfin=1
Npb5_p  gate5_p side_p up5_p vdd pmos_lvt l=20n nfin=1
Nna5_p  gate5_p d5_buf dn5_p vss nmos_lvt l=20n nfin=2
Nnb5_p  dn5_p side_p vss vss nmos_lvt l=20n nfin=2

* -----------------------------------------------------------------------------
* ckn side
* -----------------------------------------------------------------------------

* input squaring, from the opposite balun output
* The balun swings only down to about 0.2 V, which left the starved switch
* half on against the pull-up. A squaring inverter fed from the opposite
* output gives the first inverter rail-to-rail edges and keeps the clock in
* phase with its own input.
Nqn_n  sq_n inp vss vss nmos_lvt l=20n nfin=4    $ trip point near 0.45 V, mid-swing of the balun
Nqp_n  sq_n inp vdd vdd pmos_lvt l=20n nfin=8

* first inverter, strong pull-up and starved pull-down
Npu_n  slow_n sq_n vdd    vdd pmos_lvt l=20n nfin=12   $ 12 fins: full bank moves the falling edge 3 ps at tt
Nsw_n  slow_n sq_n foot_n vss nmos_lvt l=20n nfin=16   $ 16 fins: small drop at the x8 current

* starve legs, x1 x2 x4 x8
Nla_n  foot_n vbn vss    vss nmos_lvt l=20n nfin=3    $ 1.5 x Iref, always on
Nlb_n  foot_n vbn legb_n vss nmos_lvt l=20n nfin=3    $ 1.5 x Iref
Neb_n  legb_n en_b vss vss nmos_lvt l=20n nfin=6    $ twice the leg keeps the drop small
Nlc_n  foot_n vbn legc_n vss nmos_lvt l=20n nfin=6    $ 3 x Iref
Nec_n  legc_n r1_buf vss vss nmos_lvt l=20n nfin=12
Nld_n  foot_n vbn legd_n vss nmos_lvt l=20n nfin=12   $ 6 x Iref
Ned_n  legd_n en_d vss vss nmos_lvt l=20n nfin=24

* restoring inverter
Nrn_n  ckn slow_n vss vss nmos_lvt l=20n nfin=6    $ 6 fins: drives the divider clock pair
Nrp_n  ckn slow_n vdd vdd pmos_lvt l=20n nfin=6

* capacitor bank
* PMOS switches hold each capacitor above |Vtp|, so a capacitor loads the
* falling node only above the restoring trip point and barely loads its
* rise. Each capacitor is reduced by cw so that node plus wire load stays
* binary at every corner. An NMOS on the switch gate grounds each capacitor
* while its switch is off, because the operating point diverged on a
* floating node behind an off PMOS. Both devices scale with the bit.
Nb0_n  slow_n gate0_n cap0_n vdd pmos_lvt l=20n nfin=1
Nk0_n  cap0_n gate0_n vss vss nmos_lvt l=20n nfin=1
Cb0_n  cap0_n vss {0.2f*cspread-cw}
Nb1_n  slow_n gate1_n cap1_n vdd pmos_lvt l=20n nfin=2
Nk1_n  cap1_n gate1_n vss vss nmos_lvt l=20n nfin=2
Cb1_n  cap1_n vss {0.4f*cspread-cw}
Nb2_n  slow_n gate2_n cap2_n vdd pmos_lvt l=20n nfin=4
Nk2_n  cap2_n gate2_n vss vss nmos_lvt l=20n nfin=4
Cb2_n  cap2_n vss {0.8f*cspread-cw}
Nb3_n  slow_n gate3_n cap3_n vdd pmos_lvt l=20n nfin=8
Nk3_n  cap3_n gate3_n vss vss nmos_lvt l=20n nfin=8
Cb3_n  cap3_n vss {1.6f*cspread-cw}
Nb4_n  slow_n gate4_n cap4_n vdd pmos_lvt l=20n nfin=16
Nk4_n  cap4_n gate4_n vss vss nmos_lvt l=20n nfin=16
Cb4_n  cap4_n vss {3.2f*cspread-cw}
Nb5_n  slow_n gate5_n cap5_n vdd pmos_lvt l=20n nfin=32
Nk5_n  cap5_n gate5_n vss vss nmos_lvt l=20n nfin=32
Cb5_n  cap5_n vss {6.4f*cspread-cw}

* bank drivers, make before break
* A NAND pulls each switch gate down through strong devices and lets it
* rise through a 1.5 uA limiter, so a switch turns on at once and turns off
* over a ramp estimated at 0.2 ns (d0) to 1 ns (d5) from the gate load and
* the limiter current. Dummy gates to even out the ramps were left out
* because a device with drain tied to source made the operating point
* singular at ff.
Nlim0_n up0_n vbp vdd vdd pmos_rvt l=100n nfin=1
Npa0_n  gate0_n d0_buf up0_n vdd pmos_lvt l=20n nfin=1
Npb0_n  gate0_n d6_buf up0_n vdd pmos_lvt l=20n nfin=1
Nna0_n  gate0_n d0_buf dn0_n vss nmos_lvt l=20n nfin=2
Nnb0_n  dn0_n d6_buf vss vss nmos_lvt l=20n nfin=2
Nlim1_n up1_n vbp vdd vdd pmos_rvt l=100n nfin=1
Npa1_n  gate1_n d1_buf up1_n vdd pmos_lvt l=20n nfin=1
Npb1_n  gate1_n d6_buf up1_n vdd pmos_lvt l=20n nfin=1
Nna1_n  gate1_n d1_buf dn1_n vss nmos_lvt l=20n nfin=2
Nnb1_n  dn1_n d6_buf vss vss nmos_lvt l=20n nfin=2
Nlim2_n up2_n vbp vdd vdd pmos_rvt l=100n nfin=1
Npa2_n  gate2_n d2_buf up2_n vdd pmos_lvt l=20n nfin=1
Npb2_n  gate2_n d6_buf up2_n vdd pmos_lvt l=20n nfin=1
Nna2_n  gate2_n d2_buf dn2_n vss nmos_lvt l=20n nfin=2
Nnb2_n  dn2_n d6_buf vss vss nmos_lvt l=20n nfin=2
Nlim3_n up3_n vbp vdd vdd pmos_rvt l=100n nfin=1
Npa3_n  gate3_n d3_buf up3_n vdd pmos_lvt l=20n nfin=1
Npb3_n  gate3_n d6_buf up3_n vdd pmos_lvt l=20n nfin=1
Nna3_n  gate3_n d3_buf dn3_n vss nmos_lvt l=20n nfin=2
Nnb3_n  dn3_n d6_buf vss vss nmos_lvt l=20n nfin=2
Nlim4_n up4_n vbp vdd vdd pmos_rvt l=100n nfin=1
Npa4_n  gate4_n d4_buf up4_n vdd pmos_lvt l=20n nfin=1
Npb4_n  gate4_n d6_buf up4_n vdd pmos_lvt l=20n nfin=1
Nna4_n  gate4_n d4_buf dn4_n vss nmos_lvt l=20n nfin=2
Nnb4_n  dn4_n d6_buf vss vss nmos_lvt l=20n nfin=2
Nlim5_n up5_n vbp vdd vdd pmos_rvt l=100n nfin=1
Npa5_n  gate5_n d5_buf up5_n vdd pmos_lvt l=20n nfin=1
Npb5_n  gate5_n d6_buf up5_n vdd pmos_lvt l=20n nfin=1
Nna5_n  gate5_n d5_buf dn5_n vss nmos_lvt l=20n nfin=2
Nnb5_n  dn5_n d6_buf vss vss nmos_lvt l=20n nfin=2

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cw1   inp      vss {cw}
Cw2   inn      vss {cw}
Cw3   d0       vss {cw}
Cw4   d1       vss {cw}
Cw5   d2       vss {cw}
Cw6   d3       vss {cw}
Cw7   d4       vss {cw}
Cw8   d5       vss {cw}
Cw9   d6       vss {cw}
Cw10  r0       vss {cw}
Cw11  r1       vss {cw}
Cw12  ckp      vss {cw}
Cw13  ckn      vss {cw}
Cw14  vbn      vss {cw}
Cw15  vbp      vss {cw}
Cw16  d0_inv   vss {cw}
Cw17  d0_buf   vss {cw}
Cw18  d1_inv   vss {cw}
Cw19  d1_buf   vss {cw}
Cw20  d2_inv   vss {cw}
Cw21  d2_buf   vss {cw}
Cw22  d3_inv   vss {cw}
Cw23  d3_buf   vss {cw}
Cw24  d4_inv   vss {cw}
Cw25  d4_buf   vss {cw}
Cw26  d5_inv   vss {cw}
Cw27  d5_buf   vss {cw}
Cw28  d6_inv   vss {cw}
Cw29  d6_buf   vss {cw}
Cw30  r0_inv   vss {cw}
Cw31  r0_buf   vss {cw}
Cw32  r1_inv   vss {cw}
Cw33  r1_buf   vss {cw}
Cw34  side_p   vss {cw}
Cw35  r0_not   vss {cw}
Cw36  r1_not   vss {cw}
Cw37  en_b     vss {cw}
Cw38  nand_b   vss {cw}
Cw39  nand_d   vss {cw}
Cw40  nand_m   vss {cw}
Cw41  en_d     vss {cw}
Cw42  sq_p     vss {cw}
Cw43  slow_p   vss {cw}
Cw44  foot_p   vss {cw}
Cw45  legb_p   vss {cw}
Cw46  legc_p   vss {cw}
Cw47  legd_p   vss {cw}
Cw48  gate0_p  vss {cw}
Cw49  cap0_p   vss {cw}
Cw50  gate1_p  vss {cw}
Cw51  cap1_p   vss {cw}
Cw52  gate2_p  vss {cw}
Cw53  cap2_p   vss {cw}
Cw54  gate3_p  vss {cw}
Cw55  cap3_p   vss {cw}
Cw56  gate4_p  vss {cw}
Cw57  cap4_p   vss {cw}
Cw58  gate5_p  vss {cw}
Cw59  cap5_p   vss {cw}
Cw60  up0_p    vss {cw}
Cw61  dn0_p    vss {cw}
Cw62  up1_p    vss {cw}
Cw63  dn1_p    vss {cw}
Cw64  up2_p    vss {cw}
Cw65  dn2_p    vss {cw}
Cw66  up3_p    vss {cw}
Cw67  dn3_p    vss {cw}
Cw68  up4_p    vss {cw}
Cw69  dn4_p    vss {cw}
Cw70  up5_p    vss {cw}
Cw71  dn5_p    vss {cw}
Cw72  sq_n     vss {cw}
Cw73  slow_n   vss {cw}
Cw74  foot_n   vss {cw}
Cw75  legb_n   vss {cw}
Cw76  legc_n   vss {cw}
Cw77  legd_n   vss {cw}
Cw78  gate0_n  vss {cw}
Cw79  cap0_n   vss {cw}
Cw80  gate1_n  vss {cw}
Cw81  cap1_n   vss {cw}
Cw82  gate2_n  vss {cw}
Cw83  cap2_n   vss {cw}
Cw84  gate3_n  vss {cw}
Cw85  cap3_n   vss {cw}
Cw86  gate4_n  vss {cw}
Cw87  cap4_n   vss {cw}
Cw88  gate5_n  vss {cw}
Cw89  cap5_n   vss {cw}
Cw90  up0_n    vss {cw}
Cw91  dn0_n    vss {cw}
Cw92  up1_n    vss {cw}
Cw93  dn1_n    vss {cw}
Cw94  up2_n    vss {cw}
Cw95  dn2_n    vss {cw}
Cw96  up3_n    vss {cw}
Cw97  dn3_n    vss {cw}
Cw98  up4_n    vss {cw}
Cw99  dn4_n    vss {cw}
Cw100 up5_n    vss {cw}
Cw101 dn5_n    vss {cw}

.ends adjuster
