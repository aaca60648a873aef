* ------------------------------------------------------------------------------
* prog_counter.sp  TSPC program counter dividing by 4 to 7
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as = ad = 0).
* Wire loads are 1 fF on nodes inside a stage and 2 fF between stages.

.subckt prog_counter vdd vss clk s0 s1 out

* ------------------------------------------------------------------------------
* First cell, flip-flop a, next a = not (a or b and s0 and second_a)
* ------------------------------------------------------------------------------
* Each cell steps its state a,b through 10, 01 and, when its mode input is
* high, 00. The unused state 11 leads to 01, so any start joins the cycle.
* The second cell divides by 2 + s1, and the first cell takes its third
* state once in each second-cell cycle when s0 is high, so P = 4 + 2*s1 + s0.
* The pull-down stack has the select on top and b at the bottom. With b on
* top, its inner nodes shared charge into fa_lat while clk was high and
* flipped the state at fast, 125 C, 1.14 V and a 0.64 GHz clk.
Mp1  fa_p1   first_a   vdd      vdd  sg13_lv_pmos w=1.6u l=0.13u ng=2  $ three-high pull-up
Mp2  fa_p2   first_b   fa_p1    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=2  $ three-high pull-up
Mp3  fa_p2   s0        fa_p1    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=2  $ three-high pull-up
Mp4  fa_p2   second_a  fa_p1    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=2  $ three-high pull-up
Mp5  fa_lat  clk       fa_p2    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=2  $ three-high pull-up
Mn1  fa_lat  first_a   vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ 4 fF node in 60 ps
Mn2  fa_lat  s0        fa_n1    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1  $ three-high pull-down
Mn3  fa_n1   second_a  fa_n2    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1  $ three-high pull-down
Mn4  fa_n2   first_b   vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=1  $ three-high pull-down

Mp6  fa_ev   clk       vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ precharge in half a 1.8 GHz cycle
Mn5  fa_ev   fa_lat    fa_n3    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1  $ two-high stack
Mn6  fa_n3   clk       vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=1  $ two-high stack

Mp7  first_a fa_ev     vdd      vdd  sg13_lv_pmos w=1.4u l=0.13u ng=1  $ drives four gates
Mn7  first_a clk       fa_n4    vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two-high stack
Mn8  fa_n4   fa_ev     vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two-high stack

* ------------------------------------------------------------------------------
* First cell, flip-flop b, next b = a
* ------------------------------------------------------------------------------
Mp8  fb_p1   first_ab  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ two-high pull-up
Mp9  fb_lat  clk       fb_p1    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ two-high pull-up
Mn9  fb_lat  first_ab  vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ 3 fF node in 50 ps

Mp10 fb_ev   clk       vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1  $ precharge in half a 1.8 GHz cycle
Mn10 fb_ev   fb_lat    fb_n1    vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two-high stack
Mn11 fb_n1   clk       vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two-high stack

Mp11 first_b fb_ev     vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives two gates
Mn12 first_b clk       fb_n2    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ two-high stack
Mn13 fb_n2   fb_ev     vss      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ two-high stack

* ------------------------------------------------------------------------------
* First cell output to the second cell's clock
* ------------------------------------------------------------------------------
Mp12 first_ab first_a  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives flip-flop b and the buffer
Mn14 first_ab first_a  vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives flip-flop b and the buffer
Mp13 slow_clk first_ab vdd      vdd  sg13_lv_pmos w=1.6u l=0.13u ng=2  $ 8 fF of second-cell clock
Mn15 slow_clk first_ab vss      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ 8 fF of second-cell clock

* ------------------------------------------------------------------------------
* Second cell, flip-flop a, next a = not (a or b and s1)
* ------------------------------------------------------------------------------
Mp14 sa_p1   second_a  vdd      vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1  $ three-high pull-up
Mp15 sa_p2   second_b  sa_p1    vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1  $ three-high pull-up
Mp16 sa_p2   s1        sa_p1    vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1  $ three-high pull-up
Mp17 sa_lat  slow_clk  sa_p2    vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1  $ three-high pull-up
Mn16 sa_lat  second_a  vss      vss  sg13_lv_nmos w=0.4u l=0.13u ng=1  $ second cell runs at a third of clk
Mn17 sa_lat  s1        sa_n1    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two-high pull-down
Mn18 sa_n1   second_b  vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two-high pull-down

Mp18 sa_ev   slow_clk  vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ precharge
Mn19 sa_ev   sa_lat    sa_n2    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ two-high stack
Mn20 sa_n2   slow_clk  vss      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ two-high stack

Mp19 second_a sa_ev    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives four gates
Mn21 second_a slow_clk sa_n3    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two-high stack
Mn22 sa_n3   sa_ev     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two-high stack

* ------------------------------------------------------------------------------
* Second cell, flip-flop b, next b = a
* ------------------------------------------------------------------------------
Mp20 sb_p1   out       vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ two-high pull-up
Mp21 sb_lat  slow_clk  sb_p1    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ two-high pull-up
Mn23 sb_lat  out       vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ second cell runs at a third of clk

Mp22 sb_ev   slow_clk  vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ precharge
Mn24 sb_ev   sb_lat    sb_n1    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two-high stack
Mn25 sb_n1   slow_clk  vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ two-high stack

Mp23 second_b sb_ev    vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ drives two gates
Mn26 second_b slow_clk sb_n2    vss  sg13_lv_nmos w=0.4u l=0.13u ng=1  $ two-high stack
Mn27 sb_n2   sb_ev     vss      vss  sg13_lv_nmos w=0.4u l=0.13u ng=1  $ two-high stack

* ------------------------------------------------------------------------------
* Output, the inverse of second_a, one pulse in P clk cycles
* ------------------------------------------------------------------------------
Mp24 out     second_a  vdd      vdd  sg13_lv_pmos w=1.6u l=0.13u ng=2  $ 50 ps edge into 15 fF
Mn28 out     second_a  vss      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1  $ 50 ps edge into 15 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCw1  fa_lat   vss cparasitic c=1f
XCw2  fa_ev    vss cparasitic c=1f
XCw3  fb_lat   vss cparasitic c=1f
XCw4  fb_ev    vss cparasitic c=1f
XCw5  sa_lat   vss cparasitic c=1f
XCw6  sa_ev    vss cparasitic c=1f
XCw7  sb_lat   vss cparasitic c=1f
XCw8  sb_ev    vss cparasitic c=1f
XCw9  first_a  vss cparasitic c=2f
XCw10 first_b  vss cparasitic c=2f
XCw11 first_ab vss cparasitic c=2f
XCw12 slow_clk vss cparasitic c=2f
XCw13 second_a vss cparasitic c=2f
XCw14 second_b vss cparasitic c=2f

.ends prog_counter
