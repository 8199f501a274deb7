* =============================================================================
* converter.sp: CML-to-CMOS converter with falling-edge duty trim
* =============================================================================

.subckt converter inp inn t0 t1 t2 t3 out vdd vss cw=0.15f

* -----------------------------------------------------------------------------
* Trim input buffers
* -----------------------------------------------------------------------------
Nt0pa t0n t0 vdd vdd pmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt0na t0n t0 vss vss nmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt0pb t0q t0n vdd vdd pmos_lvt l=20n nfin=1    $ holds the bank node still
Nt0nb t0q t0n vss vss nmos_lvt l=20n nfin=1    $ holds the bank node still
Nt0pc t0b t0q vdd vdd pmos_lvt l=20n nfin=1    $ holds the bank node still
Nt0nc t0b t0q vss vss nmos_lvt l=20n nfin=1    $ holds the bank node still
Nt1pa t1n t1 vdd vdd pmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt1na t1n t1 vss vss nmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt1pb t1q t1n vdd vdd pmos_lvt l=20n nfin=1    $ holds the bank node still
Nt1nb t1q t1n vss vss nmos_lvt l=20n nfin=1    $ holds the bank node still
Nt1pc t1b t1q vdd vdd pmos_lvt l=20n nfin=1    $ holds the bank node still
Nt1nc t1b t1q vss vss nmos_lvt l=20n nfin=1    $ holds the bank node still
Nt2pa t2n t2 vdd vdd pmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt2na t2n t2 vss vss nmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt2pb t2q t2n vdd vdd pmos_lvt l=20n nfin=2    $ holds the bank node still
Nt2nb t2q t2n vss vss nmos_lvt l=20n nfin=2    $ holds the bank node still
Nt2pc t2b t2q vdd vdd pmos_lvt l=20n nfin=2    $ holds the bank node still
Nt2nc t2b t2q vss vss nmos_lvt l=20n nfin=2    $ holds the bank node still
Nt3pa t3n t3 vdd vdd pmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt3na t3n t3 vss vss nmos_lvt l=20n nfin=1     $ kit-sized buffer
Nt3pb t3q t3n vdd vdd pmos_lvt l=20n nfin=4    $ holds the bank node still
Nt3nb t3q t3n vss vss nmos_lvt l=20n nfin=4    $ holds the bank node still
Nt3pc t3b t3q vdd vdd pmos_lvt l=20n nfin=4    $ holds the bank node still
Nt3nc t3b t3q vss vss nmos_lvt l=20n nfin=4    $ holds the bank node still

* -----------------------------------------------------------------------------
* Differential input, one mirror amplifier per polarity
* -----------------------------------------------------------------------------
* amplifier A, node amp rises when inp > inn
Napd amd amd vdd vdd pmos_lvt l=20n nfin=2     $ mirror diode
Napo amp amd vdd vdd pmos_lvt l=20n nfin=2     $ mirror output
Naip amd inp atl vss nmos_lvt l=20n nfin=2     $ light load on the divider
Nain amp inn atl vss nmos_lvt l=20n nfin=2     $ light load on the divider
Natl atl vdd vss vss nmos_lvt l=20n nfin=3     $ always-on tail, no bias needed
* amplifier B, node bmp rises when inn > inp
Nbpd bmd bmd vdd vdd pmos_lvt l=20n nfin=2     $ as amplifier A
Nbpo bmp bmd vdd vdd pmos_lvt l=20n nfin=2     $ as amplifier A
Nbip bmd inn btl vss nmos_lvt l=20n nfin=2     $ as amplifier A
Nbin bmp inp btl vss nmos_lvt l=20n nfin=2     $ as amplifier A
Nbtl btl vdd vss vss nmos_lvt l=20n nfin=3     $ as amplifier A

* -----------------------------------------------------------------------------
* Restoring inverters, cross-coupled for a common crossing
* -----------------------------------------------------------------------------
Nrap ra amp vdd vdd pmos_lvt l=20n nfin=2      $ restores the amplifier swing
Nran ra amp vss vss nmos_lvt l=20n nfin=2      $ restores the amplifier swing
Nrbp rb bmp vdd vdd pmos_lvt l=20n nfin=2      $ as ra
Nrbn rb bmp vss vss nmos_lvt l=20n nfin=2      $ as ra
Nxap rb ra vdd vdd pmos_lvt l=20n nfin=1       $ weak, aligns the two crossings
Nxan rb ra vss vss nmos_lvt l=20n nfin=1       $ weak, aligns the two crossings
Nxbp ra rb vdd vdd pmos_lvt l=20n nfin=1       $ weak, aligns the two crossings
Nxbn ra rb vss vss nmos_lvt l=20n nfin=1       $ weak, aligns the two crossings

