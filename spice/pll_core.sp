* ------------------------------------------------------------------------------
* pll_core.sp  Tulip-Span loop, every block on transistors
* ------------------------------------------------------------------------------
* Wire estimate between blocks: 50 um of Metal2 at 0.1 fF/um, 5 fF a net.
* Nets that a block already loads at its output (d2p, d2n, clk2, the filter
* nets) get no second load here.

.subckt pll_core vdd vcc vss ref b0 b1 b2 b3 t0 t1 t2 s0 s1 loop_en hold0 hold1
+ mon_gate outp outn fb vctrl vmaster mon_q0 mon_q1 mon_q2 mon_q3 mon_clk

* ------------------------------------------------------------------------------
* Bias and control references
* ------------------------------------------------------------------------------
Xbias  vcc vss ictat iptat idiv ic2c ibuf                        bias
Xcref  vdd vss hold0 hold1 vmid vmaster vctrl                   ctrl_ref

* ------------------------------------------------------------------------------
* Detector and master-slave sampling filter
* ------------------------------------------------------------------------------
Xpd    vdd vss ref fb xo                                        xor_pd
Xclk   vdd vss ref loop_en phi1 phi1b phi2 phi2b rst rstb       nonoverlap
Xmssf  vdd vss xo phi1 phi1b phi2 phi2b rst rstb vmid t0 t1 t2 vmaster vctrl mssf

* ------------------------------------------------------------------------------
* Oscillator and output
* ------------------------------------------------------------------------------
Xv2i   vcc vdd vss vctrl vmid iptat ictat itune ilatch          v2i
Xvco   vcc vdd vss ilatch itune b0 b1 b2 b3 bufp bufn divp divn vco
Xbuf   vcc vss ibuf bufp bufn outp outn                         out_buffer

* ------------------------------------------------------------------------------
* Divider chain, N = 4P
* ------------------------------------------------------------------------------
Xdiv   vcc vss idiv divp divn d2p d2n                           cml_div2
Xconv  vcc vdd vss ic2c d2p d2n clk2                            cml2cmos
Xcnt   vdd vss clk2 s0 s1 cnt                                   prog_counter
Xfb    vdd vss cnt fb                                           tspc_div2

* ------------------------------------------------------------------------------
* Frequency monitor front end
* ------------------------------------------------------------------------------
Xmon   vdd vss clk2 mon_gate mon_q0 mon_q1 mon_q2 mon_q3 mon_clk monitor_fe

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
XCw1   fb     vss cparasitic c=5f
XCw8   itune  vss cparasitic c=5f
XCw8b  ilatch vss cparasitic c=5f
XCw9   bufp   vss cparasitic c=5f
XCw10  bufn   vss cparasitic c=5f
XCw11  divp   vss cparasitic c=5f
XCw12  divn   vss cparasitic c=5f
XCw16  cnt    vss cparasitic c=5f
.ends pll_core
