* ------------------------------------------------------------------------------
* mssf.sp  Integrate-and-dump master, sampling switch and slave bank
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 1 to 2 fF on the inner nodes and 5 fF on vmaster and vctrl,
* which run to the reference switches and the V2I.

.subckt mssf vdd vss xo phi1 phi1b phi2 phi2b rst rstb vmid t0 t1 t2 vmaster vctrl

* ------------------------------------------------------------------------------
* Master input network
* ------------------------------------------------------------------------------
* Ra discharges and, with Rb switched in while xo is high, charges the master
* 1.7 times faster than it discharges (14 and 25 ns at tt). That cancels the
* exponential weighting that a plain RC gives the later fb edges. Rs then
* centres the sampled curve on Vmid. Rb hangs from vdd through its own
* switch, so no slow node lies between the detector and the master. All three
* are rppd, so the curve keeps its shape over the corners.

XRa  xo    m     vss rppd w=0.5u l=136.2u                    $ 69.5k
XRb  vdd   nb    vss rppd w=0.5u l=117.6u                    $ 60k
XRs  vmaster rsb vss rppd w=0.5u l=278.5u                    $ 142k
Mrs  rsb   phi1  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ opens Rs in hold, so the forced master is not loaded

Mxp  xob   xo    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ complement for the Rb switch
Mxn  xob   xo    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
Mxtp xod   vss   xo  vdd sg13_lv_pmos w=1.4u l=0.13u ng=1    $ always on, delay of the inverter above
Mxtn xod   vdd   xo  vss sg13_lv_nmos w=0.7u l=0.13u ng=1
Mbn  nb    xod   m   vss sg13_lv_nmos w=2u   l=0.13u ng=1    $ 4k at mid-rail, slow corner, small against Rb
Mbp  nb    xob   m   vdd sg13_lv_pmos w=3u   l=0.13u ng=1    $ gate charge cancels the NMOS's

* ------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------

Mn1  vmaster phi1  m     vss sg13_lv_nmos w=10u  l=0.13u ng=2  $ 650 ohm at mid-rail, slow corner, keeps node m fast
Mp1  vmaster phi1b m     vdd sg13_lv_pmos w=20u  l=0.13u ng=4
XC1  vmaster vss   cap_cmim w=13.4u l=13.4u                      $ 0.27 pF, 0.44 pF with the switches and the wells' junctions at zero bias

* reset to Vmid
* Every PMOS switch that works at mid-rail (reset and sharing) sits in an
* n-well tied to Vmid instead of vdd. With no source-to-well bias its |Vth|
* falls, which at ss, -40 C and 1.14 V, where neither half of a pair has much
* overdrive at mid-rail, makes it about 6 times stronger. Vmid is a stiff,
* decoupled node, so the well's edges couple there and not into the held
* slave. A terminal at most 0.12 V (Vhi) above Vmid leaks about 2 nA into
* the well at 125 C, 0.1 mV of droop a period on the smallest slave.
Mrn  vmaster rst   vmid  vss sg13_lv_nmos w=48u  l=0.13u ng=8  $ with Mrp 150 ohm at mid-rail at slow, 500 ohm at ss and -40 C
Mrp  vmaster rstb  vmid  vmid sg13_lv_pmos w=56u  l=0.13u ng=8  $ its charge cancels the NMOS's at mid-rail

* Node m is reset with the master. It holds about 40 fF of switch junction
* and resistor end, and would otherwise carry the last sample into the next
* period.
Mmn  m       rst   vmid  vss sg13_lv_nmos w=8u   l=0.13u ng=2
Mmp  m       rstb  vmid  vmid sg13_lv_pmos w=10u  l=0.13u ng=2

* ------------------------------------------------------------------------------
* Sampling switch
* ------------------------------------------------------------------------------
* Mid-rail leaves either half little overdrive, so the pair is wide enough to
* finish the sharing into the largest slave to 99 % in the 0.34 ns phi2 of
* the slow corner. At ss, -40 C and 1.14 V it reaches only 79 % in a 0.29 ns
* phi2; wider pairs move the switch charge or C1 at tt (failure note 115).

Mn2  vctrl phi2  vmaster vss sg13_lv_nmos w=36u  l=0.13u ng=6  $ with Mp2 200 ohm at mid-rail at slow, 660 ohm at ss and -40 C
Mp2  vctrl phi2b vmaster vmid sg13_lv_pmos w=42u  l=0.13u ng=6  $ its charge cancels the NMOS's at mid-rail; well at Vmid

