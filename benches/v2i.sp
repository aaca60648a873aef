v2i bench: tune and latch currents at the control limits and mid-range
* ------------------------------------------------------------------------------
* v2i.sp  Tune-to-latch ratio at Vlo, Vmid and Vhi
* ------------------------------------------------------------------------------

vcc   vcc  0  {vcc}
vccv  vccv 0  {vcc}
vdd   vdd  0  {vdd}
vddm  vddm 0  {vdd}

* ------------------------------------------------------------------------------
* Control and reference levels (the ctrl_ref taps)
* ------------------------------------------------------------------------------
vmid  vmid 0  {0.50*vdd}
vlo   clo  0  {0.395*vdd}
vmd   cmd  0  {0.50*vdd}
vhi   chi  0  {0.605*vdd}

* ------------------------------------------------------------------------------
* One bias cell and one v2i per control level
* ------------------------------------------------------------------------------
* The V2I copies run from their own vcc source and the middle one from its own
* vdd source, so their power can be read apart from the bias cells.
XB1   vcc 0 ct1 pt1 nc1 nc2 nc3 bias
XB2   vcc 0 ct2 pt2 nc4 nc5 nc6 bias
XB3   vcc 0 ct3 pt3 nc7 nc8 nc9 bias
XQn1  nc1 nc1 0 0 npn13G2 Nx=1
XQn2  nc2 nc2 0 0 npn13G2 Nx=1
XQn3  nc3 nc3 0 0 npn13G2 Nx=1
XQn4  nc4 nc4 0 0 npn13G2 Nx=1
XQn5  nc5 nc5 0 0 npn13G2 Nx=1
XQn6  nc6 nc6 0 0 npn13G2 Nx=1
XQn7  nc7 nc7 0 0 npn13G2 Nx=1
XQn8  nc8 nc8 0 0 npn13G2 Nx=1
XQn9  nc9 nc9 0 0 npn13G2 Nx=1

X1    vccv vdd  0 clo vmid pt1 ct1 t1 l1 v2i
X2    vccv vddm 0 cmd vmid pt2 ct2 t2 l2 v2i
X3    vccv vdd  0 chi vmid pt3 ct3 t3 l3 v2i

* ------------------------------------------------------------------------------
* Loads: the ring's pin resistor and mirror diode on each output
* ------------------------------------------------------------------------------
vmt1  t1  rt1 0
vml1  l1  rl1 0
vmt2  t2  rt2 0
vml2  l2  rl2 0
vmt3  t3  rt3 0
vml3  l3  rl3 0
XRt1  rt1 dt1 0 rppd w=1u l=5.4u
XRl1  rl1 dl1 0 rppd w=1u l=5.4u
XRt2  rt2 dt2 0 rppd w=1u l=5.4u
XRl2  rl2 dl2 0 rppd w=1u l=5.4u
XRt3  rt3 dt3 0 rppd w=1u l=5.4u
XRl3  rl3 dl3 0 rppd w=1u l=5.4u
XMt1  dt1 dt1 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
XMl1  dl1 dl1 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
XMt2  dt2 dt2 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
XMl2  dl2 dl2 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
XMt3  dt3 dt3 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
XMl3  dl3 dl3 0 0 sg13_lv_nmos w=6u l=0.3u ng=2

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The ring follows the ratio of the two currents, so the slope is taken on its
* logarithm. Local slopes come from the parabola through the three points,
* because half-band secants show only half of the slope change across a band.
.tran 0.1n 5n 0 0.1n
.meas tran itune_lo_ua   avg par('i(vmt1)*1e6') from=4n to=5n
.meas tran ilatch_lo_ua  avg par('i(vml1)*1e6') from=4n to=5n
.meas tran itune_mid_ua  avg par('i(vmt2)*1e6') from=4n to=5n
.meas tran ilatch_mid_ua avg par('i(vml2)*1e6') from=4n to=5n
.meas tran itune_hi_ua   avg par('i(vmt3)*1e6') from=4n to=5n
.meas tran ilatch_hi_ua  avg par('i(vml3)*1e6') from=4n to=5n
.meas tran vlo_v         avg v(clo) from=4n to=5n
.meas tran vmid_v        avg v(cmd) from=4n to=5n
.meas tran vhi_v         avg v(chi) from=4n to=5n
.meas tran ratio_log_lo  param='log(itune_lo_ua/ilatch_lo_ua)'
.meas tran ratio_log_mid param='log(itune_mid_ua/ilatch_mid_ua)'
.meas tran ratio_log_hi  param='log(itune_hi_ua/ilatch_hi_ua)'
.meas tran secant_low    param='(ratio_log_mid-ratio_log_lo)/(vmid_v-vlo_v)'
.meas tran secant_high   param='(ratio_log_hi-ratio_log_mid)/(vhi_v-vmid_v)'
.meas tran curvature     param='(secant_high-secant_low)/(vhi_v-vlo_v)'
.meas tran slope_lo      param='secant_low-curvature*(vmid_v-vlo_v)'
.meas tran slope_mid     param='secant_low+curvature*(vmid_v-vlo_v)'
.meas tran slope_hi      param='secant_high+curvature*(vhi_v-vmid_v)'
.meas tran slope_max     param='max(max(slope_lo,slope_mid),slope_hi)'
.meas tran slope_min     param='min(min(slope_lo,slope_mid),slope_hi)'
.meas tran flatness_pct  param='100*(slope_max-slope_min)/abs(slope_mid)'
.meas tran ratio_mid     param='itune_mid_ua/ilatch_mid_ua'
.meas tran sum_mid_ua    param='itune_mid_ua+ilatch_mid_ua'
.meas tran vdd_copy_mv   avg par('(v(x2.n)-v(vddm))*1e3') from=4n to=5n
.meas tran power_mw      avg par('(-i(vccv)*v(vccv)/3-i(vddm)*v(vddm))*1e3') from=4n to=5n
.end
