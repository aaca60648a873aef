vco bench: ring at band 8 and mid control, frequency, Vce and power
* ------------------------------------------------------------------------------
* vco.sp  Ring with v2i at band 8 and vctrl = vdd/2
* ------------------------------------------------------------------------------

vcc   vcc   0  {vcc}
vdd   vdd   0  {vdd}
vctl  vctrl 0  {0.50*vdd}
vmid  vmid  0  {0.50*vdd}

* ------------------------------------------------------------------------------
* Band code 8
* ------------------------------------------------------------------------------
vb0   b0    0  0
vb1   b1    0  0
vb2   b2    0  0
vb3   b3    0  {vdd}

* ------------------------------------------------------------------------------
* Bias currents from sources behind 10 kohm
* ------------------------------------------------------------------------------
irv   vcc   rv   50u
rrv   rv    ivco 10k
iri   ri    0    50u
rri   iv2i  ri   10k

* ------------------------------------------------------------------------------
* Tuning stage and ring
* ------------------------------------------------------------------------------
Xv2i  vcc 0 vctrl vmid iv2i itune                              v2i
Xvco  vcc vdd 0 ivco itune b0 b1 b2 b3 bufp bufn divp divn     vco

* ------------------------------------------------------------------------------
* Loads: input capacitance of the out_buffer and cml_div2 pairs with route
* ------------------------------------------------------------------------------
XCL1  bufp 0 cap_cmim w=2.6u l=2.6u
XCL2  bufn 0 cap_cmim w=2.6u l=2.6u
XCL3  divp 0 cap_cmim w=2.6u l=2.6u
XCL4  divn 0 cap_cmim w=2.6u l=2.6u

.ic v(xvco.a1p)=2.3 v(xvco.a1n)=2.1

* ------------------------------------------------------------------------------
* Vce of each HBT while it conducts (Vbe above 0.7 V at 27 C, -1.8 mV/K)
* ------------------------------------------------------------------------------
BQ1a   vce_q1a    0 v = (v(xvco.c1n)-v(xvco.t1))*(v(xvco.e3n)-v(xvco.t1) > 0.7-0.0018*(temper-27))
BQ1b   vce_q1b    0 v = (v(xvco.c1p)-v(xvco.t1))*(v(xvco.e3p)-v(xvco.t1) > 0.7-0.0018*(temper-27))
BH1p   vce_h1p    0 v = (v(xvco.a1p)-v(xvco.c1p))*(v(xvco.a1p)-v(xvco.c1p) > 0.7-0.0018*(temper-27))
BH1n   vce_h1n    0 v = (v(xvco.a1n)-v(xvco.c1n))*(v(xvco.a1n)-v(xvco.c1n) > 0.7-0.0018*(temper-27))
BL1a   vce_l1a    0 v = (v(xvco.c1n)-v(xvco.l1))*(v(xvco.e1p)-v(xvco.l1) > 0.7-0.0018*(temper-27))
BL1b   vce_l1b    0 v = (v(xvco.c1p)-v(xvco.l1))*(v(xvco.e1n)-v(xvco.l1) > 0.7-0.0018*(temper-27))
BQ1p   vce_q1p    0 v = (v(vcc)-v(xvco.e1p))*(v(xvco.a1p)-v(xvco.e1p) > 0.7-0.0018*(temper-27))
BQ1n   vce_q1n    0 v = (v(vcc)-v(xvco.e1n))*(v(xvco.a1n)-v(xvco.e1n) > 0.7-0.0018*(temper-27))
BQ2a   vce_q2a    0 v = (v(xvco.c2n)-v(xvco.t2))*(v(xvco.e1p)-v(xvco.t2) > 0.7-0.0018*(temper-27))
BQ2b   vce_q2b    0 v = (v(xvco.c2p)-v(xvco.t2))*(v(xvco.e1n)-v(xvco.t2) > 0.7-0.0018*(temper-27))
BH2p   vce_h2p    0 v = (v(xvco.a2p)-v(xvco.c2p))*(v(xvco.a2p)-v(xvco.c2p) > 0.7-0.0018*(temper-27))
BH2n   vce_h2n    0 v = (v(xvco.a2n)-v(xvco.c2n))*(v(xvco.a2n)-v(xvco.c2n) > 0.7-0.0018*(temper-27))
BL2a   vce_l2a    0 v = (v(xvco.c2n)-v(xvco.l2))*(v(xvco.e2p)-v(xvco.l2) > 0.7-0.0018*(temper-27))
BL2b   vce_l2b    0 v = (v(xvco.c2p)-v(xvco.l2))*(v(xvco.e2n)-v(xvco.l2) > 0.7-0.0018*(temper-27))
BQ2p   vce_q2p    0 v = (v(vcc)-v(xvco.e2p))*(v(xvco.a2p)-v(xvco.e2p) > 0.7-0.0018*(temper-27))
BQ2n   vce_q2n    0 v = (v(vcc)-v(xvco.e2n))*(v(xvco.a2n)-v(xvco.e2n) > 0.7-0.0018*(temper-27))
BQ3a   vce_q3a    0 v = (v(xvco.c3n)-v(xvco.t3))*(v(xvco.e2p)-v(xvco.t3) > 0.7-0.0018*(temper-27))
BQ3b   vce_q3b    0 v = (v(xvco.c3p)-v(xvco.t3))*(v(xvco.e2n)-v(xvco.t3) > 0.7-0.0018*(temper-27))
BH3p   vce_h3p    0 v = (v(xvco.a3p)-v(xvco.c3p))*(v(xvco.a3p)-v(xvco.c3p) > 0.7-0.0018*(temper-27))
BH3n   vce_h3n    0 v = (v(xvco.a3n)-v(xvco.c3n))*(v(xvco.a3n)-v(xvco.c3n) > 0.7-0.0018*(temper-27))
BL3a   vce_l3a    0 v = (v(xvco.c3n)-v(xvco.l3))*(v(xvco.e3p)-v(xvco.l3) > 0.7-0.0018*(temper-27))
BL3b   vce_l3b    0 v = (v(xvco.c3p)-v(xvco.l3))*(v(xvco.e3n)-v(xvco.l3) > 0.7-0.0018*(temper-27))
BQ3p   vce_q3p    0 v = (v(vcc)-v(xvco.e3p))*(v(xvco.a3p)-v(xvco.e3p) > 0.7-0.0018*(temper-27))
BQ3n   vce_q3n    0 v = (v(vcc)-v(xvco.e3n))*(v(xvco.a3n)-v(xvco.e3n) > 0.7-0.0018*(temper-27))
BQbp   vce_qbp    0 v = (v(vcc)-v(bufp))*(v(xvco.a3p)-v(bufp) > 0.7-0.0018*(temper-27))
BQbn   vce_qbn    0 v = (v(vcc)-v(bufn))*(v(xvco.a3n)-v(bufn) > 0.7-0.0018*(temper-27))
BQdp   vce_qdp    0 v = (v(vcc)-v(divp))*(v(xvco.a2p)-v(divp) > 0.7-0.0018*(temper-27))
BQdn   vce_qdn    0 v = (v(vcc)-v(divn))*(v(xvco.a2n)-v(divn) > 0.7-0.0018*(temper-27))

