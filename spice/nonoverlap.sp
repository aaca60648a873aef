* ------------------------------------------------------------------------------
* nonoverlap.sp  Sampling, sharing and reset clocks for the MSSF
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 1 fF inside a gate, 2 fF between gates and 5 fF on the six
* lines that run to the mssf switches.

.subckt nonoverlap vdd vss ref loop_en phi1 phi1b phi2 phi2b rst rstb

* ------------------------------------------------------------------------------
* Input and delay line
* ------------------------------------------------------------------------------
* Every edge of the sequence is a tap of one inverter line whose stage
* lengths set the spacing, so the gaps and widths scale together over the
* corners and the order can never change. The line scales like the detector
* delay lines, which keeps the window centred on the delayed ref edge.

Mip1 refb  ref   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ input stage, about 2 fF at the pin
Min1 refb  ref   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mip2 k0    refb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Min2 k0    refb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

Mkp1  k1  k0  vdd vdd sg13_lv_pmos w=1u   l=0.155u ng=1  $ 35 to 60 ps a stage, set by length
Mkn1  k1  k0  vss vss sg13_lv_nmos w=0.5u l=0.155u ng=1
Mkp2  k2  k1  vdd vdd sg13_lv_pmos w=1u   l=0.155u ng=1
Mkn2  k2  k1  vss vss sg13_lv_nmos w=0.5u l=0.155u ng=1
Mkp3  k3  k2  vdd vdd sg13_lv_pmos w=1u   l=0.155u ng=1
Mkn3  k3  k2  vss vss sg13_lv_nmos w=0.5u l=0.155u ng=1
Mkp4  k4  k3  vdd vdd sg13_lv_pmos w=1u   l=0.155u ng=1
Mkn4  k4  k3  vss vss sg13_lv_nmos w=0.5u l=0.155u ng=1
Mkp5  k5  k4  vdd vdd sg13_lv_pmos w=1u   l=0.178u ng=1
Mkn5  k5  k4  vss vss sg13_lv_nmos w=0.5u l=0.178u ng=1
Mkp6  k6  k5  vdd vdd sg13_lv_pmos w=1u   l=0.178u ng=1
Mkn6  k6  k5  vss vss sg13_lv_nmos w=0.5u l=0.178u ng=1
Mkp7  k7  k6  vdd vdd sg13_lv_pmos w=1u   l=0.178u ng=1
Mkn7  k7  k6  vss vss sg13_lv_nmos w=0.5u l=0.178u ng=1
Mkp8  k8  k7  vdd vdd sg13_lv_pmos w=1u   l=0.178u ng=1
Mkn8  k8  k7  vss vss sg13_lv_nmos w=0.5u l=0.178u ng=1
Mkp9  k9  k8  vdd vdd sg13_lv_pmos w=1u   l=0.178u ng=1
Mkn9  k9  k8  vss vss sg13_lv_nmos w=0.5u l=0.178u ng=1
Mkp10 k10 k9  vdd vdd sg13_lv_pmos w=1u   l=0.13u  ng=1
Mkn10 k10 k9  vss vss sg13_lv_nmos w=0.5u l=0.13u  ng=1
Mkp11 k11 k10 vdd vdd sg13_lv_pmos w=1u   l=0.13u  ng=1
Mkn11 k11 k10 vss vss sg13_lv_nmos w=0.5u l=0.13u  ng=1
Mkp12 k12 k11 vdd vdd sg13_lv_pmos w=1u   l=0.13u  ng=1
Mkn12 k12 k11 vss vss sg13_lv_nmos w=0.5u l=0.13u  ng=1
Mkp13 k13 k12 vdd vdd sg13_lv_pmos w=1u   l=0.135u ng=1
Mkn13 k13 k12 vss vss sg13_lv_nmos w=0.5u l=0.135u ng=1
Mkp14 k14 k13 vdd vdd sg13_lv_pmos w=1u   l=0.135u ng=1
Mkn14 k14 k13 vss vss sg13_lv_nmos w=0.5u l=0.135u ng=1
Mkp15 k15 k14 vdd vdd sg13_lv_pmos w=1u   l=0.135u ng=1
Mkn15 k15 k14 vss vss sg13_lv_nmos w=0.5u l=0.135u ng=1
Mkp16 k16 k15 vdd vdd sg13_lv_pmos w=1u   l=0.135u ng=1
Mkn16 k16 k15 vss vss sg13_lv_nmos w=0.5u l=0.135u ng=1
Mkp17 k17 k16 vdd vdd sg13_lv_pmos w=1u   l=0.135u ng=1
Mkn17 k17 k16 vss vss sg13_lv_nmos w=0.5u l=0.135u ng=1
Mkp18 k18 k17 vdd vdd sg13_lv_pmos w=1u   l=0.135u ng=1
Mkn18 k18 k17 vss vss sg13_lv_nmos w=0.5u l=0.135u ng=1
Mkp19 k19 k18 vdd vdd sg13_lv_pmos w=1u   l=0.135u ng=1
Mkn19 k19 k18 vss vss sg13_lv_nmos w=0.5u l=0.135u ng=1
Mkp20 k20 k19 vdd vdd sg13_lv_pmos w=1u   l=0.215u ng=1
Mkn20 k20 k19 vss vss sg13_lv_nmos w=0.5u l=0.215u ng=1
Mkp21 k21 k20 vdd vdd sg13_lv_pmos w=1u   l=0.215u ng=1
Mkn21 k21 k20 vss vss sg13_lv_nmos w=0.5u l=0.215u ng=1

