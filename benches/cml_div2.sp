cml_div2 bench: divide by two at 2.8 and 4.4 GHz, Vce and power
* ------------------------------------------------------------------------------
* cml_div2.sp  Divider bench at 2.8 and 4.4 GHz into cml2cmos
* ------------------------------------------------------------------------------

* supplies
vcc     vcc    0  {vcc}
vdd     vdd    0  {vdd}
vcc1    vcc1   0  {vcc}
vcc2    vcc2   0  {vcc}

* bias currents
iref1   vcc    bias1  50u
iref2   vcc    bias2  50u
rref1   bias1  ref1   1k
rref2   bias2  ref2   1k
iload1  vcc    lbias1 50u
iload2  vcc    lbias2 50u

* clock pairs with the vco follower's common mode and swing
vinp1   sp1    0  sin(1.5  0.2 2.8g)
vinn1   sn1    0  sin(1.5 -0.2 2.8g)
vinp2   sp2    0  sin(1.5  0.2 4.4g)
vinn2   sn2    0  sin(1.5 -0.2 4.4g)
rinp1   sp1    ip1  50
rinn1   sn1    in1  50
rinp2   sp2    ip2  50
rinn2   sn2    in2  50

* dividers under test
xd1     vcc1 0 ref1 ip1 in1 op1 on1 cml_div2
xd2     vcc2 0 ref2 ip2 in2 op2 on2 cml_div2

* converter loads
xl1     vcc vdd 0 lbias1 op1 on1 ck1 cml2cmos
xl2     vcc vdd 0 lbias2 op2 on2 ck2 cml2cmos
cck1    ck1    0  10f
cck2    ck2    0  10f

* measurement aids
.func vceon(c, b, e) = '(b - e > 0.7) ? (c - e) : 0'
bdiff1  d1  0  v = v(op1) - v(on1)
bdiff2  d2  0  v = v(op2) - v(on2)
bmv1    mv1 0  v = 1000 * v(op1)
bpw1    pw1 0  v = -1000 * i(vcc1) * {vcc}
bv1     v1  0  v = vceon(v(ref1), v(ref1), v(xd1.er))
bv2     v2  0  v = max(v(v1),  vceon(v(xd1.mn),  v(on1),    v(xd1.mde)))
bv3     v3  0  v = max(v(v2),  vceon(v(xd1.mp),  v(op1),    v(xd1.mde)))
bv4     v4  0  v = max(v(v3),  vceon(v(xd1.mn),  v(xd1.mp), v(xd1.mle)))
bv5     v5  0  v = max(v(v4),  vceon(v(xd1.mp),  v(xd1.mn), v(xd1.mle)))
bv6     v6  0  v = max(v(v5),  vceon(v(xd1.mde), v(xd1.cp), v(xd1.mt)))
bv7     v7  0  v = max(v(v6),  vceon(v(xd1.mle), v(xd1.cn), v(xd1.mt)))
bv8     v8  0  v = max(v(v7),  vceon(v(xd1.mt),  v(ref1),   v(xd1.mte)))
bv9     v9  0  v = max(v(v8),  vceon(v(on1),     v(xd1.mp), v(xd1.sde)))
bv10    v10 0  v = max(v(v9),  vceon(v(op1),     v(xd1.mn), v(xd1.sde)))
bv11    v11 0  v = max(v(v10), vceon(v(on1),     v(op1),    v(xd1.sle)))
bv12    v12 0  v = max(v(v11), vceon(v(op1),     v(on1),    v(xd1.sle)))
bv13    v13 0  v = max(v(v12), vceon(v(xd1.sde), v(xd1.cn), v(xd1.st)))
bv14    v14 0  v = max(v(v13), vceon(v(xd1.sle), v(xd1.cp), v(xd1.st)))
bvce    vce 0  v = max(v(v14), vceon(v(xd1.st),  v(ref1),   v(xd1.ste)))

.tran 1p 13n 0 1p

* figures
.meas tran vce_max_v    max v(vce) from=3n to=13n
.meas tran tout_2g8     trig v(d1) val=0 rise=5 targ v(d1) val=0 rise=15
.meas tran ratio_2g8    param='tout_2g8 * 2.8g / 10'
.meas tran tout_4g4     trig v(d2) val=0 rise=8 targ v(d2) val=0 rise=23
.meas tran ratio_4g4    param='tout_4g4 * 4.4g / 15'
.meas tran swing_mv     pp v(mv1) from=4n to=13n
.meas tran power_mw     avg v(pw1) from=3n to=13n

.end
