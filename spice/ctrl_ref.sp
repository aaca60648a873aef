* ------------------------------------------------------------------------------
* ctrl_ref.sp  Control limits and forcing switches for master and slave
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 2 fF on the switch nodes and 5 fF on the outputs.

.subckt ctrl_ref vdd vss hold0 hold1 vmid vmaster vslave

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Segments of 3, 7, 7 and 3 units of 256 ohm, with the head resistance of
* each rppd counted in its length.

XRa  vlo   vss   vss rppd w=1u l=2.77u                       $ 768 ohm, 3 units
XRb  vmid  vlo   vss rppd w=1u l=6.83u                       $ 1.79k, 7 units
XRc  vhi   vmid  vss rppd w=1u l=6.83u                       $ 1.79k, 7 units
XRd  vdd   vhi   vss rppd w=1u l=2.77u                       $ 768 ohm, 3 units, 0.28 mW in all

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------

Mh0p hold0b hold0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ static, minimum size
Mh0n hold0b hold0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Mh1p hold1b hold1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Mh1n hold1b hold1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Slave tree
* ------------------------------------------------------------------------------
* hold0 picks Vhi or Vmid on the upper branch and connects Vlo on the lower
* branch, and hold1 picks the branch. Code 00 leaves the lower branch open.

Msn1 su    hold0  vhi   vss sg13_lv_nmos w=4u l=0.13u ng=2   $ 2 pF in 20 ns through two gates
Msp1 su    hold0b vhi   vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn2 su    hold0b vmid  vss sg13_lv_nmos w=4u l=0.13u ng=2
Msp2 su    hold0  vmid  vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn3 sl    hold0  vlo   vss sg13_lv_nmos w=4u l=0.13u ng=2
Msp3 sl    hold0b vlo   vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn4 vslave hold1  su   vss sg13_lv_nmos w=4u l=0.13u ng=2
Msp4 vslave hold1b su   vdd sg13_lv_pmos w=8u l=0.13u ng=2
Msn5 vslave hold1b sl   vss sg13_lv_nmos w=4u l=0.13u ng=2
Msp5 vslave hold1  sl   vdd sg13_lv_pmos w=8u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Master tree
* ------------------------------------------------------------------------------

Mmn1 mu    hold0  vhi   vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 0.5 pF, one third of the slave gates
Mmp1 mu    hold0b vhi   vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn2 mu    hold0b vmid  vss sg13_lv_nmos w=1u l=0.13u ng=1
Mmp2 mu    hold0  vmid  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn3 ml    hold0  vlo   vss sg13_lv_nmos w=1u l=0.13u ng=1
Mmp3 ml    hold0b vlo   vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn4 vmaster hold1  mu  vss sg13_lv_nmos w=1u l=0.13u ng=1
Mmp4 vmaster hold1b mu  vdd sg13_lv_pmos w=2u l=0.13u ng=1
Mmn5 vmaster hold1b ml  vss sg13_lv_nmos w=1u l=0.13u ng=1
Mmp5 vmaster hold1  ml  vdd sg13_lv_pmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1 su     vss cparasitic c=2f
XCW2 sl     vss cparasitic c=2f
XCW3 mu     vss cparasitic c=2f
XCW4 ml     vss cparasitic c=2f
XCW5 vmid   vss cparasitic c=5f
XCW6 vslave vss cparasitic c=5f
XCW7 vmaster vss cparasitic c=5f

.ends ctrl_ref
