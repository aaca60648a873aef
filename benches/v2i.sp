v2i bench: tuning current at the control limits and mid-range
* ------------------------------------------------------------------------------
* v2i.sp  Tuning current at Vlo, Vmid and Vhi
* ------------------------------------------------------------------------------

vcc   vcc  0  {vcc}
vdd   vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Control and reference levels
* ------------------------------------------------------------------------------
vmid  vmid 0  {0.50*vdd}
vlo   clo  0  {0.15*vdd}
vmd   cmd  0  {0.50*vdd}
vhi   chi  0  {0.85*vdd}

* ------------------------------------------------------------------------------
* One v2i per control level
* ------------------------------------------------------------------------------
* The bias cell sinks 50 uA from each iref pin, modelled by a source behind 10 kohm.
ib1   rb1  0  50u
rb1   ir1  rb1 10k
ib2   rb2  0  50u
rb2   ir2  rb2 10k
ib3   rb3  0  50u
rb3   ir3  rb3 10k

X1    vcc 0 clo vmid ir1 o1 v2i
X2    vcc 0 cmd vmid ir2 o2 v2i
X3    vcc 0 chi vmid ir3 o3 v2i

* ------------------------------------------------------------------------------
* Loads: the vco's summing diode, here a diode-connected HBT
* ------------------------------------------------------------------------------
vm1   o1  d1  0
vm2   o2  d2  0
vm3   o3  d3  0
XQ1   d1  d1  0  0  npn13G2 Nx=1
XQ2   d2  d2  0  0  npn13G2 Nx=1
XQ3   d3  d3  0  0  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.tran 0.1n 5n 0 0.1n
.meas tran itune_lo_ua  avg par('i(vm1)*1e6') from=4n to=5n
.meas tran itune_mid_ua avg par('i(vm2)*1e6') from=4n to=5n
.meas tran itune_hi_ua  avg par('i(vm3)*1e6') from=4n to=5n
.meas tran slope_ratio  param='(itune_hi_ua-itune_mid_ua)/(itune_mid_ua-itune_lo_ua)'
.meas tran span_v       avg par('v(chi)-v(clo)') from=4n to=5n
.meas tran slope_ua_per_v param='(itune_hi_ua-itune_lo_ua)/span_v'
.meas tran flatness_pct param='100*abs(slope_ratio-1)'
.meas tran itune_pin_v  avg v(d2) from=4n to=5n
.meas tran iref_pin_v   avg v(ir2) from=4n to=5n
.meas tran power_mw     avg par('-i(vcc)*{vcc}*1e3/3') from=4n to=5n
.end
