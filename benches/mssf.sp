mssf bench: Kpd at three lock points, ripple and step per update
* ------------------------------------------------------------------------------
* mssf.sp  Detector gain over the lock range and control ripple
* ------------------------------------------------------------------------------
* Six detector and filter copies run at once, two phases 0.05 pi apart around
* each lock point, with one clock generator for each pair. Master and slave
* start near their settled values, and vctrl is read at 150 ns. Trim code 4.

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
ven    en     0 {vdd}
vhold  hold   0 0

vref   refs   0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)

rref_a  refs ref_a 100
xclk_a  vdd 0 ref_a en phi1_a phi1b_a phi2_a phi2b_a nonoverlap
rref_b  refs ref_b 100
xclk_b  vdd 0 ref_b en phi1_b phi1b_b phi2_b phi2b_b nonoverlap
rref_c  refs ref_c 100
xclk_c  vdd 0 ref_c en phi1_c phi1b_c phi2_c phi2b_c nonoverlap

* phase 0.125 pi
vfb_lo1  fbs_lo1 0 pulse(0 {vdd} 1.625n 40p 40p 4.96n 10n)
rfb_lo1  fbs_lo1 fb_lo1 100
xpd_lo1  vdd 0 ref_a fb_lo1 xo_lo1 xor_pd
xflt_lo1 vdd 0 xo_lo1 phi1_a phi1b_a phi2_a phi2b_a 0 0 vdd vm_lo1 vc_lo1 mssf
xgate_lo1 vc_lo1 0 cap_cmim w=4.4u l=4.4u
.ic v(vm_lo1)={0.1145*vdd} v(vc_lo1)={0.1145*vdd}

* phase 0.175 pi
vfb_lo2  fbs_lo2 0 pulse(0 {vdd} 1.875n 40p 40p 4.96n 10n)
rfb_lo2  fbs_lo2 fb_lo2 100
xpd_lo2  vdd 0 ref_a fb_lo2 xo_lo2 xor_pd
xflt_lo2 vdd 0 xo_lo2 phi1_a phi1b_a phi2_a phi2b_a 0 0 vdd vm_lo2 vc_lo2 mssf
xgate_lo2 vc_lo2 0 cap_cmim w=4.4u l=4.4u
.ic v(vm_lo2)={0.167*vdd} v(vc_lo2)={0.167*vdd}

* phase 0.475 pi
vfb_mid1  fbs_mid1 0 pulse(0 {vdd} 3.375n 40p 40p 4.96n 10n)
rfb_mid1  fbs_mid1 fb_mid1 100
xpd_mid1  vdd 0 ref_b fb_mid1 xo_mid1 xor_pd
xflt_mid1 vdd 0 xo_mid1 phi1_b phi1b_b phi2_b phi2b_b 0 0 vdd vm_mid1 vc_mid1 mssf
xgate_mid1 vc_mid1 0 cap_cmim w=4.4u l=4.4u
.ic v(vm_mid1)={0.503*vdd} v(vc_mid1)={0.503*vdd}

* phase 0.525 pi
vfb_mid2  fbs_mid2 0 pulse(0 {vdd} 3.625n 40p 40p 4.96n 10n)
rfb_mid2  fbs_mid2 fb_mid2 100
xpd_mid2  vdd 0 ref_b fb_mid2 xo_mid2 xor_pd
xflt_mid2 vdd 0 xo_mid2 phi1_b phi1b_b phi2_b phi2b_b 0 0 vdd vm_mid2 vc_mid2 mssf
xgate_mid2 vc_mid2 0 cap_cmim w=4.4u l=4.4u
.ic v(vm_mid2)={0.559*vdd} v(vc_mid2)={0.559*vdd}

* phase 0.825 pi
vfb_hi1  fbs_hi1 0 pulse(0 {vdd} 5.125n 40p 40p 4.96n 10n)
rfb_hi1  fbs_hi1 fb_hi1 100
xpd_hi1  vdd 0 ref_c fb_hi1 xo_hi1 xor_pd
xflt_hi1 vdd 0 xo_hi1 phi1_c phi1b_c phi2_c phi2b_c 0 0 vdd vm_hi1 vc_hi1 mssf
xgate_hi1 vc_hi1 0 cap_cmim w=4.4u l=4.4u
.ic v(vm_hi1)={0.878*vdd} v(vc_hi1)={0.878*vdd}

