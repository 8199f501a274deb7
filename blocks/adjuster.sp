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

* bit complements for the bank NOR gates
Nnd0c d0_bar d0_buf vss vss nmos_lvt l=20n nfin=2
Npd0c d0_bar d0_buf vdd vdd pmos_lvt l=20n nfin=2
Nnd1c d1_bar d1_buf vss vss nmos_lvt l=20n nfin=2
Npd1c d1_bar d1_buf vdd vdd pmos_lvt l=20n nfin=2
Nnd2c d2_bar d2_buf vss vss nmos_lvt l=20n nfin=2
Npd2c d2_bar d2_buf vdd vdd pmos_lvt l=20n nfin=2
Nnd3c d3_bar d3_buf vss vss nmos_lvt l=20n nfin=2
Npd3c d3_bar d3_buf vdd vdd pmos_lvt l=20n nfin=2
Nnd4c d4_bar d4_buf vss vss nmos_lvt l=20n nfin=2
Npd4c d4_bar d4_buf vdd vdd pmos_lvt l=20n nfin=2
Nnd5c d5_bar d5_buf vss vss nmos_lvt l=20n nfin=2
Npd5c d5_bar d5_buf vdd vdd pmos_lvt l=20n nfin=2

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

* bank write pulse
* The bank bits are latched during a short pulse just after each rising
* output edge, so the whole bank switches at once while the starved node
* is low. A capacitor that connects then takes no charge, because an off
* capacitor sits at ground. A plain transparent latch was not used, since
* the code arrives at any phase and a bit passed late in the high phase
* would switch the bank while the node rises.
Ncin_p ckb_p ckp vss vss nmos_lvt l=20n nfin=2   $ 2 fins: light load on the output
Ncip_p ckb_p ckp vdd vdd pmos_lvt l=20n nfin=2
Nd1n_p dl1_p ckb_p vss vss nmos_lvt l=20n nfin=1   $ three stages set the pulse width
Nd1p_p dl1_p ckb_p vdd vdd pmos_lvt l=20n nfin=1
Nd2n_p dl2_p dl1_p vss vss nmos_lvt l=20n nfin=1
Nd2p_p dl2_p dl1_p vdd vdd pmos_lvt l=20n nfin=1
Nd3n_p dl3_p dl2_p vss vss nmos_lvt l=20n nfin=1
Nd3p_p dl3_p dl2_p vdd vdd pmos_lvt l=20n nfin=1
Nwn1_p en_p ckb_p vss vss nmos_lvt l=20n nfin=3   $ 3 fins: twelve latch gates
Nwn2_p en_p dl3_p vss vss nmos_lvt l=20n nfin=3
Nwp1_p wrm_p ckb_p vdd vdd pmos_lvt l=20n nfin=6
Nwp2_p en_p dl3_p wrm_p vdd pmos_lvt l=20n nfin=6
Nen_p  enb_p en_p vss vss nmos_lvt l=20n nfin=4   $ 4 fins: twelve latch gates
Nep_p  enb_p en_p vdd vdd pmos_lvt l=20n nfin=4

