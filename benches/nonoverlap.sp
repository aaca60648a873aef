nonoverlap bench: gaps, widths and power with the mssf switches as load
* ------------------------------------------------------------------------------
* nonoverlap.sp  Phase gaps, pulse widths and power at 100 MHz
* ------------------------------------------------------------------------------
* Each gap is taken from the later line of one pair to the earlier line of
* the next, at half of vdd.

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vclock vdd_no 0 {vdd}
vhold  hold   0 0

vref   refs   0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rref   refs   ref 100
ven    ens    0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
ren    ens    loop_en 100
vfb    fbs    0 pulse(0 {vdd} 3.5n 40p 40p 4.96n 10n)
rfb    fbs    fb 100

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xclk   vdd_no 0 ref loop_en phi1 phi1b phi2 phi2b rst rstb nonoverlap
xpd    vdd 0 ref fb xo                                     xor_pd
xfilt  vdd 0 xo phi1 phi1b phi2 phi2b rst rstb vmid 0 0 vdd vmaster vctrl mssf
xcr    vdd 0 hold hold vmid vmaster vctrl                  ctrl_ref
xgate  vctrl 0 cap_cmim w=5.4u l=5.4u                      $ 44 fF, the V2I input

.tran 2p 60n 0 10p

* ------------------------------------------------------------------------------
* Edges in the fourth period
* ------------------------------------------------------------------------------

.meas tran t_ref   when v(ref)={0.5*vdd}   rise=1 td=30n
.meas tran t_xo    when v(xo)={0.5*vdd}    rise=1 td=30n
.meas tran t_p1f   when v(phi1)={0.5*vdd}  fall=1 td=30n
.meas tran t_p1br  when v(phi1b)={0.5*vdd} rise=1 td=30n
.meas tran t_p2r   when v(phi2)={0.5*vdd}  rise=1 td=30n
.meas tran t_p2bf  when v(phi2b)={0.5*vdd} fall=1 td=30n
.meas tran t_p2f   when v(phi2)={0.5*vdd}  fall=1 td=30n
.meas tran t_p2br  when v(phi2b)={0.5*vdd} rise=1 td=30n
.meas tran t_rr    when v(rst)={0.5*vdd}   rise=1 td=30n
.meas tran t_rbf   when v(rstb)={0.5*vdd}  fall=1 td=30n
.meas tran t_rf    when v(rst)={0.5*vdd}   fall=1 td=30n
.meas tran t_rbr   when v(rstb)={0.5*vdd}  rise=1 td=30n
.meas tran t_p1r   when v(phi1)={0.5*vdd}  rise=1 td=30n
.meas tran t_p1bf  when v(phi1b)={0.5*vdd} fall=1 td=30n

.meas tran gap1_ps       param='1e12*(min(t_p2r,t_p2bf)-max(t_p1f,t_p1br))'
.meas tran gap2_ps       param='1e12*(min(t_rr,t_rbf)-max(t_p2f,t_p2br))'
.meas tran gap3_ps       param='1e12*(min(t_p1r,t_p1bf)-max(t_rf,t_rbr))'
.meas tran phi2_width_ps param='1e12*(t_p2f-t_p2r)'
.meas tran rst_width_ps  param='1e12*(t_rf-t_rr)'
.meas tran open_ps       param='1e12*(max(t_p1f,t_p1br)-t_ref)'
.meas tran close_ps      param='1e12*(min(t_p1r,t_p1bf)-t_ref)'
.meas tran xor_edge_ps   param='1e12*(t_xo-t_ref)'
.meas tran lead_ps       param='1e12*(t_xo-max(t_p1f,t_p1br))'
.meas tran trail_ps      param='1e12*(min(t_p1r,t_p1bf)-t_xo)'

* ------------------------------------------------------------------------------
* Power and disabled state
* ------------------------------------------------------------------------------

.meas tran i_avg avg i(vclock) from=20n to=40n
.meas tran power_uw param='-1e6*i_avg*vdd'
.meas tran phi1_off_max_v  max v(phi1)  from=45n to=60n
.meas tran phi2_off_max_v  max v(phi2)  from=45n to=60n
.meas tran rst_off_max_v   max v(rst)   from=45n to=60n
.meas tran phi1b_off_min_v min v(phi1b) from=45n to=60n
.meas tran phi2b_off_min_v min v(phi2b) from=45n to=60n
.meas tran rstb_off_min_v  min v(rstb)  from=45n to=60n

.end
