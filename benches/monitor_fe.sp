monitor_fe bench: counting windows of known length at 1.4 and 1.8 GHz
* ------------------------------------------------------------------------------
* monitor_fe.sp  Count, hold and power of the monitor front end
* ------------------------------------------------------------------------------
* Each gate edge sits a quarter clk period after a rising edge of its source,
* so a window of W periods passes exactly W clk cycles. A second window stays
* open to the end of the run, so the mclk edge searches always find an edge.

* ------------------------------------------------------------------------------
* Supplies (vdd feeds the 1.4 GHz front end alone)
* ------------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vfast   vfast   0 {vdd}
vaux    vaux    0 {vdd}

* ------------------------------------------------------------------------------
* 1.4 GHz clock behind 100 ohm and two inverters, gate behind 200 ohm
* ------------------------------------------------------------------------------
vclk_1g4  src_1g4  0 pulse(0 {vdd} 0 40p 40p 317.1429p 714.2857p)
rclk_1g4  src_1g4  drv_1g4 100
XMp1_1g4 drvb_1g4 drv_1g4  vaux vaux sg13_lv_pmos w=2u l=0.13u ng=2
XMn1_1g4 drvb_1g4 drv_1g4  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMp2_1g4 clk_1g4  drvb_1g4 vaux vaux sg13_lv_pmos w=4u l=0.13u ng=4
XMn2_1g4 clk_1g4  drvb_1g4 0    0    sg13_lv_nmos w=2u l=0.13u ng=2
XCc_1g4  clk_1g4  0 cparasitic c=5f
vgate_1g4 gsrc_1g4 0 pwl(0 0 4.4643n 0 4.5143n {vdd} 30.8929n {vdd}
+ 30.9429n 0 40.8929n 0 40.9429n {vdd})
rgate_1g4 gsrc_1g4 gate_1g4 200
XCg_1g4  gate_1g4 0 cparasitic c=5f

Xmon_1g4 vdd 0 clk_1g4 gate_1g4 q0_1g4 q1_1g4 q2_1g4 q3_1g4 mclk_1g4 monitor_fe
XCq0_1g4 q0_1g4   0 cparasitic c=5f
XCq1_1g4 q1_1g4   0 cparasitic c=5f
XCq2_1g4 q2_1g4   0 cparasitic c=5f
XCq3_1g4 q3_1g4   0 cparasitic c=5f
XCm_1g4  mclk_1g4 0 cparasitic c=5f
XMp3_1g4 mload_1g4 mclk_1g4 vaux vaux sg13_lv_pmos w=1u   l=0.13u ng=1
XMn3_1g4 mload_1g4 mclk_1g4 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* 1.8 GHz clock behind 100 ohm and two inverters, gate behind 200 ohm
* ------------------------------------------------------------------------------
vclk_1g8  src_1g8  0 pulse(0 {vdd} 0 40p 40p 237.7778p 555.5556p)
rclk_1g8  src_1g8  drv_1g8 100
XMp1_1g8 drvb_1g8 drv_1g8  vaux vaux sg13_lv_pmos w=2u l=0.13u ng=2
XMn1_1g8 drvb_1g8 drv_1g8  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMp2_1g8 clk_1g8  drvb_1g8 vaux vaux sg13_lv_pmos w=4u l=0.13u ng=4
XMn2_1g8 clk_1g8  drvb_1g8 0    0    sg13_lv_nmos w=2u l=0.13u ng=2
XCc_1g8  clk_1g8  0 cparasitic c=5f
vgate_1g8 gsrc_1g8 0 pwl(0 0 4.5833n 0 4.6333n {vdd} 29.5833n {vdd}
+ 29.6333n 0 37.3611n 0 37.4111n {vdd})
rgate_1g8 gsrc_1g8 gate_1g8 200
XCg_1g8  gate_1g8 0 cparasitic c=5f

Xmon_1g8 vfast 0 clk_1g8 gate_1g8 q0_1g8 q1_1g8 q2_1g8 q3_1g8 mclk_1g8 monitor_fe
XCq0_1g8 q0_1g8   0 cparasitic c=5f
XCq1_1g8 q1_1g8   0 cparasitic c=5f
XCq2_1g8 q2_1g8   0 cparasitic c=5f
XCq3_1g8 q3_1g8   0 cparasitic c=5f
XCm_1g8  mclk_1g8 0 cparasitic c=5f
XMp3_1g8 mload_1g8 mclk_1g8 vaux vaux sg13_lv_pmos w=1u   l=0.13u ng=1
XMn3_1g8 mload_1g8 mclk_1g8 0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1

.tran 4p 90.4643n 0 4p

