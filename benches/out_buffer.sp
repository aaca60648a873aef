out_buffer bench: swing into 200 fF at 2.8 and 3.4 GHz, Vce and power
* ------------------------------------------------------------------------------
* out_buffer.sp  Output buffer bench into 200 fF per side
* ------------------------------------------------------------------------------

* supplies
vcc     vcc    0  {vcc}
vcc1    vcc1   0  {vcc}
vcc2    vcc2   0  {vcc}

* bias currents
iref1   vcc    bias1  50u
iref2   vcc    bias2  50u
rref1   bias1  ref1   1k
rref2   bias2  ref2   1k

* clock pairs with the vco follower's common mode and swing
vinp1   sp1    0  sin(1.5  0.2 2.8g)
vinn1   sn1    0  sin(1.5 -0.2 2.8g)
vinp2   sp2    0  sin(1.5  0.2 3.4g)
vinn2   sn2    0  sin(1.5 -0.2 3.4g)
rinp1   sp1    ip1  50
rinn1   sn1    in1  50
rinp2   sp2    ip2  50
rinn2   sn2    in2  50

* buffers under test
xb1     vcc1 0 ref1 ip1 in1 op1 on1 out_buffer
xb2     vcc2 0 ref2 ip2 in2 op2 on2 out_buffer

* pad and route load
clp1    op1    0  200f
cln1    on1    0  200f
clp2    op2    0  200f
cln2    on2    0  200f

* measurement aids
.func vceon(c, b, e) = '(b - e > 0.7) ? (c - e) : 0'
bv1     v1  0  v = vceon(v(ref1), v(ref1), v(xb1.er))
bv2     v2  0  v = max(v(v1), vceon(v(on1),    v(xb1.bp), v(xb1.et)))
bv3     v3  0  v = max(v(v2), vceon(v(op1),    v(xb1.bn), v(xb1.et)))
bv4     v4  0  v = max(v(v3), vceon(v(xb1.et), v(ref1),   v(xb1.et1)))
bmv1    mv1 0  v = 1000 * v(op1)
bmv2    mv2 0  v = 1000 * v(op2)
bpw1    pw1 0  v = -1000 * i(vcc1) * {vcc}
bvce    vce 0  v = max(v(v4), vceon(v(xb1.et), v(ref1),   v(xb1.et2)))

.tran 1p 8n 0 1p

* figures
.meas tran vce_max_v    max v(vce) from=3n to=8n
.meas tran swing_mv     pp v(mv1) from=4n to=8n
.meas tran swing_3g4_mv pp v(mv2) from=4n to=8n
.meas tran power_mw     avg v(pw1) from=3n to=8n

.end
