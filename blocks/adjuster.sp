* =============================================================================
* adjuster.sp: rising-edge duty-cycle adjuster, sign-magnitude code
* =============================================================================

* -----------------------------------------------------------------------------
* One side, ckp or ckn
* -----------------------------------------------------------------------------
* The bank loads slow only while select is high. d0 to d5 and r1 are the
* buffered code and range bits.
.subckt adjuster_side in ck select d0 d1 d2 d3 d4 d5 r1 en_b en_d vbn vbp
+ vdd vss cw=0.15f

* input squaring, from the opposite balun output
* The balun swings only down to about 0.2 V, which left the starved switch
* half on against the pull-up. A squaring inverter fed from the opposite
* output gives the first inverter rail-to-rail edges and keeps the clock in
* phase with its own input.
Nqn    sq    in     vss    vss nmos_lvt l=20n  nfin=4    $ trip point near 0.45 V, mid-swing of the balun
Nqp    sq    in     vdd    vdd pmos_lvt l=20n  nfin=8

* first inverter, strong pull-up and starved pull-down
Npu    slow  sq     vdd    vdd pmos_lvt l=20n  nfin=12   $ 12 fins: full bank moves the falling edge 3 ps at tt
Nsw    slow  sq     foot   vss nmos_lvt l=20n  nfin=16   $ 16 fins: small drop at the x8 current

* starve legs, x1 x2 x4 x8
Nla    foot  vbn    vss    vss nmos_lvt l=20n  nfin=3    $ 1.5 x Iref, always on
Nlb    foot  vbn    legb   vss nmos_lvt l=20n  nfin=3    $ 1.5 x Iref
Neb    legb  en_b   vss    vss nmos_lvt l=20n  nfin=6    $ twice the leg keeps the drop small
Nlc    foot  vbn    legc   vss nmos_lvt l=20n  nfin=6    $ 3 x Iref
Nec    legc  r1     vss    vss nmos_lvt l=20n  nfin=12
Nld    foot  vbn    legd   vss nmos_lvt l=20n  nfin=12   $ 6 x Iref
Ned    legd  en_d   vss    vss nmos_lvt l=20n  nfin=24

* restoring inverter
Nrn    ck    slow   vss    vss nmos_lvt l=20n  nfin=6    $ 6 fins: drives the divider clock pair
Nrp    ck    slow   vdd    vdd pmos_lvt l=20n  nfin=6

* capacitor bank
* PMOS switches hold each capacitor above |Vtp|, so a capacitor loads the
* falling node only above the restoring trip point and barely loads its
* rise. Each capacitor is drawn 0.15 fF short of its binary weight, so that
* with the estimated wire load on its node (Cwcap) the bank is binary at tt.
* A longer wire adds to every bit alike and the LSB grows fastest. An NMOS
* on the switch gate grounds each capacitor while its switch is off,
* because the operating point diverged on a floating node behind an off
* PMOS. Both devices scale with the bit.
Nb0    slow  gate0  cap0   vdd pmos_lvt l=20n  nfin=1
Nk0    cap0  gate0  vss    vss nmos_lvt l=20n  nfin=1
Cb0    cap0  vss    {0.05f*cspread}
Nb1    slow  gate1  cap1   vdd pmos_lvt l=20n  nfin=2
Nk1    cap1  gate1  vss    vss nmos_lvt l=20n  nfin=2
Cb1    cap1  vss    {0.25f*cspread}
Nb2    slow  gate2  cap2   vdd pmos_lvt l=20n  nfin=4
Nk2    cap2  gate2  vss    vss nmos_lvt l=20n  nfin=4
Cb2    cap2  vss    {0.65f*cspread}
Nb3    slow  gate3  cap3   vdd pmos_lvt l=20n  nfin=8
Nk3    cap3  gate3  vss    vss nmos_lvt l=20n  nfin=8
Cb3    cap3  vss    {1.45f*cspread}
Nb4    slow  gate4  cap4   vdd pmos_lvt l=20n  nfin=16
Nk4    cap4  gate4  vss    vss nmos_lvt l=20n  nfin=16
Cb4    cap4  vss    {3.05f*cspread}
Nb5    slow  gate5  cap5   vdd pmos_lvt l=20n  nfin=32
Nk5    cap5  gate5  vss    vss nmos_lvt l=20n  nfin=32
Cb5    cap5  vss    {6.25f*cspread}

