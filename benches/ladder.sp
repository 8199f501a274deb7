ladder: tap voltages and current
* =============================================================================
* ladder.sp: ladder taps and supply current
* =============================================================================

vsup vdd 0 {vdd}
xdut vmid vhi vlo vdd 0 ladder

.control
op
let vmid_mv = 1e3*v(vmid)
let vhi_mv  = 1e3*v(vhi)
let vlo_mv  = 1e3*v(vlo)
let window_pct = 100*(v(vhi) - v(vlo))/(2*v(vdd))
let current_ua = -1e6*i(vsup)
print vmid_mv vhi_mv vlo_mv window_pct current_ua
.endc

.end
