* ------------------------------------------------------------------------------
* v2i.sp  Behavioural stand-in for the tuning transconductor
* ------------------------------------------------------------------------------
.subckt v2i vcc vss vctrl vmid iref itune
Rref   vcc iref 18k
Btune  vcc itune I = 50u + (v(vctrl)-v(vmid))/{v2i_rdeg}
.ends v2i