* bank bit latches, NOR of the complements, gate low loads the capacitor
* Transmission-gate latches leave no node between two off devices while
* the latch holds, which the cold ff operating point needs.
* bit 0
Npa0_p  nr0_p d0_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb0_p  on0_p d6_buf nr0_p vdd pmos_lvt l=20n nfin=4
Nna0_p  on0_p d0_bar vss vss nmos_lvt l=20n nfin=2
Nnb0_p  on0_p d6_buf vss vss nmos_lvt l=20n nfin=2
Nta0_p  on0_p en_p m0_p vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb0_p  on0_p enb_p m0_p vdd pmos_lvt l=20n nfin=2
Nka0_p  ka0_p gate0_p vdd vdd pmos_lvt l=20n nfin=1
Nkb0_p  m0_p en_p ka0_p vdd pmos_lvt l=20n nfin=1
Nkc0_p  m0_p enb_p kb0_p vss nmos_lvt l=20n nfin=1
Nkd0_p  kb0_p gate0_p vss vss nmos_lvt l=20n nfin=1
Ndn0_p  gate0_p m0_p vss vss nmos_lvt l=20n nfin=1   $ 1 fin: switch gate of 2 fins
Ndp0_p  gate0_p m0_p vdd vdd pmos_lvt l=20n nfin=1
* bit 1
Npa1_p  nr1_p d1_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb1_p  on1_p d6_buf nr1_p vdd pmos_lvt l=20n nfin=4
Nna1_p  on1_p d1_bar vss vss nmos_lvt l=20n nfin=2
Nnb1_p  on1_p d6_buf vss vss nmos_lvt l=20n nfin=2
Nta1_p  on1_p en_p m1_p vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb1_p  on1_p enb_p m1_p vdd pmos_lvt l=20n nfin=2
Nka1_p  ka1_p gate1_p vdd vdd pmos_lvt l=20n nfin=1
Nkb1_p  m1_p en_p ka1_p vdd pmos_lvt l=20n nfin=1
Nkc1_p  m1_p enb_p kb1_p vss nmos_lvt l=20n nfin=1
Nkd1_p  kb1_p gate1_p vss vss nmos_lvt l=20n nfin=1
Ndn1_p  gate1_p m1_p vss vss nmos_lvt l=20n nfin=1   $ 1 fin: switch gate of 4 fins
Ndp1_p  gate1_p m1_p vdd vdd pmos_lvt l=20n nfin=1
* bit 2
Npa2_p  nr2_p d2_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb2_p  on2_p d6_buf nr2_p vdd pmos_lvt l=20n nfin=4
Nna2_p  on2_p d2_bar vss vss nmos_lvt l=20n nfin=2
Nnb2_p  on2_p d6_buf vss vss nmos_lvt l=20n nfin=2
Nta2_p  on2_p en_p m2_p vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb2_p  on2_p enb_p m2_p vdd pmos_lvt l=20n nfin=2
Nka2_p  ka2_p gate2_p vdd vdd pmos_lvt l=20n nfin=1
Nkb2_p  m2_p en_p ka2_p vdd pmos_lvt l=20n nfin=1
Nkc2_p  m2_p enb_p kb2_p vss nmos_lvt l=20n nfin=1
Nkd2_p  kb2_p gate2_p vss vss nmos_lvt l=20n nfin=1
Ndn2_p  gate2_p m2_p vss vss nmos_lvt l=20n nfin=2   $ 2 fins: switch gate of 8 fins
Ndp2_p  gate2_p m2_p vdd vdd pmos_lvt l=20n nfin=2
* bit 3
Npa3_p  nr3_p d3_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb3_p  on3_p d6_buf nr3_p vdd pmos_lvt l=20n nfin=4
Nna3_p  on3_p d3_bar vss vss nmos_lvt l=20n nfin=2
Nnb3_p  on3_p d6_buf vss vss nmos_lvt l=20n nfin=2
Nta3_p  on3_p en_p m3_p vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb3_p  on3_p enb_p m3_p vdd pmos_lvt l=20n nfin=2
Nka3_p  ka3_p gate3_p vdd vdd pmos_lvt l=20n nfin=1
Nkb3_p  m3_p en_p ka3_p vdd pmos_lvt l=20n nfin=1
Nkc3_p  m3_p enb_p kb3_p vss nmos_lvt l=20n nfin=1
Nkd3_p  kb3_p gate3_p vss vss nmos_lvt l=20n nfin=1
Ndn3_p  gate3_p m3_p vss vss nmos_lvt l=20n nfin=2   $ 2 fins: switch gate of 16 fins
Ndp3_p  gate3_p m3_p vdd vdd pmos_lvt l=20n nfin=2
* bit 4
Npa4_p  nr4_p d4_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb4_p  on4_p d6_buf nr4_p vdd pmos_lvt l=20n nfin=4
Nna4_p  on4_p d4_bar vss vss nmos_lvt l=20n nfin=2
Nnb4_p  on4_p d6_buf vss vss nmos_lvt l=20n nfin=2
Nta4_p  on4_p en_p m4_p vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb4_p  on4_p enb_p m4_p vdd pmos_lvt l=20n nfin=2
Nka4_p  ka4_p gate4_p vdd vdd pmos_lvt l=20n nfin=1
Nkb4_p  m4_p en_p ka4_p vdd pmos_lvt l=20n nfin=1
Nkc4_p  m4_p enb_p kb4_p vss nmos_lvt l=20n nfin=1
Nkd4_p  kb4_p gate4_p vss vss nmos_lvt l=20n nfin=1
Ndn4_p  gate4_p m4_p vss vss nmos_lvt l=20n nfin=4   $ 4 fins: switch gate of 32 fins
Ndp4_p  gate4_p m4_p vdd vdd pmos_lvt l=20n nfin=4
* bit 5
Npa5_p  nr5_p d5_bar vdd vdd pmos_lvt l=20n nfin=6   $ series pair matches the pull-down
Npb5_p  on5_p d6_buf nr5_p vdd pmos_lvt l=20n nfin=6
Nna5_p  on5_p d5_bar vss vss nmos_lvt l=20n nfin=3
Nnb5_p  on5_p d6_buf vss vss nmos_lvt l=20n nfin=3
Nta5_p  on5_p en_p m5_p vss nmos_lvt l=20n nfin=3   $ 3 fins: writes the driver within the pulse
Ntb5_p  on5_p enb_p m5_p vdd pmos_lvt l=20n nfin=3
Nka5_p  ka5_p gate5_p vdd vdd pmos_lvt l=20n nfin=1
Nkb5_p  m5_p en_p ka5_p vdd pmos_lvt l=20n nfin=1
Nkc5_p  m5_p enb_p kb5_p vss nmos_lvt l=20n nfin=1
Nkd5_p  kb5_p gate5_p vss vss nmos_lvt l=20n nfin=1
Ndn5_p  gate5_p m5_p vss vss nmos_lvt l=20n nfin=6   $ 6 fins: switch gate of 64 fins
Ndp5_p  gate5_p m5_p vdd vdd pmos_lvt l=20n nfin=6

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