* bank drivers, make before break
* A NAND pulls each switch gate down through strong devices and lets it
* rise through a 1.5 uA limiter, so a switch turns on at once and turns off
* over a ramp estimated at 0.2 ns (d0) to 1 ns (d5) from the gate load and
* the limiter current. Dummy gates to even out the ramps were left out
* because a device with drain tied to source made the operating point
* singular at ff.
Nlim0  up0   vbp    vdd    vdd pmos_rvt l=100n nfin=1
Npa0   gate0 d0     up0    vdd pmos_lvt l=20n  nfin=1
Npb0   gate0 select up0    vdd pmos_lvt l=20n  nfin=1
Nna0   gate0 d0     dn0    vss nmos_lvt l=20n  nfin=2
Nnb0   dn0   select vss    vss nmos_lvt l=20n  nfin=2
Nlim1  up1   vbp    vdd    vdd pmos_rvt l=100n nfin=1
Npa1   gate1 d1     up1    vdd pmos_lvt l=20n  nfin=1
Npb1   gate1 select up1    vdd pmos_lvt l=20n  nfin=1
Nna1   gate1 d1     dn1    vss nmos_lvt l=20n  nfin=2
Nnb1   dn1   select vss    vss nmos_lvt l=20n  nfin=2
Nlim2  up2   vbp    vdd    vdd pmos_rvt l=100n nfin=1
Npa2   gate2 d2     up2    vdd pmos_lvt l=20n  nfin=1
Npb2   gate2 select up2    vdd pmos_lvt l=20n  nfin=1
Nna2   gate2 d2     dn2    vss nmos_lvt l=20n  nfin=2
Nnb2   dn2   select vss    vss nmos_lvt l=20n  nfin=2
Nlim3  up3   vbp    vdd    vdd pmos_rvt l=100n nfin=1
Npa3   gate3 d3     up3    vdd pmos_lvt l=20n  nfin=1
Npb3   gate3 select up3    vdd pmos_lvt l=20n  nfin=1
Nna3   gate3 d3     dn3    vss nmos_lvt l=20n  nfin=2
Nnb3   dn3   select vss    vss nmos_lvt l=20n  nfin=2
Nlim4  up4   vbp    vdd    vdd pmos_rvt l=100n nfin=1
Npa4   gate4 d4     up4    vdd pmos_lvt l=20n  nfin=1
Npb4   gate4 select up4    vdd pmos_lvt l=20n  nfin=1
Nna4   gate4 d4     dn4    vss nmos_lvt l=20n  nfin=2
Nnb4   dn4   select vss    vss nmos_lvt l=20n  nfin=2
Nlim5  up5   vbp    vdd    vdd pmos_rvt l=100n nfin=1
Npa5   gate5 d5     up5    vdd pmos_lvt l=20n  nfin=1
Npb5   gate5 select up5    vdd pmos_lvt l=20n  nfin=1
Nna5   gate5 d5     dn5    vss nmos_lvt l=20n  nfin=2
Nnb5   dn5   select vss    vss nmos_lvt l=20n  nfin=2

* wire load, order kept for the solver
Cwsq     sq     vss {cw}
Cwslow   slow   vss {cw}
Cwfoot   foot   vss {cw}
Cwlegb   legb   vss {cw}
Cwlegc   legc   vss {cw}
Cwlegd   legd   vss {cw}
Cwgate0  gate0  vss {cw}
Cwcap0   cap0   vss {cw}
Cwgate1  gate1  vss {cw}
Cwcap1   cap1   vss {cw}
Cwgate2  gate2  vss {cw}
Cwcap2   cap2   vss {cw}
Cwgate3  gate3  vss {cw}
Cwcap3   cap3   vss {cw}
Cwgate4  gate4  vss {cw}
Cwcap4   cap4   vss {cw}
Cwgate5  gate5  vss {cw}
Cwcap5   cap5   vss {cw}
Cwup0    up0    vss {cw}
Cwdn0    dn0    vss {cw}
Cwup1    up1    vss {cw}
Cwdn1    dn1    vss {cw}
Cwup2    up2    vss {cw}
Cwdn2    dn2    vss {cw}
Cwup3    up3    vss {cw}
Cwdn3    dn3    vss {cw}
Cwup4    up4    vss {cw}
Cwdn4    dn4    vss {cw}
Cwup5    up5    vss {cw}
Cwdn5    dn5    vss {cw}

