* ------------------------------------------------------------------------------
* nonoverlap.sp  Behavioural stand-in for the non-overlap clocks
* ------------------------------------------------------------------------------
* Ideal delay lines set the edges: phi1 falls at the ref edge, phi2 runs from
* 0.4 to 1.2 ns after it, phi1 returns at 1.6 ns.
.subckt nonoverlap vdd vss ref loop_en phi1 phi1b phi2 phi2b
Bbuf   refb vss V = v(ref)
Tdel1  refb vss r1 vss z0=50 td=0.4n
Rt1    r1 vss 50
Tdel2  refb vss r2 vss z0=50 td=1.2n
Rt2    r2 vss 50
Tdel3  refb vss r3 vss z0=50 td=1.6n
Rt3    r3 vss 50
Bp2    phi2 vss V = (v(loop_en)>0.6)*(v(r1)>0.6)*(v(r2)<0.6) ? v(vdd) : 0
Bp1    phi1 vss V = (v(loop_en)>0.6)*((v(ref)>0.6)*(v(r3)<0.6) < 0.5) ? v(vdd) : 0
Bp2b   phi2b vss V = v(vdd) - v(phi2)
Bp1b   phi1b vss V = v(vdd) - v(phi1)
.ends nonoverlap
