bias reference: current, start-up and ripple
* =============================================================================
* bias.sp: bias reference current, start-up and ripple
* =============================================================================

.options method=trap

* =============================================================================
* Reference under load
* =============================================================================
vsup  vdd   0     {vdd}
vamp  vdd   vdda  0
xdut  vbn   vbp   vdda 0 bias

* mirror copies into a fixed drain
vdn   dn    0     {vdd/2}
vdp   dp    0     {vdd/2}
Ncn   dn    vbn   0   0   nmos_lvt l=20n nfin=2
Ncp   dp    vbp   vdd vdd pmos_lvt l=20n nfin=2

* kicked consumers
* Four 8-fin devices on each rail stand for the divider loads and the
* balun and adjuster sources. Their drains swing rail to rail at 6.4 GHz
* from 3 ns, which is harsher than any consumer sees.
vkick kick  0     pulse(0 {vdd} 3n 15p 15p 63p 156.25p 40)
Rkick kick  kd    50
Nkn1  kd    vbn   0   0   nmos_lvt l=20n nfin=8
Nkn2  kd    vbn   0   0   nmos_lvt l=20n nfin=8
Nkn3  kd    vbn   0   0   nmos_lvt l=20n nfin=8
Nkn4  kd    vbn   0   0   nmos_lvt l=20n nfin=8
Nkp1  kd    vbp   vdd vdd pmos_lvt l=20n nfin=8
Nkp2  kd    vbp   vdd vdd pmos_lvt l=20n nfin=8
Nkp3  kd    vbp   vdd vdd pmos_lvt l=20n nfin=8
Nkp4  kd    vbp   vdd vdd pmos_lvt l=20n nfin=8

* =============================================================================
* Start-up cases
* =============================================================================

* 1 ns supply ramp
vfast vddf  0     pwl(0 0 1n {vdd})
xfast vbnf  vbpf  vddf 0 bias
vdnf  dnf   0     {vdd/2}
Ncnf  dnf   vbnf  0   0   nmos_lvt l=20n nfin=2

* 100 ns supply ramp
vslow vdds  0     pwl(0 0 100n {vdd})
xslow vbns  vbps  vdds 0 bias
vdns  dns   0     {vdd/2}
Ncns  dns   vbns  0   0   nmos_lvt l=20n nfin=2

* zero-current state held by the initial condition
xzero vbnz  vbpz  vdd  0 bias
vdnz  dnz   0     {vdd/2}
Ncnz  dnz   vbnz  0   0   nmos_lvt l=20n nfin=2
.ic v(vbnz)=0 v(xzero.ng)=0 v(vbpz)={vdd} v(xzero.pg)={vdd}

.control
set num_threads=1
tran 1p 110n 0 1p
let tend = time[length(time) - 1]
if tend < 109.99e-9
  let aborted = run_ended_early
end

* current and bias voltages before the kick
meas tran iref       avg i(vdn)  from=2n   to=3n
meas tran iref_p     avg i(vdp)  from=2n   to=3n
meas tran isupply    avg i(vamp) from=2n   to=3n
meas tran vbn_dc     avg v(vbn)  from=2n   to=3n
meas tran vbp_dc     avg v(vbp)  from=2n   to=3n

* ripple under the kick
meas tran pp_vbn     pp  v(vbn)  from=4n   to=9n
meas tran pp_vbp     pp  v(vbp)  from=4n   to=9n

* start-up, time to 90% of the final copy current
meas tran if_end     avg i(vdnf) from=105n to=110n
meas tran is_end     avg i(vdns) from=105n to=110n
meas tran iz_end     avg i(vdnz) from=105n to=110n
let if_target = 0.9*if_end
let is_target = 0.9*is_end
let iz_target = 0.9*iz_end
meas tran t_fast     when i(vdnf)=$&if_target cross=1
meas tran t_slow     when i(vdns)=$&is_target cross=1
meas tran t_zero     when i(vdnz)=$&iz_target cross=1

let iref_ua         = -iref*1e6
let iref_p_ua       = iref_p*1e6
let current_ua      = isupply*1e6
let vbn_mv          = vbn_dc*1e3
let vbp_mv          = vbp_dc*1e3
let ripple_vbn_mv   = pp_vbn*1e3
let ripple_vbp_mv   = pp_vbp*1e3
let ripple_mv       = ripple_vbn_mv
if ripple_vbp_mv > ripple_vbn_mv
  let ripple_mv     = ripple_vbp_mv
end
let startup_ns      = t_fast*1e9
let startup_slow_ns = t_slow*1e9
let startup_zero_ns = t_zero*1e9
let iref_fast_ua    = -if_end*1e6
let iref_slow_ua    = -is_end*1e6
let iref_zero_ua    = -iz_end*1e6
print iref_ua iref_p_ua current_ua vbn_mv vbp_mv
print ripple_vbn_mv ripple_vbp_mv ripple_mv
print startup_ns startup_slow_ns startup_zero_ns
print iref_fast_ua iref_slow_ua iref_zero_ua
.endc
.end