.ends adjuster_side

* -----------------------------------------------------------------------------
* Adjuster
* -----------------------------------------------------------------------------
.subckt adjuster inp inn d0 d1 d2 d3 d4 d5 d6 r0 r1 ckp ckn vbn vbp vdd vss
+ cw=0.15f

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------

* kit-sized inverter pairs
Nnd0a  d0_inv d0     vss vss nmos_lvt l=20n nfin=2
Npd0a  d0_inv d0     vdd vdd pmos_lvt l=20n nfin=2
Nnd0b  d0_buf d0_inv vss vss nmos_lvt l=20n nfin=2
Npd0b  d0_buf d0_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd1a  d1_inv d1     vss vss nmos_lvt l=20n nfin=2
Npd1a  d1_inv d1     vdd vdd pmos_lvt l=20n nfin=2
Nnd1b  d1_buf d1_inv vss vss nmos_lvt l=20n nfin=2
Npd1b  d1_buf d1_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd2a  d2_inv d2     vss vss nmos_lvt l=20n nfin=2
Npd2a  d2_inv d2     vdd vdd pmos_lvt l=20n nfin=2
Nnd2b  d2_buf d2_inv vss vss nmos_lvt l=20n nfin=2
Npd2b  d2_buf d2_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd3a  d3_inv d3     vss vss nmos_lvt l=20n nfin=2
Npd3a  d3_inv d3     vdd vdd pmos_lvt l=20n nfin=2
Nnd3b  d3_buf d3_inv vss vss nmos_lvt l=20n nfin=2
Npd3b  d3_buf d3_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd4a  d4_inv d4     vss vss nmos_lvt l=20n nfin=2
Npd4a  d4_inv d4     vdd vdd pmos_lvt l=20n nfin=2
Nnd4b  d4_buf d4_inv vss vss nmos_lvt l=20n nfin=2
Npd4b  d4_buf d4_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd5a  d5_inv d5     vss vss nmos_lvt l=20n nfin=2
Npd5a  d5_inv d5     vdd vdd pmos_lvt l=20n nfin=2
Nnd5b  d5_buf d5_inv vss vss nmos_lvt l=20n nfin=2
Npd5b  d5_buf d5_inv vdd vdd pmos_lvt l=20n nfin=2
Nnd6a  d6_inv d6     vss vss nmos_lvt l=20n nfin=2
Npd6a  d6_inv d6     vdd vdd pmos_lvt l=20n nfin=2
Nnd6b  d6_buf d6_inv vss vss nmos_lvt l=20n nfin=2
Npd6b  d6_buf d6_inv vdd vdd pmos_lvt l=20n nfin=2
Nnr0a  r0_inv r0     vss vss nmos_lvt l=20n nfin=2
Npr0a  r0_inv r0     vdd vdd pmos_lvt l=20n nfin=2
Nnr0b  r0_buf r0_inv vss vss nmos_lvt l=20n nfin=2
Npr0b  r0_buf r0_inv vdd vdd pmos_lvt l=20n nfin=2
Nnr1a  r1_inv r1     vss vss nmos_lvt l=20n nfin=2
Npr1a  r1_inv r1     vdd vdd pmos_lvt l=20n nfin=2
Nnr1b  r1_buf r1_inv vss vss nmos_lvt l=20n nfin=2
Npr1b  r1_buf r1_inv vdd vdd pmos_lvt l=20n nfin=2

* side select, d6 low loads the ckp bank
Nnside side_p d6_buf vss vss nmos_lvt l=20n nfin=2
Npside side_p d6_buf vdd vdd pmos_lvt l=20n nfin=2