* bank write pulse
* The bank bits are latched during a short pulse just after each rising
* output edge, so the whole bank switches at once while the starved node
* is low. A capacitor that connects then takes no charge, because an off
* capacitor sits at ground. A plain transparent latch was not used, since
* the code arrives at any phase and a bit passed late in the high phase
* would switch the bank while the node rises.
Ncin_n ckb_n ckn vss vss nmos_lvt l=20n nfin=2   $ 2 fins: light load on the output
Ncip_n ckb_n ckn vdd vdd pmos_lvt l=20n nfin=2
Nd1n_n dl1_n ckb_n vss vss nmos_lvt l=20n nfin=1   $ three stages set the pulse width
Nd1p_n dl1_n ckb_n vdd vdd pmos_lvt l=20n nfin=1
Nd2n_n dl2_n dl1_n vss vss nmos_lvt l=20n nfin=1
Nd2p_n dl2_n dl1_n vdd vdd pmos_lvt l=20n nfin=1
Nd3n_n dl3_n dl2_n vss vss nmos_lvt l=20n nfin=1
Nd3p_n dl3_n dl2_n vdd vdd pmos_lvt l=20n nfin=1
Nwn1_n en_n ckb_n vss vss nmos_lvt l=20n nfin=3   $ 3 fins: twelve latch gates
Nwn2_n en_n dl3_n vss vss nmos_lvt l=20n nfin=3
Nwp1_n wrm_n ckb_n vdd vdd pmos_lvt l=20n nfin=6
Nwp2_n en_n dl3_n wrm_n vdd pmos_lvt l=20n nfin=6
Nen_n  enb_n en_n vss vss nmos_lvt l=20n nfin=4   $ 4 fins: twelve latch gates
Nep_n  enb_n en_n vdd vdd pmos_lvt l=20n nfin=4

