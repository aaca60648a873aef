nonoverlap bench: gaps, phi2 width and power with the mssf switches as load
* ------------------------------------------------------------------------------
* nonoverlap.sp  Phase gaps, pulse width and power at 100 MHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vclock vdd_no 0 {vdd}

vref   refs   0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rref   refs   ref 100
ven    ens    0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
ren    ens    loop_en 100

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xclk  vdd_no 0 ref loop_en phi1 phi1b phi2 phi2b nonoverlap
xfilt vdd 0 xo phi1 phi1b phi2 phi2b vdd 0 0 vmaster vctrl mssf
vxo   xo 0 0.6
cgate vctrl 0 30f

.tran 1p 60n 0 2p

* ------------------------------------------------------------------------------
* Edges in the fourth period
* ------------------------------------------------------------------------------

.meas tran t_ref   when v(ref)={0.5*vdd}   rise=1 td=30n
.meas tran t_p1f   when v(phi1)={0.5*vdd}  fall=1 td=30n
.meas tran t_p1br  when v(phi1b)={0.5*vdd} rise=1 td=30n
.meas tran t_p2r   when v(phi2)={0.5*vdd}  rise=1 td=30n
.meas tran t_p2bf  when v(phi2b)={0.5*vdd} fall=1 td=30n
.meas tran t_p2f   when v(phi2)={0.5*vdd}  fall=1 td=30n
.meas tran t_p2br  when v(phi2b)={0.5*vdd} rise=1 td=30n
.meas tran t_p1r   when v(phi1)={0.5*vdd}  rise=1 td=30n
.meas tran t_p1bf  when v(phi1b)={0.5*vdd} fall=1 td=30n

.meas tran gap1_ps       param='1e12*(min(t_p2r,t_p2bf)-max(t_p1f,t_p1br))'
.meas tran gap2_ps       param='1e12*(min(t_p1r,t_p1bf)-max(t_p2f,t_p2br))'
.meas tran phi2_width_ps param='1e12*(t_p2f-t_p2r)'
.meas tran open_ps       param='1e12*(max(t_p1f,t_p1br)-t_ref)'
.meas tran close_ps      param='1e12*(min(t_p1r,t_p1bf)-t_ref)'

* ------------------------------------------------------------------------------
* Power and disabled state
* ------------------------------------------------------------------------------

.meas tran i_avg avg i(vclock) from=20n to=40n
.meas tran power_uw param='-1e6*i_avg*vdd'
.meas tran phi1_off_max_v max v(phi1)  from=45n to=60n
.meas tran phi2_off_max_v max v(phi2)  from=45n to=60n
.meas tran phi1b_off_min_v min v(phi1b) from=45n to=60n
.meas tran phi2b_off_min_v min v(phi2b) from=45n to=60n

.end
