* ------------------------------------------------------------------------------
* monitor_fe.sp  Retimed gate and TSPC divide-by-16 prescaler
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as = ad = 0).
* Wire loads are 1 fF on nodes inside a stage and 2 fF between stages.

.subckt monitor_fe vdd vss clk gate q0 q1 q2 q3 mclk

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
Mp1  clkb       clk        vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ keeps the clk load near 3 fF
Mn1  clkb       clk        vss        vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ keeps the clk load near 3 fF

* ------------------------------------------------------------------------------
* Gate retimed on the falling clk edge, idle = not gate
* ------------------------------------------------------------------------------
* Sampling on the falling edge lets idle settle while clk is low, so the
* gated clock never starts or ends with a short pulse. A gate edge that
* falls inside the sampling aperture moves the window by one clk cycle.
Mp2  rt_up      gate       vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ two-high pull-up
Mp3  rt_lat     clkb       rt_up      vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ two-high pull-up
Mn2  rt_lat     gate       vss        vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ 2 fF node
Mp4  rt_ev      clkb       vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ precharge
Mn3  rt_ev      rt_lat     rt_n1      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ two-high stack
Mn4  rt_n1      clkb       vss        vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ two-high stack
Mp5  idle       rt_ev      vdd        vdd sg13_lv_pmos w=0.8u  l=0.13u ng=1  $ settles within 150 ps at the slow corner
Mn5  idle       clkb       rt_n2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ two-high stack
Mn6  rt_n2      rt_ev      vss        vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ two-high stack

* ------------------------------------------------------------------------------
* Gated clock, count_clk = clk and not idle
* ------------------------------------------------------------------------------
Mp6  ck_up      idle       vdd        vdd sg13_lv_pmos w=2u    l=0.13u ng=2  $ two-high pull-up into 6 fF
Mp7  count_clk  clkb       ck_up      vdd sg13_lv_pmos w=2u    l=0.13u ng=2  $ two-high pull-up into 6 fF
Mn7  count_clk  clkb       vss        vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ 6 fF in 40 ps
Mn8  count_clk  idle       vss        vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ 6 fF in 40 ps

* ------------------------------------------------------------------------------
* Bit 0, TSPC toggle on count_clk with a static output
* ------------------------------------------------------------------------------
* count_clk parks low, where only the third stage output floats, so a weak
* inverter from q0 holds it. The third stage overdrives it by more than 10:1.
Mp8  b0_up      b0_x       vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two-high pull-up
Mp9  b0_lat     count_clk  b0_up      vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ two-high pull-up
Mn9  b0_lat     b0_x       vss        vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ 3 fF node in 50 ps
Mp10 b0_ev      count_clk  vdd        vdd sg13_lv_pmos w=0.8u  l=0.13u ng=1  $ precharge in 100 ps
Mn10 b0_ev      b0_lat     b0_n1      vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ two-high stack
Mn11 b0_n1      count_clk  vss        vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ two-high stack
Mp11 b0_x       b0_ev      vdd        vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ drives stage one, q0 and the keeper
Mn12 b0_x       count_clk  b0_n2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ two-high stack
Mn13 b0_n2      b0_ev      vss        vss sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ two-high stack
Mp12 q0         b0_x       vdd        vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ drives bit 1 and the port
Mn14 q0         b0_x       vss        vss sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ drives bit 1 and the port
Mp13 b0_x       q0         vdd        vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn15 b0_x       q0         vss        vss sg13_lv_nmos w=0.15u l=0.5u  ng=1  $ weak keeper

* ------------------------------------------------------------------------------
* Bit 1, static master-slave toggle on the rise of q0
* ------------------------------------------------------------------------------
* The higher bits keep their state with the clock at either level, because
* a rippled clock parks wherever the count stopped. Both latches are held
* by weak inverters.
Mp14 b1_ckb     q0         vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ local clock inverse
Mn16 b1_ckb     q0         vss        vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ local clock inverse
Mp15 b1_pu      q1         vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ clocked inverter, open while the clock is low
Mp16 b1_m       q0         b1_pu      vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ clocked inverter
Mn17 b1_m       b1_ckb     b1_pd      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ clocked inverter
Mn18 b1_pd      q1         vss        vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ clocked inverter
Mp17 b1_mb      b1_m       vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ master inverter
Mn19 b1_mb      b1_m       vss        vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ master inverter
Mp18 b1_m       b1_mb      vdd        vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn20 b1_m       b1_mb      vss        vss sg13_lv_nmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn21 b1_s       q0         b1_mb      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ transfer gate, open while the clock is high
Mp19 b1_s       b1_ckb     b1_mb      vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1  $ transfer gate
Mp20 q1         b1_s       vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ drives the next bit and the port
Mn22 q1         b1_s       vss        vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ drives the next bit and the port
Mp21 b1_s       q1         vdd        vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn23 b1_s       q1         vss        vss sg13_lv_nmos w=0.15u l=0.5u  ng=1  $ weak keeper

