tspc_div2 bench: 200 MHz counter pulse in, 100 MHz fb out
* ------------------------------------------------------------------------------
* tspc_div2.sp  Duty and power of the feedback divider
* ------------------------------------------------------------------------------

.param tclk = 5n

* ------------------------------------------------------------------------------
* Supplies (the driver and the load have their own, so vdd is the cell's alone)
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vaux   vaux   0 {vdd}

* ------------------------------------------------------------------------------
* Clock, a pulse of two 1.8 GHz periods in every 5 ns, as prog_counter gives
* ------------------------------------------------------------------------------
vsrc   src    0 pulse(0 {vdd} 1n 40p 40p 1.07n {tclk})
rsrc   src    drive 100
XMp1d  clkb   drive vaux vaux sg13_lv_pmos w=2u l=0.13u ng=2
XMn1d  clkb   drive 0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMp2d  clk    clkb  vaux vaux sg13_lv_pmos w=2u l=0.13u ng=2
XMn2d  clk    clkb  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XCw1   clk    0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Device under test and its load, the xor_pd input and 5 fF of wire
* ------------------------------------------------------------------------------
Xdut   vdd    0 clk fb tspc_div2
XCw2   fb     0 cparasitic c=5f
XMp3l  fbl    fb    vaux vaux sg13_lv_pmos w=1u   l=0.13u ng=1
XMn3l  fbl    fb    0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1

.tran 2p 80n 0 2p

* ------------------------------------------------------------------------------
* Figures over the last four fb periods
* ------------------------------------------------------------------------------
.meas tran t_rise1 when v(fb)='vdd/2' rise=1 td=20n
.meas tran t_fall1 when v(fb)='vdd/2' fall=1 td=20n
.meas tran t_fall2 when v(fb)='vdd/2' fall=2 td=20n
.meas tran t_rise5 when v(fb)='vdd/2' rise=5 td=20n
.meas tran fb_period_ns param='(t_rise5 - t_rise1)/4*1e9'
.meas tran t_high       param='t_fall1 > t_rise1 ? t_fall1 - t_rise1 : t_fall2 - t_rise1'
.meas tran duty_pct     param='t_high/((t_rise5 - t_rise1)/4)*100'
.meas tran ratio        param='(t_rise5 - t_rise1)/(4*tclk)'
.meas tran ivdd avg i(vdd) from=20n to=60n
.meas tran power_mw     param='-ivdd*vdd*1e3'
.meas tran fb_high_v max v(fb) from=20n to=60n
.meas tran fb_low_v  min v(fb) from=20n to=60n
.end
