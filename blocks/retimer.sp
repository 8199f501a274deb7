* =============================================================================
* retimer.sp: gate enable synchroniser and per-phase retimer
* =============================================================================

.subckt retimer en0 en1 en2 en3 ph_i ph_q ph_ib ph_qb ret0 ret1 ret2 ret3 vdd vss cw=0.15f

* -----------------------------------------------------------------------------
* Phase taps and clock drivers
* -----------------------------------------------------------------------------
* Every phase sees the same tap whatever the clock load behind it, so the
* quadrature balance is not disturbed.
Ntpi     ckn_i  ph_i   vdd    vdd  pmos_lvt l=20n  nfin=2  $ same small tap on all four
Ntni     ckn_i  ph_i   vss    vss  nmos_lvt l=20n  nfin=2  $ same small tap on all four
Ntpq     ckn_q  ph_q   vdd    vdd  pmos_lvt l=20n  nfin=2  $ same small tap on all four
Ntnq     ckn_q  ph_q   vss    vss  nmos_lvt l=20n  nfin=2  $ same small tap on all four
Ntpib    ckn_ib ph_ib  vdd    vdd  pmos_lvt l=20n  nfin=2  $ same small tap on all four
Ntnib    ckn_ib ph_ib  vss    vss  nmos_lvt l=20n  nfin=2  $ same small tap on all four
Ntpqb    ckn_qb ph_qb  vdd    vdd  pmos_lvt l=20n  nfin=2  $ same small tap on all four
Ntnqb    ckn_qb ph_qb  vss    vss  nmos_lvt l=20n  nfin=2  $ same small tap on all four
Ncpi     ck_i   ckn_i  vdd    vdd  pmos_lvt l=20n  nfin=3  $ nine flip-flops on I
Ncni     ck_i   ckn_i  vss    vss  nmos_lvt l=20n  nfin=3  $ nine flip-flops on I
Ncpq     ck_q   ckn_q  vdd    vdd  pmos_lvt l=20n  nfin=1  $ one flip-flop
Ncnq     ck_q   ckn_q  vss    vss  nmos_lvt l=20n  nfin=1  $ one flip-flop
Ncpib    ck_ib  ckn_ib vdd    vdd  pmos_lvt l=20n  nfin=1  $ one flip-flop
Ncnib    ck_ib  ckn_ib vss    vss  nmos_lvt l=20n  nfin=1  $ one flip-flop
Ncpqb    ck_qb  ckn_qb vdd    vdd  pmos_lvt l=20n  nfin=1  $ one flip-flop
Ncnqb    ck_qb  ckn_qb vss    vss  nmos_lvt l=20n  nfin=1  $ one flip-flop

* -----------------------------------------------------------------------------
* Enable input buffers
* -----------------------------------------------------------------------------
Nbp0a    enn0   en0    vdd    vdd  pmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbn0a    enn0   en0    vss    vss  nmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbp0b    d0     enn0   vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the first master
Nbn0b    d0     enn0   vss    vss  nmos_lvt l=20n  nfin=2  $ writes the first master
Nbp1a    enn1   en1    vdd    vdd  pmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbn1a    enn1   en1    vss    vss  nmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbp1b    d1     enn1   vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the first master
Nbn1b    d1     enn1   vss    vss  nmos_lvt l=20n  nfin=2  $ writes the first master
Nbp2a    enn2   en2    vdd    vdd  pmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbn2a    enn2   en2    vss    vss  nmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbp2b    d2     enn2   vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the first master
Nbn2b    d2     enn2   vss    vss  nmos_lvt l=20n  nfin=2  $ writes the first master
Nbp3a    enn3   en3    vdd    vdd  pmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbn3a    enn3   en3    vss    vss  nmos_lvt l=20n  nfin=1  $ kit-sized buffer
Nbp3b    d3     enn3   vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the first master
Nbn3b    d3     enn3   vss    vss  nmos_lvt l=20n  nfin=2  $ writes the first master

* -----------------------------------------------------------------------------
* Enable flip-flops
* -----------------------------------------------------------------------------
* Static master-slave flip-flops with weak keepers, so a state survives a
* stopped input clock. Each enable is synchronised by two flip-flops on I,
* then retimed on the falling edge of its own gate clock, so it reaches the
* gate latch just after the latch opens and a half period before it closes.
* The Qb stage samples a quarter period after the synchroniser, the tightest
* path. There is no reset because three I cycles flush the chain, while park
* still holds the outputs.

