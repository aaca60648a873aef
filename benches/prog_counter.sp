prog_counter bench: division at every P with clk at 1.4 and 1.8 GHz
* ------------------------------------------------------------------------------
* prog_counter.sp  Division ratio and power of the program counter
* ------------------------------------------------------------------------------

.param tlow  = 714.2857p
.param thigh = 555.5556p
.param tseg  = 20n

* ------------------------------------------------------------------------------
* Supplies (vdd feeds the 1.4 GHz counter alone)
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vhigh   vhigh   0 {vdd}
vaux    vaux    0 {vdd}

* ------------------------------------------------------------------------------
* Clocks, 40 ps edges behind 100 ohm and two inverters, as from cml2cmos
* ------------------------------------------------------------------------------
vsrc1   src1    0 pulse(0 {vdd} 0.2n 40p 40p {tlow/2-40p} {tlow})
rsrc1   src1    drv1  100
XMp1d   drv1b   drv1  vaux vaux sg13_lv_pmos w=2u l=0.13u ng=2
XMn1d   drv1b   drv1  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMp2d   clk1    drv1b vaux vaux sg13_lv_pmos w=4u l=0.13u ng=4
XMn2d   clk1    drv1b 0    0    sg13_lv_nmos w=2u l=0.13u ng=2
XCw1    clk1    0 cparasitic c=5f

vsrc2   src2    0 pulse(0 {vdd} 0.2n 40p 40p {thigh/2-40p} {thigh})
rsrc2   src2    drv2  100
XMp3d   drv2b   drv2  vaux vaux sg13_lv_pmos w=2u l=0.13u ng=2
XMn3d   drv2b   drv2  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMp4d   clk2    drv2b vaux vaux sg13_lv_pmos w=4u l=0.13u ng=4
XMn4d   clk2    drv2b 0    0    sg13_lv_nmos w=2u l=0.13u ng=2
XCw2    clk2    0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Divide select, P = 4, 5, 6, 7 in four segments of tseg
* ------------------------------------------------------------------------------
vs0     s0src   0 pwl(0 0 {tseg} 0 {tseg+0.1n} {vdd} {2*tseg} {vdd} {2*tseg+0.1n} 0
+                     {3*tseg} 0 {3*tseg+0.1n} {vdd})
vs1     s1src   0 pwl(0 0 {2*tseg} 0 {2*tseg+0.1n} {vdd})
rs0     s0src   s0    1k
rs1     s1src   s1    1k

* ------------------------------------------------------------------------------
* Counters, each loaded by tspc_div2 and 5 fF of wire
* ------------------------------------------------------------------------------
Xlow    vdd     0 clk1 s0 s1 cnt1 prog_counter
Xhigh   vhigh   0 clk2 s0 s1 cnt2 prog_counter
Xload1  vaux    0 cnt1 fb1 tspc_div2
Xload2  vaux    0 cnt2 fb2 tspc_div2
XCw3    cnt1    0 cparasitic c=5f
XCw4    cnt2    0 cparasitic c=5f
XCw5    fb1     0 cparasitic c=5f
XCw6    fb2     0 cparasitic c=5f

* ------------------------------------------------------------------------------
* The 1.8 GHz counter starts in the unused state 11 of both cells
* ------------------------------------------------------------------------------
.ic v(xhigh.first_a)=1.2 v(xhigh.first_b)=1.2 v(xhigh.second_a)=1.2 v(xhigh.second_b)=1.2

.tran 3p 82n 0 3p

* ------------------------------------------------------------------------------
* Division at 1.4 GHz, two output periods late in each segment
* ------------------------------------------------------------------------------
.meas tran ts4  when v(cnt1)='vdd/2' rise=1 td=5n
.meas tran te4  when v(cnt1)='vdd/2' rise=3 td=5n
.meas tran ts5  when v(cnt1)='vdd/2' rise=1 td=25n
.meas tran te5  when v(cnt1)='vdd/2' rise=3 td=25n
.meas tran ts6  when v(cnt1)='vdd/2' rise=1 td=45n
.meas tran te6  when v(cnt1)='vdd/2' rise=3 td=45n
.meas tran ts7  when v(cnt1)='vdd/2' rise=1 td=65n
.meas tran te7  when v(cnt1)='vdd/2' rise=3 td=65n
.meas tran ratio_p4 param='(te4 - ts4)/(2*tlow)'
.meas tran ratio_p5 param='(te5 - ts5)/(2*tlow)'
.meas tran ratio_p6 param='(te6 - ts6)/(2*tlow)'
.meas tran ratio_p7 param='(te7 - ts7)/(2*tlow)'

* ------------------------------------------------------------------------------
* Division at 1.8 GHz
* ------------------------------------------------------------------------------
.meas tran fs4  when v(cnt2)='vdd/2' rise=1 td=5n
.meas tran fe4  when v(cnt2)='vdd/2' rise=3 td=5n
.meas tran fs5  when v(cnt2)='vdd/2' rise=1 td=25n
.meas tran fe5  when v(cnt2)='vdd/2' rise=3 td=25n
.meas tran fs6  when v(cnt2)='vdd/2' rise=1 td=45n
.meas tran fe6  when v(cnt2)='vdd/2' rise=3 td=45n
.meas tran fs7  when v(cnt2)='vdd/2' rise=1 td=65n
.meas tran fe7  when v(cnt2)='vdd/2' rise=3 td=65n
.meas tran ratio_1g8_p4 param='(fe4 - fs4)/(2*thigh)'
.meas tran ratio_1g8_p5 param='(fe5 - fs5)/(2*thigh)'
.meas tran ratio_1g8_p6 param='(fe6 - fs6)/(2*thigh)'
.meas tran ratio_1g8_p7 param='(fe7 - fs7)/(2*thigh)'

* ------------------------------------------------------------------------------
* Power at P = 7 and 1.4 GHz, over three output periods
* ------------------------------------------------------------------------------
.meas tran ivdd avg i(vdd) from=65n to=80n
.meas tran power_mw param='-ivdd*vdd*1e3'
.meas tran out_high_v max v(cnt1) from=65n to=80n
.meas tran out_low_v  min v(cnt1) from=65n to=80n
.end
