asap7 inverter
* =============================================================================
* inverter.sp: ASAP7 LVT inverter into 2 fF
* =============================================================================
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 20p 12p 12p 88p 200p)
Np out a vdd vdd pmos_lvt l=20n nfin=2
Nn out a 0 0 nmos_lvt l=20n nfin=2
cload out 0 2f
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p 300p
wrdata inverter.txt v(a) v(out)
meas tran tphl trig v(a) val=0.35 rise=1 targ v(out) val=0.35 fall=1
meas tran tplh trig v(a) val=0.35 fall=1 targ v(out) val=0.35 rise=1
.endc
.end