* enable 0 synchroniser
Nma0n    d0     ckn_i  ma0    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma0p    d0     ck_i   ma0    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma0ip   mba0   ma0    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma0in   mba0   ma0    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma0kp   ma0    mba0   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nma0kn   ma0    mba0   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa0n    mba0   ck_i   sa0    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa0p    mba0   ckn_i  sa0    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa0ip   qa0    sa0    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa0in   qa0    sa0    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa0kp   sa0    qa0    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa0kn   sa0    qa0    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb0n    qa0    ckn_i  mb0    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb0p    qa0    ck_i   mb0    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb0ip   mbb0   mb0    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb0in   mbb0   mb0    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb0kp   mb0    mbb0   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb0kn   mb0    mbb0   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb0n    mbb0   ck_i   sb0    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb0p    mbb0   ckn_i  sb0    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb0ip   qb0    sb0    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb0in   qb0    sb0    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb0kp   sb0    qb0    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb0kn   sb0    qb0    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
* enable 0 retimed for the I gate, rising ph_ib
Nmc0n    qb0    ckn_ib mc0    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc0p    qb0    ck_ib  mc0    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc0ip   mbc0   mc0    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc0in   mbc0   mc0    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc0kp   mc0    mbc0   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmc0kn   mc0    mbc0   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc0n    mbc0   ck_ib  sc0    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc0p    mbc0   ckn_ib sc0    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc0ip   ret0   sc0    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc0in   ret0   sc0    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc0kp   sc0    ret0   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc0kn   sc0    ret0   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current

* enable 1 synchroniser
Nma1n    d1     ckn_i  ma1    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma1p    d1     ck_i   ma1    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma1ip   mba1   ma1    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma1in   mba1   ma1    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma1kp   ma1    mba1   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nma1kn   ma1    mba1   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa1n    mba1   ck_i   sa1    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa1p    mba1   ckn_i  sa1    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa1ip   qa1    sa1    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa1in   qa1    sa1    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa1kp   sa1    qa1    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa1kn   sa1    qa1    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb1n    qa1    ckn_i  mb1    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb1p    qa1    ck_i   mb1    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb1ip   mbb1   mb1    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb1in   mbb1   mb1    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb1kp   mb1    mbb1   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb1kn   mb1    mbb1   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb1n    mbb1   ck_i   sb1    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb1p    mbb1   ckn_i  sb1    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb1ip   qb1    sb1    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb1in   qb1    sb1    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb1kp   sb1    qb1    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb1kn   sb1    qb1    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
* enable 1 retimed for the Q gate, rising ph_qb
Nmc1n    qb1    ckn_qb mc1    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc1p    qb1    ck_qb  mc1    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc1ip   mbc1   mc1    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc1in   mbc1   mc1    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc1kp   mc1    mbc1   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmc1kn   mc1    mbc1   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc1n    mbc1   ck_qb  sc1    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc1p    mbc1   ckn_qb sc1    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc1ip   ret1   sc1    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc1in   ret1   sc1    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc1kp   sc1    ret1   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc1kn   sc1    ret1   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current

* enable 2 synchroniser
Nma2n    d2     ckn_i  ma2    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma2p    d2     ck_i   ma2    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma2ip   mba2   ma2    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma2in   mba2   ma2    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma2kp   ma2    mba2   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nma2kn   ma2    mba2   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa2n    mba2   ck_i   sa2    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa2p    mba2   ckn_i  sa2    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa2ip   qa2    sa2    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa2in   qa2    sa2    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa2kp   sa2    qa2    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa2kn   sa2    qa2    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb2n    qa2    ckn_i  mb2    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb2p    qa2    ck_i   mb2    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb2ip   mbb2   mb2    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb2in   mbb2   mb2    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb2kp   mb2    mbb2   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb2kn   mb2    mbb2   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb2n    mbb2   ck_i   sb2    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb2p    mbb2   ckn_i  sb2    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb2ip   qb2    sb2    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb2in   qb2    sb2    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb2kp   sb2    qb2    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb2kn   sb2    qb2    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
* enable 2 retimed for the Ib gate, rising ph_i
Nmc2n    qb2    ckn_i  mc2    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc2p    qb2    ck_i   mc2    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc2ip   mbc2   mc2    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc2in   mbc2   mc2    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc2kp   mc2    mbc2   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmc2kn   mc2    mbc2   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc2n    mbc2   ck_i   sc2    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc2p    mbc2   ckn_i  sc2    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc2ip   ret2   sc2    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc2in   ret2   sc2    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc2kp   sc2    ret2   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc2kn   sc2    ret2   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current

