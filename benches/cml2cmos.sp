cml2cmos bench: duty, edges and power at 1.4 and 2.2 GHz
* ------------------------------------------------------------------------------
* cml2cmos.sp  Converter bench behind cml_div2 at 1.4 and 2.2 GHz
* ------------------------------------------------------------------------------

* supplies
vcc     vcc    0  {vcc}
vdd     vdd    0  {vdd}
vcc1    vcc1   0  {vcc}
vdd1    vdd1   0  {vdd}
vcc2    vcc2   0  {vcc}
vdd2    vdd2   0  {vdd}

* bias currents
idiv1   vcc    dbias1 50u
idiv2   vcc    dbias2 50u
iref1   vcc    bias1  50u
iref2   vcc    bias2  50u
rref1   bias1  ref1   1k
rref2   bias2  ref2   1k

* dividers from the vco follower's common mode and swing
vinp1   sp1    0  sin(1.5  0.2 2.8g)
vinn1   sn1    0  sin(1.5 -0.2 2.8g)
vinp2   sp2    0  sin(1.5  0.2 4.4g)
vinn2   sn2    0  sin(1.5 -0.2 4.4g)
rinp1   sp1    ip1  50
rinn1   sn1    in1  50
rinp2   sp2    ip2  50
rinn2   sn2    in2  50
xd1     vcc 0 dbias1 ip1 in1 dp1 dn1 cml_div2
xd2     vcc 0 dbias2 ip2 in2 dp2 dn2 cml_div2

* converters under test
xc1     vcc1 vdd1 0 ref1 dp1 dn1 ck1 cml2cmos
xc2     vcc2 vdd2 0 ref2 dp2 dn2 ck2 cml2cmos

* counter and monitor clock load, sized as the kit's smallest inverter
cck1    ck1    0  10f
cck2    ck2    0  10f
xmln1   lo1    ck1 0   0   sg13_lv_nmos w=0.74u l=0.13u ng=1
xmlp1   lo1    ck1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmln2   lo2    ck2 0   0   sg13_lv_nmos w=0.74u l=0.13u ng=1
xmlp2   lo2    ck2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* measurement aids
bhigh1  h1  0  v = v(ck1) > {vdd} / 2 ? 100 : 0
bhigh2  h2  0  v = v(ck2) > {vdd} / 2 ? 100 : 0
* The rise and fall aids average to the 10 to 90 % edge time in ps.
brise1  r1  0  v = v(ck1) > 0.1 * {vdd} && v(ck1) < 0.9 * {vdd} && ddt(v(ck1)) > 0 ? 1e12 / 1.4g : 0
bfall1  f1  0  v = v(ck1) > 0.1 * {vdd} && v(ck1) < 0.9 * {vdd} && ddt(v(ck1)) < 0 ? 1e12 / 1.4g : 0
bpw2    pw2 0  v = -1000 * (i(vdd2) * {vdd} + i(vcc2) * {vcc})

.tran 1p 16n 0 1p

* figures
.meas tran duty_1g4_pct avg v(h1) from=5n to='5n + 10 / 1.4g'
.meas tran duty_2g2_pct avg v(h2) from=5n to='5n + 20 / 2.2g'
.meas tran rise_ps      avg v(r1) from=5n to='5n + 10 / 1.4g'
.meas tran fall_ps      avg v(f1) from=5n to='5n + 10 / 1.4g'
.meas tran power_mw     avg v(pw2) from=5n to='5n + 20 / 2.2g'

.end
