* =============================================================================
* balun.sp: common-gate and common-source active balun
* =============================================================================

.subckt balun in outp outn vbn vdd vss cw=0.15f

* common gate, in phase
Ncg  outp vbn in   vss nmos_lvt l=20n nfin=18   $ 18 fins: in sits above vss while it sinks this current
Rp   vdd  outp     {5.5k*rspread}               $ 0.55 V of swing at 6 x Iref

* common source, anti-phase
Ncs  outn in  tail vss nmos_lvt l=20n nfin=16   $ 16 fins: keeps the tail source out of triode
Ncss tail vbn vss  vss nmos_lvt l=20n nfin=12   $ 12 fins at vbn: 6 x Iref
Rn   vdd  outn     {5.5k*rspread}               $ same load as the CG side

* wire load
Cw1 in   vss {cw}
Cw2 outp vss {cw}
Cw3 outn vss {cw}
Cw4 vbn  vss {cw}
Cw5 tail vss {cw}

.ends balun
