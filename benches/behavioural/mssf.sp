* ------------------------------------------------------------------------------
* mssf.sp  Behavioural stand-in for the master-slave sampling filter
* ------------------------------------------------------------------------------
.subckt mssf vdd vss xo phi1 phi1b phi2 phi2b t0 t1 t2 vmaster vctrl
R1     xo rm 20k
S1     rm vmaster phi1 vss samplesw
C1     vmaster vss 0.5p
S2     vmaster vctrl phi2 vss samplesw
C2     vctrl vss 0.25p
Ct0    vctrl c0 0.125p
Ct1    vctrl c1 0.25p
Ct2    vctrl c2 0.5p
St0    c0 vss t0 vss samplesw
St1    c1 vss t1 vss samplesw
St2    c2 vss t2 vss samplesw
Rc0    c0 vss 1g
Rc1    c1 vss 1g
Rc2    c2 vss 1g
.model samplesw sw vt=0.6 vh=0.05 ron=500 roff=1e13
.ends mssf
