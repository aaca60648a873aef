* ------------------------------------------------------------------------------
* loop.cir  Closed loop at 2.8 GHz, body shared by the loop decks
* ------------------------------------------------------------------------------
* The including deck defines vdd, vcc, band, trim, vctrl0, vmaster0, fref and
* ref_delay, and the cells (transistor or behavioural).

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvdd   vdd   0 {vdd}
Vvcc   vcc   0 {vcc}
Vdrive drive 0 {vdd}

* ------------------------------------------------------------------------------
* Reference, 40 ps edges behind 100 ohm
* ------------------------------------------------------------------------------
Vref   ref_src 0 pulse(0 {vdd} {ref_delay} 40p 40p {0.5/fref-40p} {1/fref})
Rref   ref_src ref 100

* ------------------------------------------------------------------------------
* Static controls, 1 kohm source impedance
* ------------------------------------------------------------------------------
Vb0    b0_src  0 {vdd*(floor(band/1)-2*floor(band/2))}
Vb1    b1_src  0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2    b2_src  0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3    b3_src  0 {vdd*(floor(band/8)-2*floor(band/16))}
Vt0    t0_src  0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vt1    t1_src  0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2    t2_src  0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vs0    s0_src  0 {vdd}
Vs1    s1_src  0 {vdd}
Ven    en_src  0 {vdd}
Vh0    h0_src  0 0
Vh1    h1_src  0 0
Vmg    mg_src  0 0
Rb0    b0_src  b0  1k
Rb1    b1_src  b1  1k
Rb2    b2_src  b2  1k
Rb3    b3_src  b3  1k
Rt0    t0_src  t0  1k
Rt1    t1_src  t1  1k
Rt2    t2_src  t2  1k
Rs0    s0_src  s0  1k
Rs1    s1_src  s1  1k
Ren    en_src  loop_en 1k
Rh0    h0_src  hold0 1k
Rh1    h1_src  hold1 1k
Rmg    mg_src  mon_gate 1k

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
Xpll   vdd vcc 0 ref b0 b1 b2 b3 t0 t1 t2 s0 s1 loop_en hold0 hold1 mon_gate
+      outp outn fb vctrl vmaster mon_q0 mon_q1 mon_q2 mon_q3 mon_clk pll_core

* ------------------------------------------------------------------------------
* Loads: 200 fF per output side, logic inputs on the monitor pins
* ------------------------------------------------------------------------------
XCoutp outp 0 cap_cmim w=11.5u l=11.5u
XCoutn outn 0 cap_cmim w=11.5u l=11.5u
XCq0   mon_q0  0 cparasitic c=5f
XCq1   mon_q1  0 cparasitic c=5f
XCq2   mon_q2  0 cparasitic c=5f
XCq3   mon_q3  0 cparasitic c=5f
XCmc   mon_clk 0 cparasitic c=5f

.ic v(vctrl)={vctrl0} v(vmaster)={vmaster0}