* ------------------------------------------------------------------------------
* Phase gates
* ------------------------------------------------------------------------------
* Each gate output is low while its phase is on: phi2 from k4 to k9, rst
* from k12 to k19, and phi1 off from k0 to k21. With loop_en low every phase
* stays off and the filter holds.

* phi2
Mgp1 g2    k4    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mgp2 g2    k9    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mgp3 g2    loop_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mgn1 g2    k4    gn1 vss sg13_lv_nmos w=3u   l=0.13u ng=1  $ series triple
Mgn2 gn1   k9    gn2 vss sg13_lv_nmos w=3u   l=0.13u ng=1
Mgn3 gn2   loop_en vss vss sg13_lv_nmos w=3u   l=0.13u ng=1

* rst
Mhp1 g3    k12   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mhp2 g3    k19   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mhp3 g3    loop_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mhn1 g3    k12   hn1 vss sg13_lv_nmos w=3u   l=0.13u ng=1  $ series triple
Mhn2 hn1   k19   hn2 vss sg13_lv_nmos w=3u   l=0.13u ng=1
Mhn3 hn2   loop_en vss vss sg13_lv_nmos w=3u   l=0.13u ng=1

* phi1, window wn = not (k0 and not k21)
Mwp1 wn    k0    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mwp2 wn    k21   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mwn1 wn    k0    wn1 vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ series pair
Mwn2 wn1   k21   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
Mfp1 g1    wn    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mfp2 g1    loop_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Mfn1 g1    wn    fn1 vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ series pair
Mfn2 fn1   loop_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* Each gate output is buffered once, then the true line passes an inverter
* and the complement an always-on transmission gate of the same delay, so
* each pair switches within a few picoseconds of itself.

* phi1
Mxp1 x1    g1    vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1
Mxn1 x1    g1    vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
Mpa1 u1    x1    vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1
Mna1 u1    x1    vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
Mpt1 v1    vss   x1  vdd sg13_lv_pmos w=2.8u l=0.13u ng=1  $ always on, matches the inverter above
Mnt1 v1    vdd   x1  vss sg13_lv_nmos w=1.4u l=0.13u ng=1
Mpc1 phi1  u1    vdd vdd sg13_lv_pmos w=12u  l=0.13u ng=2  $ phi1 switch 10u/20u with wire, about 50 fF a line
Mnc1 phi1  u1    vss vss sg13_lv_nmos w=6u   l=0.13u ng=1
Mpb1 phi1b v1    vdd vdd sg13_lv_pmos w=12u  l=0.13u ng=2
Mnb1 phi1b v1    vss vss sg13_lv_nmos w=6u   l=0.13u ng=1