* -----------------------------------------------------------------------------
* Delay lines
* -----------------------------------------------------------------------------
* Line B carries the trim bank. Line A is its replica with the bank fixed at
* mid-scale, so the two lines track over corners and code 8 gives the raw
* duty cycle. Each bit is a pair of MOS capacitors whose channels are driven
* by the bit itself, which avoids floating switch nodes that stall the
* operating point at ff. A set bit puts both capacitors in inversion over the
* swing and adds load, so a higher code lengthens the high time of out.
* line A
Nap1 ad rb vdd vdd pmos_lvt l=20n nfin=2       $ sets the delay per unit of bank
Nan1 ad rb vss vss nmos_lvt l=20n nfin=2       $ sets the delay per unit of bank
Naqp3 aq3 vss vdd vdd pmos_lvt l=20n nfin=4    $ replica of the bit 3 driver
Naqn3 aq3 vss vss vss nmos_lvt l=20n nfin=4    $ replica of the bit 3 driver
Nabp3 ab3 vdd vdd vdd pmos_lvt l=20n nfin=4    $ replica of the bit 3 driver
Nabn3 ab3 vdd vss vss nmos_lvt l=20n nfin=4    $ replica of the bit 3 driver
Nacn3 ab3 ad ab3 vss nmos_lvt l=20n nfin=24    $ replica of bit 3, set
Nacp3 aq3 ad aq3 vdd pmos_lvt l=20n nfin=24    $ replica of bit 3, set
Naqp2 aq2 vdd vdd vdd pmos_lvt l=20n nfin=2    $ replica of the bit 2 driver
Naqn2 aq2 vdd vss vss nmos_lvt l=20n nfin=2    $ replica of the bit 2 driver
Nabp2 ab2 vss vdd vdd pmos_lvt l=20n nfin=2    $ replica of the bit 2 driver
Nabn2 ab2 vss vss vss nmos_lvt l=20n nfin=2    $ replica of the bit 2 driver
Nacn2 ab2 ad ab2 vss nmos_lvt l=20n nfin=12    $ replica of bit 2, clear
Nacp2 aq2 ad aq2 vdd pmos_lvt l=20n nfin=12    $ replica of bit 2, clear
Naqp1 aq1 vdd vdd vdd pmos_lvt l=20n nfin=1    $ replica of the bit 1 driver
Naqn1 aq1 vdd vss vss nmos_lvt l=20n nfin=1    $ replica of the bit 1 driver
Nabp1 ab1 vss vdd vdd pmos_lvt l=20n nfin=1    $ replica of the bit 1 driver
Nabn1 ab1 vss vss vss nmos_lvt l=20n nfin=1    $ replica of the bit 1 driver
Nacn1 ab1 ad ab1 vss nmos_lvt l=20n nfin=6     $ replica of bit 1, clear
Nacp1 aq1 ad aq1 vdd pmos_lvt l=20n nfin=6     $ replica of bit 1, clear
Naqp0 aq0 vdd vdd vdd pmos_lvt l=20n nfin=1    $ replica of the bit 0 driver
Naqn0 aq0 vdd vss vss nmos_lvt l=20n nfin=1    $ replica of the bit 0 driver
Nabp0 ab0 vss vdd vdd pmos_lvt l=20n nfin=1    $ replica of the bit 0 driver
Nabn0 ab0 vss vss vss nmos_lvt l=20n nfin=1    $ replica of the bit 0 driver
Nacn0 ab0 ad ab0 vss nmos_lvt l=20n nfin=3     $ replica of bit 0, clear
Nacp0 aq0 ad aq0 vdd pmos_lvt l=20n nfin=3     $ replica of bit 0, clear
Nap2 la ad vdd vdd pmos_lvt l=20n nfin=2       $ squares the slow edge
Nan2 la ad vss vss nmos_lvt l=20n nfin=2       $ squares the slow edge
* line B
Nbp1 bd rb vdd vdd pmos_lvt l=20n nfin=2       $ as line A
Nbn1 bd rb vss vss nmos_lvt l=20n nfin=2       $ as line A
Nbcn3 t3b bd t3b vss nmos_lvt l=20n nfin=24    $ bit 3, 8 units below the rail
Nbcp3 t3q bd t3q vdd pmos_lvt l=20n nfin=24    $ bit 3, 8 units above the rail
Nbcn2 t2b bd t2b vss nmos_lvt l=20n nfin=12    $ bit 2, 4 units below the rail
Nbcp2 t2q bd t2q vdd pmos_lvt l=20n nfin=12    $ bit 2, 4 units above the rail
Nbcn1 t1b bd t1b vss nmos_lvt l=20n nfin=6     $ bit 1, 2 units below the rail
Nbcp1 t1q bd t1q vdd pmos_lvt l=20n nfin=6     $ bit 1, 2 units above the rail
Nbcn0 t0b bd t0b vss nmos_lvt l=20n nfin=3     $ bit 0, 1 unit below the rail
Nbcp0 t0q bd t0q vdd pmos_lvt l=20n nfin=3     $ bit 0, 1 unit above the rail
Nbp2 lb bd vdd vdd pmos_lvt l=20n nfin=2       $ as line A
Nbn2 lb bd vss vss nmos_lvt l=20n nfin=2       $ as line A
* matching load on ra
Ndp1 ra_dummy ra vdd vdd pmos_lvt l=20n nfin=4 $ matches the two lines on rb
Ndn1 ra_dummy ra vss vss nmos_lvt l=20n nfin=4 $ matches the two lines on rb

