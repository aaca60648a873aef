* ------------------------------------------------------------------------------
* v2i.sp  Behavioural stand-in for the tuning transconductor
* ------------------------------------------------------------------------------
* itune follows vctrl against vmid through v2i_rdeg, and ilatch carries the
* fixed latch current. Diode-like loads keep the reference pins off the rails.
.subckt v2i vcc vdd vss vctrl vmid iptat ictat itune ilatch
Rptat  vcc   iptat 40k
Rctat  vcc   ictat 40k
Btune  vcc   itune  I = 50u + (v(vctrl) - v(vmid))/{v2i_rdeg}
Ilatch vcc   ilatch 50u
.ends v2i