* ------------------------------------------------------------------------------
* Window of 37 cycles at 1.4 GHz, count = 16 mclk rises + state before - after
* ------------------------------------------------------------------------------
.meas tran before0_1g4 find v(q0_1g4) at=4.2857n
.meas tran before1_1g4 find v(q1_1g4) at=4.2857n
.meas tran before2_1g4 find v(q2_1g4) at=4.2857n
.meas tran before3_1g4 find v(q3_1g4) at=4.2857n
.meas tran state_before_1g4 param='(before0_1g4 > vdd/2) + 2*(before1_1g4 > vdd/2) + 4*(before2_1g4 > vdd/2) + 8*(before3_1g4 > vdd/2)'
.meas tran after0_1g4 find v(q0_1g4) at=37.8571n
.meas tran after1_1g4 find v(q1_1g4) at=37.8571n
.meas tran after2_1g4 find v(q2_1g4) at=37.8571n
.meas tran after3_1g4 find v(q3_1g4) at=37.8571n
.meas tran state_after_1g4 param='(after0_1g4 > vdd/2) + 2*(after1_1g4 > vdd/2) + 4*(after2_1g4 > vdd/2) + 8*(after3_1g4 > vdd/2)'
.meas tran held0_1g4 find v(q0_1g4) at=40.7143n
.meas tran held1_1g4 find v(q1_1g4) at=40.7143n
.meas tran held2_1g4 find v(q2_1g4) at=40.7143n
.meas tran held3_1g4 find v(q3_1g4) at=40.7143n
.meas tran state_held_1g4 param='(held0_1g4 > vdd/2) + 2*(held1_1g4 > vdd/2) + 4*(held2_1g4 > vdd/2) + 8*(held3_1g4 > vdd/2)'
.meas tran mclk1_1g4 when v(mclk_1g4)='vdd/2' rise=1 td=4.4643n
.meas tran mclk2_1g4 when v(mclk_1g4)='vdd/2' rise=2 td=4.4643n
.meas tran mclk3_1g4 when v(mclk_1g4)='vdd/2' rise=3 td=4.4643n
.meas tran mclk4_1g4 when v(mclk_1g4)='vdd/2' rise=4 td=4.4643n
.meas tran carries_1g4 param='(mclk1_1g4 < 32.1429n) + (mclk2_1g4 < 32.1429n) + (mclk3_1g4 < 32.1429n) + (mclk4_1g4 < 32.1429n)'
.meas tran cycles_1g4 param='37'
.meas tran count_1g4 param='16*carries_1g4 + state_before_1g4 - state_after_1g4'
.meas tran count_error_1g4 param='floor(count_1g4 - cycles_1g4 + 0.5)'
.meas tran hold_error_1g4 param='abs(state_held_1g4 - state_after_1g4)'

* ------------------------------------------------------------------------------
* Window of 45 cycles at 1.8 GHz, count = 16 mclk rises + state before - after
* ------------------------------------------------------------------------------
.meas tran before0_1g8 find v(q0_1g8) at=4.4444n
.meas tran before1_1g8 find v(q1_1g8) at=4.4444n
.meas tran before2_1g8 find v(q2_1g8) at=4.4444n
.meas tran before3_1g8 find v(q3_1g8) at=4.4444n
.meas tran state_before_1g8 param='(before0_1g8 > vdd/2) + 2*(before1_1g8 > vdd/2) + 4*(before2_1g8 > vdd/2) + 8*(before3_1g8 > vdd/2)'
.meas tran after0_1g8 find v(q0_1g8) at=35.0000n
.meas tran after1_1g8 find v(q1_1g8) at=35.0000n
.meas tran after2_1g8 find v(q2_1g8) at=35.0000n
.meas tran after3_1g8 find v(q3_1g8) at=35.0000n
.meas tran state_after_1g8 param='(after0_1g8 > vdd/2) + 2*(after1_1g8 > vdd/2) + 4*(after2_1g8 > vdd/2) + 8*(after3_1g8 > vdd/2)'
.meas tran held0_1g8 find v(q0_1g8) at=37.2222n
.meas tran held1_1g8 find v(q1_1g8) at=37.2222n
.meas tran held2_1g8 find v(q2_1g8) at=37.2222n
.meas tran held3_1g8 find v(q3_1g8) at=37.2222n
.meas tran state_held_1g8 param='(held0_1g8 > vdd/2) + 2*(held1_1g8 > vdd/2) + 4*(held2_1g8 > vdd/2) + 8*(held3_1g8 > vdd/2)'
.meas tran mclk1_1g8 when v(mclk_1g8)='vdd/2' rise=1 td=4.5833n
.meas tran mclk2_1g8 when v(mclk_1g8)='vdd/2' rise=2 td=4.5833n
.meas tran mclk3_1g8 when v(mclk_1g8)='vdd/2' rise=3 td=4.5833n
.meas tran mclk4_1g8 when v(mclk_1g8)='vdd/2' rise=4 td=4.5833n
.meas tran carries_1g8 param='(mclk1_1g8 < 30.5556n) + (mclk2_1g8 < 30.5556n) + (mclk3_1g8 < 30.5556n) + (mclk4_1g8 < 30.5556n)'
.meas tran cycles_1g8 param='45'
.meas tran count_1g8 param='16*carries_1g8 + state_before_1g8 - state_after_1g8'
.meas tran count_error_1g8 param='floor(count_1g8 - cycles_1g8 + 0.5)'
.meas tran hold_error_1g8 param='abs(state_held_1g8 - state_after_1g8)'

* ------------------------------------------------------------------------------
* Power at 1.4 GHz, counting and parked
* ------------------------------------------------------------------------------
.meas tran icount avg i(vdd) from=43.7500n to=89.4643n
.meas tran iparked avg i(vdd) from=32.8571n to=40.0000n
.meas tran power_mw param='-icount*vdd*1e3'
.meas tran power_parked_mw param='-iparked*vdd*1e3'

.meas tran count_error param='max(abs(count_error_1g4), abs(count_error_1g8))'
.end
