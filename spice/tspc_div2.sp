* ------------------------------------------------------------------------------
* tspc_div2.sp  TSPC divide-by-two giving the 50 % duty feedback
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as = ad = 0).
* Wire loads are 1 fF on nodes inside a stage and 2 fF between stages.

.subckt tspc_div2 vdd vss clk out

* ------------------------------------------------------------------------------
* Toggle flip-flop
* ------------------------------------------------------------------------------
* The state node floats while clk is low, which lasts under 5 ns at the
* 160 to 200 MHz counter rate. A run at fast, 125 C and 1.14 V with a
* 160 MHz clk kept it.
Mp1  sample  state   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 2:1 over the nmos
Mp2  latch   clk     sample  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series with Mp1
Mn1  latch   state   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ 5 fF node at 200 MHz

Mp3  eval    clk     vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ precharge in 100 ps
Mn2  eval    latch   foot    vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two-high stack
Mn3  foot    clk     vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ two-high stack

Mp4  state   eval    vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1  $ drives stage one and the buffer
Mn4  state   clk     hold    vss  sg13_lv_nmos w=0.4u l=0.13u ng=1  $ two-high stack
Mn5  hold    eval    vss     vss  sg13_lv_nmos w=0.4u l=0.13u ng=1  $ two-high stack

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
Mp6  out     state   vdd     vdd  sg13_lv_pmos w=1.4u l=0.13u ng=1  $ 50 ps edge into 10 fF
Mn6  out     state   vss     vss  sg13_lv_nmos w=0.7u l=0.13u ng=1  $ 50 ps edge into 10 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCw1 latch   vss cparasitic c=1f
XCw2 eval    vss cparasitic c=1f
XCw3 sample  vss cparasitic c=1f
XCw4 state   vss cparasitic c=2f

.ends tspc_div2
