* ------------------------------------------------------------------------------
* cml_div2.sp  HBT master-slave CML divide-by-two
* ------------------------------------------------------------------------------

.subckt cml_div2 vcc vss iref inp inn outp outn
* Wire loads are 1 fF inside a latch, 2 fF between the latches and 5 fF on nodes
* that leave the cell.

* reference mirror
* The tail collectors swing at twice the clock rate and their Cbc couples into the
* mirror node, which is otherwise 2.5 kohm. The capacitor keeps the tail current flat.
XQR   iref  iref  er    vss  npn13G2 Nx=1             $ 50 uA diode, same density as the tails
XRER  er    vss   vss   rppd w=0.5u l=3.8u            $ 2 kohm, 0.1 V degeneration
XCR   iref  vss   cap_cmim w=18u l=18u                $ 0.5 pF, holds the tail bases

* input coupling
* The clock pair is AC coupled and biased near 0.66 vcc. Driven straight from the
* follower, a 1.8 V common mode saturates it and a 1.3 V one starves the tail.
XCCP  inp   cp    cap_cmim w=10u l=10u                $ 150 fF, 90 % of the swing reaches the base
XCCN  inn   cn    cap_cmim w=10u l=10u                $ 150 fF
XCW1  cp    vss   cparasitic c=5f                     ; bottom plate and route
XCW2  cn    vss   cparasitic c=5f

* clock bias divider
XRB1  vcc   ckb   vss   rppd w=0.5u l=33u             $ 17 kohm top, ckb near 0.66 vcc
XRB2  ckb   vss   vss   rppd w=0.5u l=64u             $ 33 kohm bottom, 50 uA
XRIP  ckb   cp    vss   rppd w=0.5u l=20u             $ 10 kohm, 100 MHz corner with XCCP
XRIN  ckb   cn    vss   rppd w=0.5u l=20u             $ 10 kohm, 100 MHz corner with XCCN

* master latch, tracks while cp is high
XRM1  vcc   mp    vss   rppd w=1u l=2.1u              $ 600 ohm, 0.3 V swing at 0.5 mA
XRM2  vcc   mn    vss   rppd w=1u l=2.1u              $ 600 ohm
XQM1  mn    outn  mde   vss  npn13G2 Nx=1             $ data pair, 0.5 mA on Nx=1
XQM2  mp    outp  mde   vss  npn13G2 Nx=1
XQM3  mn    mp    mle   vss  npn13G2 Nx=1             $ hold pair, as the data pair
XQM4  mp    mn    mle   vss  npn13G2 Nx=1
XQM5  mde   cp    mt    vss  npn13G2 Nx=1             $ clock pair
XQM6  mle   cn    mt    vss  npn13G2 Nx=1
XQM7  mt    iref  mte   vss  npn13G2 Nx=10            $ tail, 10 x iref
XRM3  mte   vss   vss   rppd w=2u l=1.3u              $ 200 ohm, 10 x smaller than XRER
XCW3  mp    vss   cparasitic c=2f
XCW4  mn    vss   cparasitic c=2f
XCW5  mde   vss   cparasitic c=1f
XCW6  mle   vss   cparasitic c=1f
XCW7  mt    vss   cparasitic c=1f

* slave latch, tracks while cn is high
XRS1  vcc   outp  vss   rppd w=1u l=2.1u              $ 600 ohm, 0.3 V swing at 0.5 mA
XRS2  vcc   outn  vss   rppd w=1u l=2.1u              $ 600 ohm
XQS1  outn  mp    sde   vss  npn13G2 Nx=1             $ data pair, 0.5 mA on Nx=1
XQS2  outp  mn    sde   vss  npn13G2 Nx=1
XQS3  outn  outp  sle   vss  npn13G2 Nx=1             $ hold pair, as the data pair
XQS4  outp  outn  sle   vss  npn13G2 Nx=1
XQS5  sde   cn    st    vss  npn13G2 Nx=1             $ clock pair
XQS6  sle   cp    st    vss  npn13G2 Nx=1
XQS7  st    iref  ste   vss  npn13G2 Nx=10            $ tail, 10 x iref
XRS3  ste   vss   vss   rppd w=2u l=1.3u              $ 200 ohm, 10 x smaller than XRER
XCW8  outp  vss   cparasitic c=5f
XCW9  outn  vss   cparasitic c=5f
XCW10 sde   vss   cparasitic c=1f
XCW11 sle   vss   cparasitic c=1f
XCW12 st    vss   cparasitic c=1f

.ends cml_div2
