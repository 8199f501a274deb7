* =============================================================================
* update_load.sp: dummy of the update divider's clock input
* =============================================================================

.subckt update_load in vdd vss cw=0.15f

* -----------------------------------------------------------------------------
* Gate load
* -----------------------------------------------------------------------------
* The four 2-fin gates on the divider's clock are merged into one device of
* each type, with drain, source and body on their own rail, so the dummy
* draws only gate leakage. The divider's inner nodes move under its gates,
* so its charge per edge alternates between cycles. The dummy matches the
* mean, not each edge.
Npgate vdd  in   vdd  vdd  pmos_lvt l=20n nfin=4   $ 4 fins: the two 2-fin PMOS clock gates
Nngate vss  in   vss  vss  nmos_lvt l=20n nfin=4   $ 4 fins: the two 2-fin NMOS clock gates

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cwin   in   vss  {cw}

.ends update_load