* phi2
Mxp2 x2    g2    vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1
Mxn2 x2    g2    vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
Mpa2 u2    x2    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2
Mna2 u2    x2    vss vss sg13_lv_nmos w=4u   l=0.13u ng=1
Mpt2 v2    vss   x2  vdd sg13_lv_pmos w=5u   l=0.13u ng=1
Mnt2 v2    vdd   x2  vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Mpc2 phi2  u2    vdd vdd sg13_lv_pmos w=28u  l=0.13u ng=4  $ sharing switch 36u/42u, about 90 fF a line
Mnc2 phi2  u2    vss vss sg13_lv_nmos w=14u  l=0.13u ng=2
Mpb2 phi2b v2    vdd vdd sg13_lv_pmos w=28u  l=0.13u ng=4
Mnb2 phi2b v2    vss vss sg13_lv_nmos w=14u  l=0.13u ng=2

* rst
Mxp3 x3    g3    vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=1
Mxn3 x3    g3    vss vss sg13_lv_nmos w=3u   l=0.13u ng=1
Mpa3 u3    x3    vdd vdd sg13_lv_pmos w=14u  l=0.13u ng=2
Mna3 u3    x3    vss vss sg13_lv_nmos w=7u   l=0.13u ng=1
Mpt3 v3    vss   x3  vdd sg13_lv_pmos w=8u   l=0.13u ng=2
Mnt3 v3    vdd   x3  vss sg13_lv_nmos w=4u   l=0.13u ng=1
Mpc3 rst   u3    vdd vdd sg13_lv_pmos w=48u  l=0.13u ng=6  $ reset switches 56u/66u, about 130 fF a line
Mnc3 rst   u3    vss vss sg13_lv_nmos w=24u  l=0.13u ng=4
Mpb3 rstb  v3    vdd vdd sg13_lv_pmos w=48u  l=0.13u ng=6
Mnb3 rstb  v3    vss vss sg13_lv_nmos w=24u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  refb  vss cparasitic c=2f
XCW2  k0    vss cparasitic c=2f
XCW3  k4    vss cparasitic c=1f
XCW4  k9    vss cparasitic c=1f
XCW5  k12   vss cparasitic c=1f
XCW6  k19   vss cparasitic c=1f
XCW7  k21   vss cparasitic c=1f
XCW8  wn    vss cparasitic c=1f
XCW9  g1    vss cparasitic c=2f
XCW10 g2    vss cparasitic c=2f
XCW11 g3    vss cparasitic c=2f
XCW12 u1    vss cparasitic c=1f
XCW24 x1    vss cparasitic c=1f
XCW25 x2    vss cparasitic c=1f
XCW26 x3    vss cparasitic c=1f
XCW13 v1    vss cparasitic c=1f
XCW14 u2    vss cparasitic c=1f
XCW15 v2    vss cparasitic c=1f
XCW16 u3    vss cparasitic c=1f
XCW17 v3    vss cparasitic c=1f
XCW18 phi1  vss cparasitic c=5f
XCW19 phi1b vss cparasitic c=5f
XCW20 phi2  vss cparasitic c=5f
XCW21 phi2b vss cparasitic c=5f
XCW22 rst   vss cparasitic c=5f
XCW23 rstb  vss cparasitic c=5f

* ------------------------------------------------------------------------------
* Operating point hint
* ------------------------------------------------------------------------------
* The cell settles with ref low and loop_en high. Without the hint the
* 22-stage line needs gmin stepping, which costs seconds in every deck that
* holds this cell.

.nodeset v(refb)=1.2 v(k0)=0 v(k1)=1.2 v(k2)=0 v(k3)=1.2 v(k4)=0 v(k5)=1.2 v(k6)=0 v(k7)=1.2 v(k8)=0 v(k9)=1.2 v(k10)=0
+ v(k11)=1.2 v(k12)=0 v(k13)=1.2 v(k14)=0 v(k15)=1.2 v(k16)=0 v(k17)=1.2 v(k18)=0 v(k19)=1.2 v(k20)=0 v(k21)=1.2 v(wn)=1.2
+ v(g1)=0 v(x1)=1.2 v(u1)=0 v(v1)=1.2 v(phi1)=1.2 v(phi1b)=0 v(g2)=1.2 v(x2)=0 v(u2)=1.2 v(v2)=0 v(phi2)=0 v(phi2b)=1.2
+ v(g3)=1.2 v(x3)=0 v(u3)=1.2 v(v3)=0 v(rst)=0 v(rstb)=1.2

.ends nonoverlap