* enable 3 synchroniser
Nma3n    d3     ckn_i  ma3    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma3p    d3     ck_i   ma3    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nma3ip   mba3   ma3    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma3in   mba3   ma3    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nma3kp   ma3    mba3   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nma3kn   ma3    mba3   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa3n    mba3   ck_i   sa3    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa3p    mba3   ckn_i  sa3    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsa3ip   qa3    sa3    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa3in   qa3    sa3    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsa3kp   sa3    qa3    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsa3kn   sa3    qa3    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb3n    qa3    ckn_i  mb3    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb3p    qa3    ck_i   mb3    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmb3ip   mbb3   mb3    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb3in   mbb3   mb3    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmb3kp   mb3    mbb3   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmb3kn   mb3    mbb3   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb3n    mbb3   ck_i   sb3    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb3p    mbb3   ckn_i  sb3    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsb3ip   qb3    sb3    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb3in   qb3    sb3    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsb3kp   sb3    qb3    vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsb3kn   sb3    qb3    vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
* enable 3 retimed for the Qb gate, rising ph_q
Nmc3n    qb3    ckn_q  mc3    vss  nmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc3p    qb3    ck_q   mc3    vdd  pmos_lvt l=20n  nfin=2  $ master switch, overrides the keeper
Nmc3ip   mbc3   mc3    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc3in   mbc3   mc3    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the slave through its switch
Nmc3kp   mc3    mbc3   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nmc3kn   mc3    mbc3   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc3n    mbc3   ck_q   sc3    vss  nmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc3p    mbc3   ckn_q  sc3    vdd  pmos_lvt l=20n  nfin=2  $ slave switch, overrides the keeper
Nsc3ip   ret3   sc3    vdd    vdd  pmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc3in   ret3   sc3    vss    vss  nmos_lvt l=20n  nfin=2  $ writes the next stage or the gate
Nsc3kp   sc3    ret3   vdd    vdd  pmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current
Nsc3kn   sc3    ret3   vss    vss  nmos_rvt l=100n nfin=1  $ rvt at 100 nm, a third of the write current

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
cph_i   ph_i   vss {cw}
cckn_i  ckn_i  vss {cw}
cck_i   ck_i   vss {cw}
cph_q   ph_q   vss {cw}
cckn_q  ckn_q  vss {cw}
cck_q   ck_q   vss {cw}
cph_ib  ph_ib  vss {cw}
cckn_ib ckn_ib vss {cw}
cck_ib  ck_ib  vss {cw}
cph_qb  ph_qb  vss {cw}
cckn_qb ckn_qb vss {cw}
cck_qb  ck_qb  vss {cw}
cen0    en0    vss {cw}
cenn0   enn0   vss {cw}
cd0     d0     vss {cw}
cen1    en1    vss {cw}
cenn1   enn1   vss {cw}
cd1     d1     vss {cw}
cen2    en2    vss {cw}
cenn2   enn2   vss {cw}
cd2     d2     vss {cw}
cen3    en3    vss {cw}
cenn3   enn3   vss {cw}
cd3     d3     vss {cw}
cma0    ma0    vss {cw}
cmba0   mba0   vss {cw}
csa0    sa0    vss {cw}
cqa0    qa0    vss {cw}
cmb0    mb0    vss {cw}
cmbb0   mbb0   vss {cw}
csb0    sb0    vss {cw}
cqb0    qb0    vss {cw}
cmc0    mc0    vss {cw}
cmbc0   mbc0   vss {cw}
csc0    sc0    vss {cw}
cret0   ret0   vss {cw}
cma1    ma1    vss {cw}
cmba1   mba1   vss {cw}
csa1    sa1    vss {cw}
cqa1    qa1    vss {cw}
cmb1    mb1    vss {cw}
cmbb1   mbb1   vss {cw}
csb1    sb1    vss {cw}
cqb1    qb1    vss {cw}
cmc1    mc1    vss {cw}
cmbc1   mbc1   vss {cw}
csc1    sc1    vss {cw}
cret1   ret1   vss {cw}
cma2    ma2    vss {cw}
cmba2   mba2   vss {cw}
csa2    sa2    vss {cw}
cqa2    qa2    vss {cw}
cmb2    mb2    vss {cw}
cmbb2   mbb2   vss {cw}
csb2    sb2    vss {cw}
cqb2    qb2    vss {cw}
cmc2    mc2    vss {cw}
cmbc2   mbc2   vss {cw}
csc2    sc2    vss {cw}
cret2   ret2   vss {cw}
cma3    ma3    vss {cw}
cmba3   mba3   vss {cw}
csa3    sa3    vss {cw}
cqa3    qa3    vss {cw}
cmb3    mb3    vss {cw}
cmbb3   mbb3   vss {cw}
csb3    sb3    vss {cw}
cqb3    qb3    vss {cw}
cmc3    mc3    vss {cw}
cmbc3   mbc3   vss {cw}
csc3    sc3    vss {cw}
cret3   ret3   vss {cw}

.ends retimer