* -----------------------------------------------------------------------------
* Edge selector
* -----------------------------------------------------------------------------
* While rb is high the output follows line A, so it rises with the replica.
* While rb is low it follows line B, so it falls with the trimmed line. Both
* lines sit at the same level whenever rb switches, so the hand-over cannot
* glitch.
Nmap m rb la vss nmos_lvt l=20n nfin=2         $ passes line A while rb high
Nmaq m ra la vdd pmos_lvt l=20n nfin=2         $ passes line A while rb high
Nmbp m ra lb vss nmos_lvt l=20n nfin=2         $ passes line B while rb low
Nmbq m rb lb vdd pmos_lvt l=20n nfin=2         $ passes line B while rb low

* -----------------------------------------------------------------------------
* Output buffer
* -----------------------------------------------------------------------------
Nyp y m vdd vdd pmos_lvt l=20n nfin=3          $ light load on the selector
Nyn y m vss vss nmos_lvt l=20n nfin=2          $ light load on the selector
Nop out y vdd vdd pmos_lvt l=20n nfin=6        $ gate, XOR and divider loads
Non out y vss vss nmos_lvt l=20n nfin=4        $ gate, XOR and divider loads

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
cinp      inp      vss {cw}
cinn      inn      vss {cw}
ct0       t0       vss {cw}
ct1       t1       vss {cw}
ct2       t2       vss {cw}
ct3       t3       vss {cw}
cout      out      vss {cw}
ct0n      t0n      vss {cw}
ct1n      t1n      vss {cw}
ct2n      t2n      vss {cw}
ct3n      t3n      vss {cw}
ct0q      t0q      vss {cw}
ct1q      t1q      vss {cw}
ct2q      t2q      vss {cw}
ct3q      t3q      vss {cw}
ct0b      t0b      vss {cw}
ct1b      t1b      vss {cw}
ct2b      t2b      vss {cw}
ct3b      t3b      vss {cw}
caq0      aq0      vss {cw}
caq1      aq1      vss {cw}
caq2      aq2      vss {cw}
caq3      aq3      vss {cw}
cab0      ab0      vss {cw}
cab1      ab1      vss {cw}
cab2      ab2      vss {cw}
cab3      ab3      vss {cw}
camd      amd      vss {cw}
camp      amp      vss {cw}
catl      atl      vss {cw}
cbmd      bmd      vss {cw}
cbmp      bmp      vss {cw}
cbtl      btl      vss {cw}
cra       ra       vss {cw}
crb       rb       vss {cw}
cad       ad       vss {cw}
cla       la       vss {cw}
cbd       bd       vss {cw}
clb       lb       vss {cw}
cra_dummy ra_dummy vss {cw}
cm        m        vss {cw}
cy        y        vss {cw}

.ends converter
