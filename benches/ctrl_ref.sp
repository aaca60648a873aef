ctrl_ref bench: control limits, forcing and settling into the largest slave
* ------------------------------------------------------------------------------
* ctrl_ref.sp  Limit levels, settling from Vmid to Vhi and power
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vref   vdd_cr 0 {vdd}

* hold code 10 (Vmid) until 40 ns, then 11 (Vhi), 01 (Vlo) from 80 ns, 00 from 120 ns
vh1    h1s 0 pwl(0 {vdd} 80n {vdd} 80.04n 0)
vh0    h0s 0 pwl(0 0 40n 0 40.04n {vdd} 120n {vdd} 120.04n 0)
rh1    h1s hold1 100
rh0    h0s hold0 100

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
* The mssf holds (loop_en low) at code 7, its largest slave, with the V2I
* gate beside it.

xdut   vdd_cr 0 hold0 hold1 vmid vmaster vctrl ctrl_ref
xfilt  vdd 0 xo 0 vdd 0 vdd 0 vdd vmid vdd vdd vdd vmaster vctrl mssf
vxo    xo 0 0
xgate  vctrl 0 cap_cmim w=5.4u l=5.4u                      $ 44 fF, the V2I input

.tran 10p 160n 0 20p

* ------------------------------------------------------------------------------
* Levels and settling
* ------------------------------------------------------------------------------

.meas tran vmid_v  find v(vctrl) at=39n
.meas tran vhi_v   find v(vctrl) at=79n
.meas tran vlo_v   find v(vctrl) at=119n
.meas tran vmid_port_v find v(vmid) at=150n
.meas tran vmaster_hi_v find v(vmaster) at=79n
.meas tran vmid_ratio  param='vmid_v/vdd'
.meas tran vhi_ratio   param='vhi_v/vdd'
.meas tran vlo_ratio   param='vlo_v/vdd'
.meas tran t_settle when v(vctrl)={0.605*vdd-0.004} rise=1 td=40n
.meas tran settle_ns param='1e9*(t_settle-40.02n)'
.meas tran v_early find v(vctrl) at=121n
.meas tran v_late  find v(vctrl) at=159n
.meas tran drift_mv param='1e3*abs(v_late-v_early)'

* ------------------------------------------------------------------------------
* Power
* ------------------------------------------------------------------------------

.meas tran i_avg avg i(vref) from=125n to=160n
.meas tran power_uw param='-1e6*i_avg*vdd'

.end