* range decode, leg b on r0|r1, leg c on r1, leg d on r0&r1
Nnr0n  r0_not r0_buf vss    vss nmos_lvt l=20n nfin=2
Npr0n  r0_not r0_buf vdd    vdd pmos_lvt l=20n nfin=2
Nnr1n  r1_not r1_buf vss    vss nmos_lvt l=20n nfin=2
Npr1n  r1_not r1_buf vdd    vdd pmos_lvt l=20n nfin=2
Nnbe1  en_b   r0_not nand_b vss nmos_lvt l=20n nfin=2
Nnbe2  nand_b r1_not vss    vss nmos_lvt l=20n nfin=2
Npbe1  en_b   r0_not vdd    vdd pmos_lvt l=20n nfin=2
Npbe2  en_b   r1_not vdd    vdd pmos_lvt l=20n nfin=2
Nnde1  nand_d r0_buf nand_m vss nmos_lvt l=20n nfin=2
Nnde2  nand_m r1_buf vss    vss nmos_lvt l=20n nfin=2
Npde1  nand_d r0_buf vdd    vdd pmos_lvt l=20n nfin=2
Npde2  nand_d r1_buf vdd    vdd pmos_lvt l=20n nfin=2
Nnde3  en_d   nand_d vss    vss nmos_lvt l=20n nfin=2
Npde3  en_d   nand_d vdd    vdd pmos_lvt l=20n nfin=2

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
* The sides carry their own. Keep these lines ahead of the sides, and the
* sides' own in their order. Capacitor order sets the solver's row order,
* and the adjuster bench's operating point at range 1 converges only by
* source stepping at tt, and not at all with the sides' lines first.

* ports
Cwinp    inp    vss {cw}
Cwinn    inn    vss {cw}
Cwd0     d0     vss {cw}
Cwd1     d1     vss {cw}
Cwd2     d2     vss {cw}
Cwd3     d3     vss {cw}
Cwd4     d4     vss {cw}
Cwd5     d5     vss {cw}
Cwd6     d6     vss {cw}
Cwr0     r0     vss {cw}
Cwr1     r1     vss {cw}
Cwckp    ckp    vss {cw}
Cwckn    ckn    vss {cw}
Cwvbn    vbn    vss {cw}
Cwvbp    vbp    vss {cw}

* control
Cwd0inv  d0_inv vss {cw}
Cwd0buf  d0_buf vss {cw}
Cwd1inv  d1_inv vss {cw}
Cwd1buf  d1_buf vss {cw}
Cwd2inv  d2_inv vss {cw}
Cwd2buf  d2_buf vss {cw}
Cwd3inv  d3_inv vss {cw}
Cwd3buf  d3_buf vss {cw}
Cwd4inv  d4_inv vss {cw}
Cwd4buf  d4_buf vss {cw}
Cwd5inv  d5_inv vss {cw}
Cwd5buf  d5_buf vss {cw}
Cwd6inv  d6_inv vss {cw}
Cwd6buf  d6_buf vss {cw}
Cwr0inv  r0_inv vss {cw}
Cwr0buf  r0_buf vss {cw}
Cwr1inv  r1_inv vss {cw}
Cwr1buf  r1_buf vss {cw}
Cwsidep  side_p vss {cw}
Cwr0not  r0_not vss {cw}
Cwr1not  r1_not vss {cw}
Cwenb    en_b   vss {cw}
Cwnandb  nand_b vss {cw}
Cwnandd  nand_d vss {cw}
Cwnandm  nand_m vss {cw}
Cwend    en_d   vss {cw}

* -----------------------------------------------------------------------------
* Sides
* -----------------------------------------------------------------------------
* Each side squares the opposite balun output. d6 low loads the ckp bank.
xside_p inn ckp side_p d0_buf d1_buf d2_buf d3_buf d4_buf d5_buf r1_buf en_b en_d
+ vbn vbp vdd vss adjuster_side cw={cw}
xside_n inp ckn d6_buf d0_buf d1_buf d2_buf d3_buf d4_buf d5_buf r1_buf en_b en_d
+ vbn vbp vdd vss adjuster_side cw={cw}

.ends adjuster
