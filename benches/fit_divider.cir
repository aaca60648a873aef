* ------------------------------------------------------------------------------
* fit_divider.cir  Divided clock to fb at P = 4 to 7
* ------------------------------------------------------------------------------
* One counter chain for each P, each clocked at 2P times the reference as the
* divided ring clock is at lock. clk_pP is the divided clock, cnt_pP the counter
* output and fb_pP the feedback pin, each with its loads from the loop.

Vvdd   vdd  0 {vdd}
Vaux   vaux 0 {vdd}
Vlow   low  0 0
Vhigh  high 0 {vdd}

* ------------------------------------------------------------------------------
* Clock sources, 40 ps edges behind 100 ohm and two inverters, as from cml2cmos
* ------------------------------------------------------------------------------
.subckt fit_clock vdd vss src clk
Rsrc   src  drv  100
XMp1   drvb drv  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMn1   drvb drv  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp2   clk  drvb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
XMn2   clk  drvb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XCw1   drvb vss  cparasitic c=2f
.ends fit_clock

V4     src_p4 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/0.8e9-40p} {1/0.8e9})
V5     src_p5 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/1.0e9-40p} {1/1.0e9})
V6     src_p6 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/1.2e9-40p} {1/1.2e9})
V7     src_p7 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/1.4e9-40p} {1/1.4e9})
Xs4    vaux 0 src_p4 clk_p4 fit_clock
Xs5    vaux 0 src_p5 clk_p5 fit_clock
Xs6    vaux 0 src_p6 clk_p6 fit_clock
Xs7    vaux 0 src_p7 clk_p7 fit_clock

* ------------------------------------------------------------------------------
* Counter, final divide-by-2, monitor and detector loads
* ------------------------------------------------------------------------------
.subckt fit_chain vdd vss clk s0 s1 cnt fb
Xcnt   vdd vss clk s0 s1 cnt                         prog_counter
Xfb    vdd vss cnt fb                                tspc_div2
Xmon   vdd vss clk vss q0 q1 q2 q3 mclk              monitor_fe
Xpd    vdd vss vss fb xo                             xor_pd
XCw1   clk vss cparasitic c=5f
XCw2   cnt vss cparasitic c=5f
XCw3   fb  vss cparasitic c=5f
.ends fit_chain

Xc4    vdd 0 clk_p4 low  low  cnt_p4 fb_p4 fit_chain
Xc5    vdd 0 clk_p5 high low  cnt_p5 fb_p5 fit_chain
Xc6    vdd 0 clk_p6 low  high cnt_p6 fb_p6 fit_chain
Xc7    vdd 0 clk_p7 high high cnt_p7 fb_p7 fit_chain
