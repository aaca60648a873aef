* ------------------------------------------------------------------------------
* nonoverlap.sp  Two-phase sampling clocks for the master-slave filter
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 1 fF inside a gate, 2 fF between gates and 5 fF on the
* phase lines that run to the mssf switches.

.subckt nonoverlap vdd vss ref loop_en phi1 phi1b phi2 phi2b

* ------------------------------------------------------------------------------
* Window pulse
* ------------------------------------------------------------------------------
* w is high for about 0.5 ns after each rising ref edge. The whole phi1 gap
* must stay within 0.15 pi of the XOR edge, or the master loses part of the
* shortest XOR pulse and Kpd drops at the lock range ends.

Mip1 refb  ref   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ input stage, about 2 fF at the pin
Min1 refb  ref   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mip2 refp  refb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Min2 refp  refb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pulse width delay
Mdp1 d1    refp  vdd vdd sg13_lv_pmos w=0.5u l=0.55u ng=1  $ long channel for about 0.3 ns a stage
Mdn1 d1    refp  vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1
Mdp2 refd  d1    vdd vdd sg13_lv_pmos w=0.5u l=0.55u ng=1
Mdn2 refd  d1    vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1

* w = refp and not refd
Mwp1 wn    refb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ series pair, twice the inverter width
Mwp2 w     refd  wn  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mwn1 w     refb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mwn2 w     refd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mwp3 wb    w     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ minimum inverter
Mwn3 wb    w     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* loop enable
Mep  enb   loop_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ static, minimum size
Men  enb   loop_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Cross-coupled phase gates
* ------------------------------------------------------------------------------
* Each phase waits for the other to fall and pass one long-channel inverter,
* so both gaps hold whatever the pulse width.

* phi2 = w and not delayed phi1 and loop_en
Mtp1 tn1   enb   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1  $ series triple
Mtp2 tn2   p1d   tn1 vdd sg13_lv_pmos w=3u   l=0.13u ng=1
Mtp3 t2    wb    tn2 vdd sg13_lv_pmos w=3u   l=0.13u ng=1
Mtn1 t2    enb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mtn2 t2    p1d   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mtn3 t2    wb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* phi1 = not w and not delayed phi2 and loop_en
Msp1 sn1   enb   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1  $ series triple
Msp2 sn2   p2d   sn1 vdd sg13_lv_pmos w=3u   l=0.13u ng=1
Msp3 t1    w     sn2 vdd sg13_lv_pmos w=3u   l=0.13u ng=1
Msn1 t1    enb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Msn2 t1    p2d   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Msn3 t1    w     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gap delays
Mgp1 p1d   phi1b vdd vdd sg13_lv_pmos w=0.6u l=0.2u  ng=1  $ sized for 100 ps at the fast corner
Mgn1 p1d   phi1b vss vss sg13_lv_nmos w=0.4u l=0.2u  ng=1
Mgp2 p2d   phi2b vdd vdd sg13_lv_pmos w=0.6u l=0.2u  ng=1
Mgn2 p2d   phi2b vss vss sg13_lv_nmos w=0.4u l=0.2u  ng=1

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* Each line drives one transmission gate and its dummy, about 25 fF with wire.

Mbp1 phi1b t1    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ 25 fF at about 40 ps on phi1, 45 fF on phi2
Mbn1 phi1b t1    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
Mbp2 phi1  phi1b vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mbn2 phi1  phi1b vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
Mbp3 phi2b t2    vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2
Mbn3 phi2b t2    vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
Mbp4 phi2  phi2b vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2
Mbn4 phi2  phi2b vss vss sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  refb  vss cparasitic c=2f
XCW2  refp  vss cparasitic c=2f
XCW3  d1    vss cparasitic c=2f
XCW4  refd  vss cparasitic c=2f
XCW5  wn    vss cparasitic c=1f
XCW6  w     vss cparasitic c=2f
XCW7  wb    vss cparasitic c=2f
XCW8  enb   vss cparasitic c=2f
XCW9  tn1   vss cparasitic c=1f
XCW10 tn2   vss cparasitic c=1f
XCW11 t2    vss cparasitic c=2f
XCW12 sn1   vss cparasitic c=1f
XCW13 sn2   vss cparasitic c=1f
XCW14 t1    vss cparasitic c=2f
XCW15 p1d   vss cparasitic c=2f
XCW16 p2d   vss cparasitic c=2f
XCW17 phi1  vss cparasitic c=5f
XCW18 phi1b vss cparasitic c=5f
XCW19 phi2  vss cparasitic c=5f
XCW20 phi2b vss cparasitic c=5f

.ends nonoverlap