Bmax1  vce_1      0 v = max(max(max(max(v(vce_q1a),v(vce_q1b)),v(vce_h1p)),v(vce_h1n)),
+ max(max(max(v(vce_l1a),v(vce_l1b)),v(vce_q1p)),v(vce_q1n)))
Bmax2  vce_2      0 v = max(max(max(max(v(vce_q2a),v(vce_q2b)),v(vce_h2p)),v(vce_h2n)),
+ max(max(max(v(vce_l2a),v(vce_l2b)),v(vce_q2p)),v(vce_q2n)))
Bmax3  vce_3      0 v = max(max(max(max(v(vce_q3a),v(vce_q3b)),v(vce_h3p)),v(vce_h3n)),
+ max(max(max(v(vce_l3a),v(vce_l3b)),v(vce_q3p)),v(vce_q3n)))
Bmaxo  vce_o      0 v = max(max(v(vce_qbp),v(vce_qbn)),
+ max(v(vce_qdp),v(vce_qdn)))
Ball   vce_all    0 v = max(max(max(v(vce_1),v(vce_2)),v(vce_3)),v(vce_o))

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.tran 1.8p 10n 0 1.8p
.meas tran ta       when v(bufp)=v(bufn) rise=1 td=4n
.meas tran tb       when v(bufp)=v(bufn) rise=6 td=4n
.meas tran freq_ghz param='5/(tb-ta)*1e-9'
.meas tran vce_max_v max v(vce_all) from=4n to=10n
.meas tran swing_v   pp v(xvco.a1p) from=4n to=10n
.meas tran buf_cm_v  avg v(bufp) from=4n to=10n
.meas tran buf_pp_v  pp v(bufp) from=4n to=10n
.meas tran div_pp_v  pp v(divp) from=4n to=10n
.meas tran power_mw  avg par('-i(vcc)*v(vcc)*1e3') from=4n to=10n
.end
