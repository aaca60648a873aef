* ------------------------------------------------------------------------------
* ctrl_ref.sp  Control limits, reset level and forcing switches
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 2 fF on the switch nodes. vmaster and vslave are loaded in
* the mssf, which they run to.

.subckt ctrl_ref vdd vss hold0 hold1 vmid vmaster vslave

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Vlo and Vhi keep the locked phase inside 0.15 pi to 0.85 pi at every
* corner. The slow corner, whose longer R1 C1 flattens the sampled curve,
* sets both, so the taps sit at 0.395 and 0.605 of vdd. One rppd string
* sets all three, so they follow vdd as the detector output does.

XRa  vlo   vss   vss rppd w=2u l=15.38u                      $ 2.02k, 0.395 of the string
XRb  vmid  vlo   vss rppd w=2u l=3.89u                       $ 0.54k
XRc  vhi   vmid  vss rppd w=2u l=3.89u                       $ 0.54k
XRd  vdd   vhi   vss rppd w=2u l=15.38u                      $ 2.02k, 0.28 mW in all

* ------------------------------------------------------------------------------
* Reset level decoupling
* ------------------------------------------------------------------------------
* Each master reset dumps up to 70 fC into vmid. The MOS capacitors hold the
* kick under 2 mV, and their short channels let them answer within the reset.

Mcn  vss   vmid  vss vss sg13_lv_nmos w=1700u l=1u ng=170   $ about 20 pF to vss
Mcp  vdd   vmid  vdd vdd sg13_lv_pmos w=1700u l=1u ng=170   $ about 20 pF to vdd

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------

Mh0p hold0b hold0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ static, minimum size
Mh0n hold0b hold0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold1 edges
* The last switches of both trees must open on complementary edges of one
* speed, or their charge is left on the slave at the release. The inverter
* drives the PMOS gates, and the always-on pass gate gives the NMOS gates
* the same delay.
Mh1p  hold1b hold1 vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=1
Mh1n  hold1b hold1 vss  vss sg13_lv_nmos w=2.4u l=0.13u ng=1
Mh1tp hold1d vss   hold1 vdd sg13_lv_pmos w=2.8u l=0.13u ng=1
Mh1tn hold1d vdd   hold1 vss sg13_lv_nmos w=1.4u l=0.13u ng=1

* lower branch select, code 01 only
Mlp1 lx     hold1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mlp2 lower  hold0b lx  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mln1 lower  hold1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mln2 lower  hold0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mlp3 lowerb lower  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mln3 lowerb lower  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Slave tree
* ------------------------------------------------------------------------------
* hold0 picks Vhi or Vmid on the upper branch and connects Vlo on the lower
* branch, and hold1 picks the branch. Code 00 leaves both branches open.
* The lower branch joins the slave only under code 01. Its node keeps Vlo
* from the self-test entries and would dump that charge onto the slave at
* the release from code 10.

Msn1 su    hold0  vhi   vss sg13_lv_nmos w=4u l=0.13u ng=2   $ 0.8 pF slave in 20 ns through two gates, slow corner
Msp1 su    hold0b vhi   vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn2 su    hold0b vmid  vss sg13_lv_nmos w=4u l=0.13u ng=2
Msp2 su    hold0  vmid  vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn3 sl    hold0  vlo   vss sg13_lv_nmos w=4u l=0.13u ng=2
Msp3 sl    hold0b vlo   vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn4 vslave hold1d su   vss sg13_lv_nmos w=8u l=0.13u ng=2   $ as wide as the PMOS, so their charges cancel
Msp4 vslave hold1b su   vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn5 vslave lower  sl   vss sg13_lv_nmos w=8u l=0.13u ng=2
Msp5 vslave lowerb sl   vdd sg13_lv_pmos w=8u l=0.13u ng=2

* release dummy
* The opening NMOS leaves electrons on the slave even with matched edges. A
* 1 um dummy on hold1b takes them back as it turns on.
Msd1 vslave hold1b vslave vss sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Master tree
* ------------------------------------------------------------------------------

Mmn1 mu    hold0  vhi   vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 0.35 pF master, half the slave gates
Mmp1 mu    hold0b vhi   vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn2 mu    hold0b vmid  vss sg13_lv_nmos w=1u l=0.13u ng=1
Mmp2 mu    hold0  vmid  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn3 ml    hold0  vlo   vss sg13_lv_nmos w=1u l=0.13u ng=1
Mmp3 ml    hold0b vlo   vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn4 vmaster hold1d mu  vss sg13_lv_nmos w=2u l=0.13u ng=1
Mmp4 vmaster hold1b mu  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn5 vmaster lower  ml  vss sg13_lv_nmos w=2u l=0.13u ng=1
Mmp5 vmaster lowerb ml  vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1 su     vss cparasitic c=2f
XCW2 sl     vss cparasitic c=2f
XCW3 mu     vss cparasitic c=2f
XCW4 ml     vss cparasitic c=2f
XCW5 vlo    vss cparasitic c=2f
XCW6 vhi    vss cparasitic c=2f

.ends ctrl_ref
