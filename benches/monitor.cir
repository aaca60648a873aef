* ------------------------------------------------------------------------------
* monitor.cir  Monitor front end with the co-simulated window logic
* ------------------------------------------------------------------------------
* The including deck defines ref_delay and the logic's d_cosim model
* (monitor_logic), and includes ring.cir, whose clk2 this front end counts.

* ------------------------------------------------------------------------------
* Front end on the divided clock, loaded as in the core
* ------------------------------------------------------------------------------
Xmon   vdd 0 clk2 gate q0 q1 q2 q3 mclk monitor_fe
XCq0   q0   0 cparasitic c=5f
XCq1   q1   0 cparasitic c=5f
XCq2   q2   0 cparasitic c=5f
XCq3   q3   0 cparasitic c=5f
XCm    mclk 0 cparasitic c=5f
XMp1   mload mclk vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMn1   mload mclk 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reference, reset and start, 100 ohm and 1 kohm sources
* ------------------------------------------------------------------------------
Vref   ref_src   0 pulse(0 {vdd} {ref_delay} 50p 50p 4.95n 10n)
Vrst   rst_src   0 pwl(0 0 1n 0 1.05n {vdd})
Vstart start_src 0 {vdd}
Rref   ref_src   ref   100
Rrst   rst_src   rst_n 1k
Rstart start_src start 1k
XCref  ref 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Logic: window and carry counter
* ------------------------------------------------------------------------------
* The input bridge stands for the logic's input buffers and the d_cosim delay
* for a flip-flop's clock to output. Bit order is most significant first.
Ain    [q3 q2 q1 q0 mclk start rst_n ref]
+      [d_q3 d_q2 d_q1 d_q0 d_mclk d_start d_rst_n d_ref] monitor_in
Alogic [d_q3 d_q2 d_q1 d_q0 d_mclk d_start d_rst_n d_ref]
+      [d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_gate] monitor_logic
.model monitor_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* ------------------------------------------------------------------------------
* mon_gate into the front end, 50 ps edges behind 200 ohm
* ------------------------------------------------------------------------------
Agate  [d_gate] [gate_src] monitor_out
Rgate  gate_src gate 200
XCg    gate 0 cparasitic c=5f
.model monitor_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Count and done, read out only
* ------------------------------------------------------------------------------
* An unknown bit reads at half vdd, which the measurement refuses.
Aread  [d_done d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+      [done count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0]
+      monitor_out