* ------------------------------------------------------------------------------
* Bit 2, static master-slave toggle on the rise of q1
* ------------------------------------------------------------------------------
Mp22 b2_ckb     q1         vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ local clock inverse
Mn24 b2_ckb     q1         vss        vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ local clock inverse
Mp23 b2_pu      q2         vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ clocked inverter, open while the clock is low
Mp24 b2_m       q1         b2_pu      vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ clocked inverter
Mn25 b2_m       b2_ckb     b2_pd      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ clocked inverter
Mn26 b2_pd      q2         vss        vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ clocked inverter
Mp25 b2_mb      b2_m       vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ master inverter
Mn27 b2_mb      b2_m       vss        vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ master inverter
Mp26 b2_m       b2_mb      vdd        vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn28 b2_m       b2_mb      vss        vss sg13_lv_nmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn29 b2_s       q1         b2_mb      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ transfer gate, open while the clock is high
Mp27 b2_s       b2_ckb     b2_mb      vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1  $ transfer gate
Mp28 q2         b2_s       vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ drives the next bit and the port
Mn30 q2         b2_s       vss        vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ drives the next bit and the port
Mp29 b2_s       q2         vdd        vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn31 b2_s       q2         vss        vss sg13_lv_nmos w=0.15u l=0.5u  ng=1  $ weak keeper

* ------------------------------------------------------------------------------
* Bit 3, static master-slave toggle on the rise of q2
* ------------------------------------------------------------------------------
Mp30 b3_ckb     q2         vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ local clock inverse
Mn32 b3_ckb     q2         vss        vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ local clock inverse
Mp31 b3_pu      q3         vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ clocked inverter, open while the clock is low
Mp32 b3_m       q2         b3_pu      vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ clocked inverter
Mn33 b3_m       b3_ckb     b3_pd      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ clocked inverter
Mn34 b3_pd      q3         vss        vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ clocked inverter
Mp33 b3_mb      b3_m       vdd        vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ master inverter
Mn35 b3_mb      b3_m       vss        vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ master inverter
Mp34 b3_m       b3_mb      vdd        vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn36 b3_m       b3_mb      vss        vss sg13_lv_nmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn37 b3_s       q2         b3_mb      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ transfer gate, open while the clock is high
Mp35 b3_s       b3_ckb     b3_mb      vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1  $ transfer gate
Mp36 q3         b3_s       vdd        vdd sg13_lv_pmos w=0.8u  l=0.13u ng=1  $ drives the port
Mn38 q3         b3_s       vss        vss sg13_lv_nmos w=0.4u  l=0.13u ng=1  $ drives the port
Mp37 b3_s       q3         vdd        vdd sg13_lv_pmos w=0.15u l=0.5u  ng=1  $ weak keeper
Mn39 b3_s       q3         vss        vss sg13_lv_nmos w=0.15u l=0.5u  ng=1  $ weak keeper

* ------------------------------------------------------------------------------
* Carry clock to the logic, equal to q3
* ------------------------------------------------------------------------------
* q3..q0 counts down by one for each clk cycle in the window and mclk rises
* as the state wraps from 0 to 15. A window therefore holds 16 mclk rises
* plus the state before it less the state after it.
Mp38 mclk       b3_s       vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ drives 10 fF of logic input and wire
Mn40 mclk       b3_s       vss        vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ drives 10 fF of logic input and wire

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCw1  rt_lat    vss cparasitic c=1f
XCw2  rt_ev     vss cparasitic c=1f
XCw3  idle      vss cparasitic c=2f
XCw4  clkb      vss cparasitic c=2f
XCw5  count_clk vss cparasitic c=2f
XCw6  b0_lat    vss cparasitic c=1f
XCw7  b0_ev     vss cparasitic c=1f
XCw8  b0_x      vss cparasitic c=2f
XCw9  b1_m      vss cparasitic c=1f
XCw10 b1_mb     vss cparasitic c=1f
XCw11 b1_s      vss cparasitic c=1f
XCw12 b1_ckb    vss cparasitic c=1f
XCw13 b2_m      vss cparasitic c=1f
XCw14 b2_mb     vss cparasitic c=1f
XCw15 b2_s      vss cparasitic c=1f
XCw16 b2_ckb    vss cparasitic c=1f
XCw17 b3_m      vss cparasitic c=1f
XCw18 b3_mb     vss cparasitic c=1f
XCw19 b3_s      vss cparasitic c=1f
XCw20 b3_ckb    vss cparasitic c=1f

.ends monitor_fe
