* ------------------------------------------------------------------------------
* v2i.sp  Degenerated PMOS pair turning vctrl into itune
* ------------------------------------------------------------------------------
* MOS junction areas come from w and ng (the kit's pre-layout estimate).
* Wire loads: 2 fF on the pair sources, the pins carry their own.

.subckt v2i vcc vss vctrl vmid iref itune

* ------------------------------------------------------------------------------
* Reference and split tail
* ------------------------------------------------------------------------------
XM0   iref  iref  vcc   vcc  sg13_hv_pmos w=40u l=1u ng=10     $ 50 uA from the bias cell, pin near vcc - 1 V
XM1   sa    iref  vcc   vcc  sg13_hv_pmos w=32u l=1u ng=8      $ 40 uA, 8 of 10 fingers
XM2   sb    iref  vcc   vcc  sg13_hv_pmos w=32u l=1u ng=8      $ 40 uA, low Vds,sat for headroom

* ------------------------------------------------------------------------------
* Input pair and degeneration
* ------------------------------------------------------------------------------
* The tuning slope is set by Rdeg, so it stays one device.
XRdeg sa    sb    vss        rppd w=0.5u l=108.6u               $ 56 kohm, slope 1/Rdeg
XMA   vss   vctrl sa    vcc  sg13_hv_pmos w=12u l=0.45u ng=3   $ gate area 5.4 um2, gm well above 1/Rdeg
XMB   itune vmid  sb    vcc  sg13_hv_pmos w=12u l=0.45u ng=3   $ matches XMA

XCW1  sa    vss   cparasitic c=2f                            $ 20 um of route
XCW2  sb    vss   cparasitic c=2f                            $ 20 um of route
.ends v2i
