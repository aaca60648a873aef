* ------------------------------------------------------------------------------
* nonoverlap.sp  Behavioural stand-in for the sampling clocks
* ------------------------------------------------------------------------------
* Ideal delay lines set the edges at their typical-corner times after the ref
* edge: phi1 falls at 0.34 ns, phi2 runs from 0.49 to 0.72 ns, rst from 0.87
* to 1.11 ns, and phi1 returns at 1.26 ns.
.subckt nonoverlap vdd vss ref loop_en phi1 phi1b phi2 phi2b rst rstb
Bbuf   refb vss V = v(ref)
Tdel1  refb vss r1 vss z0=50 td=0.34n
Rt1    r1 vss 50
Tdel2  refb vss r2 vss z0=50 td=0.49n
Rt2    r2 vss 50
Tdel3  refb vss r3 vss z0=50 td=0.72n
Rt3    r3 vss 50
Tdel4  refb vss r4 vss z0=50 td=0.87n
Rt4    r4 vss 50
Tdel5  refb vss r5 vss z0=50 td=1.11n
Rt5    r5 vss 50
Tdel6  refb vss r6 vss z0=50 td=1.26n
Rt6    r6 vss 50
Bp1    phi1 vss V = (v(loop_en)>0.6)*((v(r1)>0.6)*(v(r6)<0.6) < 0.5) ? v(vdd) : 0
Bp2    phi2 vss V = (v(loop_en)>0.6)*(v(r2)>0.6)*(v(r3)<0.6) ? v(vdd) : 0
Brs    rst  vss V = (v(loop_en)>0.6)*(v(r4)>0.6)*(v(r5)<0.6) ? v(vdd) : 0
Bp1b   phi1b vss V = v(vdd) - v(phi1)
Bp2b   phi2b vss V = v(vdd) - v(phi2)
Brsb   rstb  vss V = v(vdd) - v(rst)
.ends nonoverlap
