* =============================================================================
* bias.sp: constant-gm current reference with start-up
* =============================================================================

.subckt bias vbn vbp vdd vss cw=0.15f

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
* The core runs at half the output current with 40 nm devices. At 20 nm the
* drain conductance moved the current by 25% per 100 mV of supply.

* pmos mirror
Nmp1 pg  pg  vdd vdd pmos_lvt l=40n nfin=8     $ 8 fins: low Vsg leaves n2 0.25 V of drain at ss
Nmp2 ng  pg  vdd vdd pmos_lvt l=40n nfin=8     $ matches mp1

* nmos pair, 1:4
Nmn1 ng  ng  vss vss nmos_lvt l=40n nfin=4     $ 4 fins: moderate inversion at 10 uA
Nmn2 pg  ng  ns  vss nmos_lvt l=40n nfin=16    $ 4x mn1 sets the gm ratio
Rgm  ns  vss {6.2k*rspread}                    $ 10 uA core, 20 uA out at tt

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

* vbn leg
Nmp3 vbn pg  vdd vdd pmos_lvt l=40n nfin=16    $ 2x mp1 gives Iref
Nmn3 vbn vbn vss vss nmos_lvt l=20n nfin=2     $ consumer reference device

* vbp leg
Nmp4 vbp vbp vdd vdd pmos_lvt l=20n nfin=2     $ consumer reference device
Nmn4 vbp ng  vss vss nmos_lvt l=40n nfin=8     $ 2x mn1 gives Iref

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* A skewed inverter on ng holds st high while the core is off, and the
* injector then pulls pg down. In operation st sits near vss.
Nsp  st  ng  vdd vdd pmos_rvt l=40n nfin=1     $ weak, loses to sn once ng is up
Nsn  st  ng  vss vss nmos_lvt l=20n nfin=2     $ strong pull-down at ng of 0.3 V
Ninj pg  st  vss vss nmos_lvt l=20n nfin=1     $ one fin: leaks 0.2 nA once st is low

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------
Cvbn vbn vss {200f*cspread}
Cvbp vbp vdd {200f*cspread}

* wire load
Cw1  vbn vss {cw}
Cw2  vbp vss {cw}
Cw3  pg  vss {cw}
Cw4  ng  vss {cw}
Cw5  ns  vss {cw}
Cw6  st  vss {cw}

.ends bias
