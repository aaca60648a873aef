* ------------------------------------------------------------------------------
* mssf.sp  Master-slave sampling filter with a trimmed slave bank
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 2 fF on the switch nodes and 5 fF on vmaster and vctrl,
* which run to capacitor banks and to other blocks.

.subckt mssf vdd vss xo phi1 phi1b phi2 phi2b t0 t1 t2 vmaster vctrl

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------

XR1  xo    xr    vss rppd w=0.5u l=33.6u                     $ 17.2k, R1 C1 near 10 ns with the XOR drive
Mn1  vmaster phi1  xr  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ about 1k, small against R1
Mp1  vmaster phi1b xr  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XC1  vmaster vss   cap_cmim w=18u l=18u                      $ 0.5 pF, kT/C negligible

* ------------------------------------------------------------------------------
* Sampling switch
* ------------------------------------------------------------------------------
* The complementary halves cancel most of each other's channel charge.
* Half-size dummies are left out, because phi2 and phi2b do not switch at the
* same instant and the dummies then doubled the ripple in a one-copy run.

Mn2  vctrl phi2  vmaster vss sg13_lv_nmos w=6u   l=0.13u ng=2  $ sharing about 70 % complete in a 0.3 ns phi2
Mp2  vctrl phi2b vmaster vdd sg13_lv_pmos w=12u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* Slave bank
* ------------------------------------------------------------------------------
* The fixed part sets alpha near 0.85 at code 0 with a 35 fF v2i gate and wire
* on vctrl. A larger fixed part (alpha 0.7) left the loop ringing for 50 periods. An active bit grounds its bottom plate. An idle bit ties its bottom
* plate to vctrl, because a floating plate would drift to vss through the
* leakage of the off switch, most of all when hot, and the idle capacitor
* would then load vctrl at low frequency.

XC2  vctrl vss   cap_cmim w=4.5u  l=4.5u                     $ 30 fF fixed
XCb0 vctrl s0    cap_cmim w=7.7u  l=7.7u                     $ 90 fF, 0.18 C1
XCb1 vctrl s1    cap_cmim w=10.9u l=10.9u                    $ 180 fF
XCb2 vctrl s2    cap_cmim w=15.4u l=15.4u                    $ 360 fF

* bit switches
Ms0  s0    t0    vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ Ron C below 0.1 ns, so the bit shares within phi2
Ms1  s1    t1    vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Ms2  s2    t2    vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* idle ties
Mi0p t0b   t0    vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ static, minimum size
Mi0n t0b   t0    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mi1p t1b   t1    vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mi1n t1b   t1    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mi2p t2b   t2    vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mi2n t2b   t2    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mt0n s0    t0b   vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ carries only the switch leakage
Mt0p s0    t0    vctrl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mt1n s1    t1b   vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mt1p s1    t1    vctrl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mt2n s2    t2b   vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mt2p s2    t2    vctrl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1 xr      vss cparasitic c=2f
XCW2 vmaster vss cparasitic c=5f
XCW3 vctrl   vss cparasitic c=5f

.ends mssf