* phase 0.875 pi
vfb_hi2  fbs_hi2 0 pulse(0 {vdd} 5.375n 40p 40p 4.96n 10n)
rfb_hi2  fbs_hi2 fb_hi2 100
xpd_hi2  vdd 0 ref_c fb_hi2 xo_hi2 xor_pd
xflt_hi2 vdd 0 xo_hi2 phi1_c phi1b_c phi2_c phi2b_c 0 0 vdd vm_hi2 vc_hi2 mssf
xgate_hi2 vc_hi2 0 cap_cmim w=4.4u l=4.4u
.ic v(vm_hi2)={0.933*vdd} v(vc_hi2)={0.933*vdd}

* idle forcing switches on the middle pair, which also gives the ripple
xfrc1  vdd 0 hold hold vmid1 vm_mid1 vc_mid1 ctrl_ref
xfrc2  vdd 0 hold hold vmid2 vm_mid2 vc_mid2 ctrl_ref

.tran 1p 151n 0 10p

* ------------------------------------------------------------------------------
* Settled control voltage
* ------------------------------------------------------------------------------

.meas tran v_lo1 find v(vc_lo1) at=150n
.meas tran w_lo1 find v(vc_lo1) at=130n
.meas tran v_lo2 find v(vc_lo2) at=150n
.meas tran w_lo2 find v(vc_lo2) at=130n
.meas tran v_mid1 find v(vc_mid1) at=150n
.meas tran w_mid1 find v(vc_mid1) at=130n
.meas tran v_mid2 find v(vc_mid2) at=150n
.meas tran w_mid2 find v(vc_mid2) at=130n
.meas tran v_hi1 find v(vc_hi1) at=150n
.meas tran w_hi1 find v(vc_hi1) at=130n
.meas tran v_hi2 find v(vc_hi2) at=150n
.meas tran w_hi2 find v(vc_hi2) at=130n

.meas tran kpd_lo  param='(v_lo2-v_lo1)/0.15708'
.meas tran kpd_mid param='(v_mid2-v_mid1)/0.15708'
.meas tran kpd_hi  param='(v_hi2-v_hi1)/0.15708'
.meas tran kpd_spread_pct param='100*(max(kpd_lo,max(kpd_mid,kpd_hi))-min(kpd_lo,min(kpd_mid,kpd_hi)))/kpd_mid'
.meas tran kpd_vdd_pi param='kpd_mid*3.14159/vdd'
.meas tran vctrl_lo_v  param='(v_lo1+v_lo2)/2'
.meas tran vctrl_mid_v param='(v_mid1+v_mid2)/2'
.meas tran vctrl_hi_v  param='(v_hi1+v_hi2)/2'
.meas tran residue_mv param='1e3*max(abs(v_lo1-w_lo1),max(abs(v_mid2-w_mid2),abs(v_hi2-w_hi2)))'

* ------------------------------------------------------------------------------
* Ripple and step per update at the middle lock point
* ------------------------------------------------------------------------------

.meas tran vc_max max v(vc_mid2) from=140n to=150n
.meas tran vc_min min v(vc_mid2) from=140n to=150n
.meas tran ripple_mv param='1e3*(vc_max-vc_min)'
.meas tran vc_before find v(vc_mid2) at=141n
.meas tran vc_after  find v(vc_mid2) at=149n
.meas tran step_uv param='1e6*(vc_after-vc_before)'
.meas tran vc_cos integ par('v(vc_mid2)*cos(6.2831853e8*time)') from=140n to=150n
.meas tran vc_sin integ par('v(vc_mid2)*sin(6.2831853e8*time)') from=140n to=150n
.meas tran ripple_fref_mv param='1e3*2e8*sqrt(vc_cos*vc_cos+vc_sin*vc_sin)'

.end