* ------------------------------------------------------------------------------
* Slave bank
* ------------------------------------------------------------------------------
* Seven graded elements switched in as a thermometer code, so the update
* falls in even steps from code 0 (smallest slave) to code 7. An idle
* element keeps its plate at vctrl through a PMOS tie, so the plate never
* drifts and the idle element loads vctrl only with its switch junctions.

XC2  vctrl vss   cap_cmim w=4.19u l=4.19u                   $ 27 fF, 0.14 pF with the switches, plus the V2I gate
XCe1 vctrl s1    cap_cmim w=5.36u  l=5.36u                  $ 44 fF
XCe2 vctrl s2    cap_cmim w=5.72u  l=5.72u                  $ 50 fF
XCe3 vctrl s3    cap_cmim w=6.32u  l=6.32u                  $ 61 fF
XCe4 vctrl s4    cap_cmim w=6.97u  l=6.97u                  $ 74 fF
XCe5 vctrl s5    cap_cmim w=7.86u  l=7.86u                  $ 94 fF
XCe6 vctrl s6    cap_cmim w=8.89u  l=8.89u                  $ 120 fF
XCe7 vctrl s7    cap_cmim w=10.18u l=10.18u                 $ 157 fF

* element switches, Ron C near 20 ps
Ms1  s1    e1    vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
Ms2  s2    e2    vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
Ms3  s3    e3    vss vss sg13_lv_nmos w=2.9u l=0.13u ng=1
Ms4  s4    e4    vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1
Ms5  s5    e5    vss vss sg13_lv_nmos w=4.4u l=0.13u ng=2
Ms6  s6    e6    vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
Ms7  s7    e7    vss vss sg13_lv_nmos w=7.7u l=0.13u ng=2

* idle ties
* A freed plate must reach vctrl before the loop is released two periods
* later, or the rest of its swing reaches the floating slave through the
* plate's junctions. 2 um brings the largest plate there at tt and fast.
Mk1  s1    e1    vctrl vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mk2  s2    e2    vctrl vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mk3  s3    e3    vctrl vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mk4  s4    e4    vctrl vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mk5  s5    e5    vctrl vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mk6  s6    e6    vctrl vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mk7  s7    e7    vctrl vdd sg13_lv_pmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Thermometer decode
* ------------------------------------------------------------------------------
* Element j is on for code t2 t1 t0 >= j. Static, minimum size.

* e1 = t0 or t1 or t2
Mdp1a f1a   t2    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdp1b f1b   t1    f1a  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdp1c e1n   t0    f1b  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdn1a e1n   t2    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mdn1b e1n   t1    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mdn1c e1n   t0    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* e2 = t1 or t2
Mdp2a f2a   t2    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdp2b e2n   t1    f2a  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdn2a e2n   t2    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mdn2b e2n   t1    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* e3 = t2 or (t1 and t0)
Mdp3a f3a   t2    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdp3b e3n   t1    f3a  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdp3c e3n   t0    f3a  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdn3a e3n   t2    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mdn3b e3n   t1    f3b  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mdn3c f3b   t0    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* e4 = t2
Mdp4a e4n   t2    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mdn4a e4n   t2    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* e5 = t2 and (t1 or t0)
Mdp5a e5n   t2    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mdp5b e5n   t1    f5a  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdp5c f5a   t0    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mdn5a e5n   t2    f5b  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mdn5b f5b   t1    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mdn5c f5b   t0    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* e6 = t2 and t1
Mdp6a e6n   t2    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mdp6b e6n   t1    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mdn6a e6n   t2    f6a  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mdn6b f6a   t1    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* e7 = t2 and t1 and t0
Mdp7a e7n   t2    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mdp7b e7n   t1    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mdp7c e7n   t0    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mdn7a e7n   t2    f7a  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Mdn7b f7a   t1    f7b  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Mdn7c f7b   t0    vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* output inverters
Mep1 e1    e1n   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Men1 e1    e1n   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mep2 e2    e2n   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Men2 e2    e2n   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mep3 e3    e3n   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Men3 e3    e3n   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mep4 e4    e4n   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Men4 e4    e4n   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mep5 e5    e5n   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Men5 e5    e5n   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mep6 e6    e6n   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Men6 e6    e6n   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mep7 e7    e7n   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Men7 e7    e7n   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1 m       vss cparasitic c=2f
XCW2 nb      vss cparasitic c=1f
XCW3 xob     vss cparasitic c=1f
XCW6 xod     vss cparasitic c=1f
XCW7 rsb     vss cparasitic c=1f
XCW4 vmaster vss cparasitic c=5f
XCW5 vctrl   vss cparasitic c=5f

.ends mssf