* bank bit latches, NOR of the complements, gate low loads the capacitor
* Transmission-gate latches leave no node between two off devices while
* the latch holds, which the cold ff operating point needs.
* bit 0
Npa0_n  nr0_n d0_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb0_n  on0_n side_p nr0_n vdd pmos_lvt l=20n nfin=4
Nna0_n  on0_n d0_bar vss vss nmos_lvt l=20n nfin=2
Nnb0_n  on0_n side_p vss vss nmos_lvt l=20n nfin=2
Nta0_n  on0_n en_n m0_n vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb0_n  on0_n enb_n m0_n vdd pmos_lvt l=20n nfin=2
Nka0_n  ka0_n gate0_n vdd vdd pmos_lvt l=20n nfin=1
Nkb0_n  m0_n en_n ka0_n vdd pmos_lvt l=20n nfin=1
Nkc0_n  m0_n enb_n kb0_n vss nmos_lvt l=20n nfin=1
Nkd0_n  kb0_n gate0_n vss vss nmos_lvt l=20n nfin=1
Ndn0_n  gate0_n m0_n vss vss nmos_lvt l=20n nfin=1   $ 1 fin: switch gate of 2 fins
Ndp0_n  gate0_n m0_n vdd vdd pmos_lvt l=20n nfin=1
* bit 1
Npa1_n  nr1_n d1_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb1_n  on1_n side_p nr1_n vdd pmos_lvt l=20n nfin=4
Nna1_n  on1_n d1_bar vss vss nmos_lvt l=20n nfin=2
Nnb1_n  on1_n side_p vss vss nmos_lvt l=20n nfin=2
Nta1_n  on1_n en_n m1_n vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb1_n  on1_n enb_n m1_n vdd pmos_lvt l=20n nfin=2
Nka1_n  ka1_n gate1_n vdd vdd pmos_lvt l=20n nfin=1
Nkb1_n  m1_n en_n ka1_n vdd pmos_lvt l=20n nfin=1
Nkc1_n  m1_n enb_n kb1_n vss nmos_lvt l=20n nfin=1
Nkd1_n  kb1_n gate1_n vss vss nmos_lvt l=20n nfin=1
Ndn1_n  gate1_n m1_n vss vss nmos_lvt l=20n nfin=1   $ 1 fin: switch gate of 4 fins
Ndp1_n  gate1_n m1_n vdd vdd pmos_lvt l=20n nfin=1
* bit 2
Npa2_n  nr2_n d2_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb2_n  on2_n side_p nr2_n vdd pmos_lvt l=20n nfin=4
Nna2_n  on2_n d2_bar vss vss nmos_lvt l=20n nfin=2
Nnb2_n  on2_n side_p vss vss nmos_lvt l=20n nfin=2
Nta2_n  on2_n en_n m2_n vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb2_n  on2_n enb_n m2_n vdd pmos_lvt l=20n nfin=2
Nka2_n  ka2_n gate2_n vdd vdd pmos_lvt l=20n nfin=1
Nkb2_n  m2_n en_n ka2_n vdd pmos_lvt l=20n nfin=1
Nkc2_n  m2_n enb_n kb2_n vss nmos_lvt l=20n nfin=1
Nkd2_n  kb2_n gate2_n vss vss nmos_lvt l=20n nfin=1
Ndn2_n  gate2_n m2_n vss vss nmos_lvt l=20n nfin=2   $ 2 fins: switch gate of 8 fins
Ndp2_n  gate2_n m2_n vdd vdd pmos_lvt l=20n nfin=2
* bit 3
Npa3_n  nr3_n d3_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb3_n  on3_n side_p nr3_n vdd pmos_lvt l=20n nfin=4
Nna3_n  on3_n d3_bar vss vss nmos_lvt l=20n nfin=2
Nnb3_n  on3_n side_p vss vss nmos_lvt l=20n nfin=2
Nta3_n  on3_n en_n m3_n vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb3_n  on3_n enb_n m3_n vdd pmos_lvt l=20n nfin=2
Nka3_n  ka3_n gate3_n vdd vdd pmos_lvt l=20n nfin=1
Nkb3_n  m3_n en_n ka3_n vdd pmos_lvt l=20n nfin=1
Nkc3_n  m3_n enb_n kb3_n vss nmos_lvt l=20n nfin=1
Nkd3_n  kb3_n gate3_n vss vss nmos_lvt l=20n nfin=1
Ndn3_n  gate3_n m3_n vss vss nmos_lvt l=20n nfin=2   $ 2 fins: switch gate of 16 fins
Ndp3_n  gate3_n m3_n vdd vdd pmos_lvt l=20n nfin=2
* bit 4
Npa4_n  nr4_n d4_bar vdd vdd pmos_lvt l=20n nfin=4   $ series pair matches the pull-down
Npb4_n  on4_n side_p nr4_n vdd pmos_lvt l=20n nfin=4
Nna4_n  on4_n d4_bar vss vss nmos_lvt l=20n nfin=2
Nnb4_n  on4_n side_p vss vss nmos_lvt l=20n nfin=2
Nta4_n  on4_n en_n m4_n vss nmos_lvt l=20n nfin=2   $ 2 fins: writes the driver within the pulse
Ntb4_n  on4_n enb_n m4_n vdd pmos_lvt l=20n nfin=2
Nka4_n  ka4_n gate4_n vdd vdd pmos_lvt l=20n nfin=1
Nkb4_n  m4_n en_n ka4_n vdd pmos_lvt l=20n nfin=1
Nkc4_n  m4_n enb_n kb4_n vss nmos_lvt l=20n nfin=1
Nkd4_n  kb4_n gate4_n vss vss nmos_lvt l=20n nfin=1
Ndn4_n  gate4_n m4_n vss vss nmos_lvt l=20n nfin=4   $ 4 fins: switch gate of 32 fins
Ndp4_n  gate4_n m4_n vdd vdd pmos_lvt l=20n nfin=4
* bit 5
Npa5_n  nr5_n d5_bar vdd vdd pmos_lvt l=20n nfin=6   $ series pair matches the pull-down
Npb5_n  on5_n side_p nr5_n vdd pmos_lvt l=20n nfin=6
Nna5_n  on5_n d5_bar vss vss nmos_lvt l=20n nfin=3
Nnb5_n  on5_n side_p vss vss nmos_lvt l=20n nfin=3
Nta5_n  on5_n en_n m5_n vss nmos_lvt l=20n nfin=3   $ 3 fins: writes the driver within the pulse
Ntb5_n  on5_n enb_n m5_n vdd pmos_lvt l=20n nfin=3
Nka5_n  ka5_n gate5_n vdd vdd pmos_lvt l=20n nfin=1
Nkb5_n  m5_n en_n ka5_n vdd pmos_lvt l=20n nfin=1
Nkc5_n  m5_n enb_n kb5_n vss nmos_lvt l=20n nfin=1
Nkd5_n  kb5_n gate5_n vss vss nmos_lvt l=20n nfin=1
Ndn5_n  gate5_n m5_n vss vss nmos_lvt l=20n nfin=6   $ 6 fins: switch gate of 64 fins
Ndp5_n  gate5_n m5_n vdd vdd pmos_lvt l=20n nfin=6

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
Cw34  d0_bar   vss {cw}
Cw35  d1_bar   vss {cw}
Cw36  d2_bar   vss {cw}
Cw37  d3_bar   vss {cw}
Cw38  d4_bar   vss {cw}
Cw39  d5_bar   vss {cw}
Cw40  side_p   vss {cw}
Cw41  r0_not   vss {cw}
Cw42  r1_not   vss {cw}
Cw43  en_b     vss {cw}
Cw44  nand_b   vss {cw}
Cw45  nand_d   vss {cw}
Cw46  nand_m   vss {cw}
Cw47  en_d     vss {cw}
Cw48  sq_p     vss {cw}
Cw49  slow_p   vss {cw}
Cw50  foot_p   vss {cw}
Cw51  legb_p   vss {cw}
Cw52  legc_p   vss {cw}
Cw53  legd_p   vss {cw}
Cw54  gate0_p  vss {cw}
Cw55  cap0_p   vss {cw}
Cw56  gate1_p  vss {cw}
Cw57  cap1_p   vss {cw}
Cw58  gate2_p  vss {cw}
Cw59  cap2_p   vss {cw}
Cw60  gate3_p  vss {cw}
Cw61  cap3_p   vss {cw}
Cw62  gate4_p  vss {cw}
Cw63  cap4_p   vss {cw}
Cw64  gate5_p  vss {cw}
Cw65  cap5_p   vss {cw}
Cw66  ckb_p    vss {cw}
Cw67  dl1_p    vss {cw}
Cw68  dl2_p    vss {cw}
Cw69  dl3_p    vss {cw}
Cw70  wrm_p    vss {cw}
Cw71  en_p     vss {cw}
Cw72  enb_p    vss {cw}
Cw73  on0_p    vss {cw}
Cw74  nr0_p    vss {cw}
Cw75  m0_p     vss {cw}
Cw76  ka0_p    vss {cw}
Cw77  kb0_p    vss {cw}
Cw78  on1_p    vss {cw}
Cw79  nr1_p    vss {cw}
Cw80  m1_p     vss {cw}
Cw81  ka1_p    vss {cw}
Cw82  kb1_p    vss {cw}
Cw83  on2_p    vss {cw}
Cw84  nr2_p    vss {cw}
Cw85  m2_p     vss {cw}
Cw86  ka2_p    vss {cw}
Cw87  kb2_p    vss {cw}
Cw88  on3_p    vss {cw}
Cw89  nr3_p    vss {cw}
Cw90  m3_p     vss {cw}
Cw91  ka3_p    vss {cw}
Cw92  kb3_p    vss {cw}
Cw93  on4_p    vss {cw}
Cw94  nr4_p    vss {cw}
Cw95  m4_p     vss {cw}
Cw96  ka4_p    vss {cw}
Cw97  kb4_p    vss {cw}
Cw98  on5_p    vss {cw}
Cw99  nr5_p    vss {cw}
Cw100 m5_p     vss {cw}
Cw101 ka5_p    vss {cw}
Cw102 kb5_p    vss {cw}
Cw103 sq_n     vss {cw}
Cw104 slow_n   vss {cw}
Cw105 foot_n   vss {cw}
Cw106 legb_n   vss {cw}
Cw107 legc_n   vss {cw}
Cw108 legd_n   vss {cw}
Cw109 gate0_n  vss {cw}
Cw110 cap0_n   vss {cw}
Cw111 gate1_n  vss {cw}
Cw112 cap1_n   vss {cw}
Cw113 gate2_n  vss {cw}
Cw114 cap2_n   vss {cw}
Cw115 gate3_n  vss {cw}
Cw116 cap3_n   vss {cw}
Cw117 gate4_n  vss {cw}
Cw118 cap4_n   vss {cw}
Cw119 gate5_n  vss {cw}
Cw120 cap5_n   vss {cw}
Cw121 ckb_n    vss {cw}
Cw122 dl1_n    vss {cw}
Cw123 dl2_n    vss {cw}
Cw124 dl3_n    vss {cw}
Cw125 wrm_n    vss {cw}
Cw126 en_n     vss {cw}
Cw127 enb_n    vss {cw}
Cw128 on0_n    vss {cw}
Cw129 nr0_n    vss {cw}
Cw130 m0_n     vss {cw}
Cw131 ka0_n    vss {cw}
Cw132 kb0_n    vss {cw}
Cw133 on1_n    vss {cw}
Cw134 nr1_n    vss {cw}
Cw135 m1_n     vss {cw}
Cw136 ka1_n    vss {cw}
Cw137 kb1_n    vss {cw}
Cw138 on2_n    vss {cw}
Cw139 nr2_n    vss {cw}
Cw140 m2_n     vss {cw}
Cw141 ka2_n    vss {cw}
Cw142 kb2_n    vss {cw}
Cw143 on3_n    vss {cw}
Cw144 nr3_n    vss {cw}
Cw145 m3_n     vss {cw}
Cw146 ka3_n    vss {cw}
Cw147 kb3_n    vss {cw}
Cw148 on4_n    vss {cw}
Cw149 nr4_n    vss {cw}
Cw150 m4_n     vss {cw}
Cw151 ka4_n    vss {cw}
Cw152 kb4_n    vss {cw}
Cw153 on5_n    vss {cw}
Cw154 nr5_n    vss {cw}
Cw155 m5_n     vss {cw}
Cw156 ka5_n    vss {cw}
Cw157 kb5_n    vss {cw}

.ends adjuster
