* =============================================================================
* mismatch_pair.sp: one leg instantiated twice, for per-instance draws
* =============================================================================
.subckt leg d g vss
Nleg d g vss vss nmos_lvt l=20n nfin=1
.ends leg
xa da g 0 leg
xb db g 0 leg
