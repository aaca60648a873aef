* ------------------------------------------------------------------------------
* vco.sp  Three-stage HBT ring with a 15-element band bank
* ------------------------------------------------------------------------------
* MOS junction areas come from w and ng, the kit's pre-layout estimate.
* Wire loads at 0.1 fF per um: 5 fF on the ring nodes that carry the bank,
* 2 fF between stages, 1 fF inside a stage.

.subckt vco vcc vdd vss iref itune b0 b1 b2 b3 bufp bufn divp divn

* ------------------------------------------------------------------------------
* Tail mirrors
* ------------------------------------------------------------------------------
* itune feeds the switching pairs and iref the latches, so the ring speeds up as
* itune gains on iref. A series resistor lifts each pin to about 0.7 V.
* Only the latch mirror is filtered. The tuning mirror is inside the loop, so its
* pole must stay far above the loop bandwidth: short tail devices and no RC.
XRPA     iref   ma     vss              rppd w=1u l=22.55u             $ 5.9 kohm, pin level
XMA      ma     ma     vss    vss       sg13_lv_nmos w=5u l=1u ng=1    $ 50 uA near threshold
XRFA     ma     ga     vss              rppd w=0.5u l=37.99u           $ 19.7 kohm, filter
XCFA     ga     vss                     cap_cmim w=36.51u l=36.51u     $ 2 pF, corner at 4 MHz
XRPB     itune  mb     vss              rppd w=1u l=22.55u             $ 5.9 kohm, pin level
XMB      mb     mb     vss    vss       sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 40 uA at mid control
XMT1     t1     mb     vss    vss       sg13_lv_nmos w=75u l=0.5u ng=15 $ 15 fingers, 1.2 mA, short for a fast mirror
XML1     l1     ga     vss    vss       sg13_lv_nmos w=40u l=1u ng=8   $ 8 fingers, 0.4 mA
XMT2     t2     mb     vss    vss       sg13_lv_nmos w=75u l=0.5u ng=15 $ 15 fingers, 1.2 mA, short for a fast mirror
XML2     l2     ga     vss    vss       sg13_lv_nmos w=40u l=1u ng=8   $ 8 fingers, 0.4 mA
XMT3     t3     mb     vss    vss       sg13_lv_nmos w=75u l=0.5u ng=15 $ 15 fingers, 1.2 mA, short for a fast mirror
XML3     l3     ga     vss    vss       sg13_lv_nmos w=40u l=1u ng=8   $ 8 fingers, 0.4 mA

* ------------------------------------------------------------------------------
* Ring stages
* ------------------------------------------------------------------------------
* Each collector hangs one diode below its follower input, so a pair that
* conducts at the crossing sees about one Vbe, not two, and stays under
* 1.6 V at -40 C. The bank and the fixed cap load the diode tops.

* stage 1
XQ1a     c1n    e3n    t1     vss       npn13G2 Nx=1                   $ 0.6 mA each at the crossing
XQ1b     c1p    e3p    t1     vss       npn13G2 Nx=1                   $ 0.6 mA each at the crossing
XR1p     vcc    a1p    vss              rppd w=1u l=0.99u              $ 326 ohm, load
XR1n     vcc    a1n    vss              rppd w=1u l=0.99u              $ 326 ohm, load
XH1p     a1p    a1p    c1p    vss       npn13G2 Nx=1                   $ level shift, 1.6 mA
XH1n     a1n    a1n    c1n    vss       npn13G2 Nx=1                   $ level shift, 1.6 mA
XL1a     c1n    e1p    l1     vss       npn13G2 Nx=1                   $ latch, 0.4 mA
XL1b     c1p    e1n    l1     vss       npn13G2 Nx=1                   $ latch, 0.4 mA
XQ1p     vcc    a1p    e1p    vss       npn13G2 Nx=1                   $ follower, 0.4 mA
XQ1n     vcc    a1n    e1n    vss       npn13G2 Nx=1                   $ follower, 0.4 mA
XRE1p    e1p    vss    vss              rppd w=1u l=13.01u             $ 3.4 kohm, 0.4 mA
XRE1n    e1n    vss    vss              rppd w=1u l=13.01u             $ 3.4 kohm, 0.4 mA
XCX1     a1p    a1n                    cap_cmim w=5.17u l=5.17u        $ 40 fF across, sets the top band

* stage 2
XQ2a     c2n    e1p    t2     vss       npn13G2 Nx=1                   $ 0.6 mA each at the crossing
XQ2b     c2p    e1n    t2     vss       npn13G2 Nx=1                   $ 0.6 mA each at the crossing
XR2p     vcc    a2p    vss              rppd w=1u l=0.99u              $ 326 ohm, load
XR2n     vcc    a2n    vss              rppd w=1u l=0.99u              $ 326 ohm, load
XH2p     a2p    a2p    c2p    vss       npn13G2 Nx=1                   $ level shift, 1.6 mA
XH2n     a2n    a2n    c2n    vss       npn13G2 Nx=1                   $ level shift, 1.6 mA
XL2a     c2n    e2p    l2     vss       npn13G2 Nx=1                   $ latch, 0.4 mA
XL2b     c2p    e2n    l2     vss       npn13G2 Nx=1                   $ latch, 0.4 mA
XQ2p     vcc    a2p    e2p    vss       npn13G2 Nx=1                   $ follower, 0.4 mA
XQ2n     vcc    a2n    e2n    vss       npn13G2 Nx=1                   $ follower, 0.4 mA
XRE2p    e2p    vss    vss              rppd w=1u l=13.01u             $ 3.4 kohm, 0.4 mA
XRE2n    e2n    vss    vss              rppd w=1u l=13.01u             $ 3.4 kohm, 0.4 mA
XCX2     a2p    a2n                    cap_cmim w=5.17u l=5.17u        $ 40 fF across, sets the top band

* stage 3
XQ3a     c3n    e2p    t3     vss       npn13G2 Nx=1                   $ 0.6 mA each at the crossing
XQ3b     c3p    e2n    t3     vss       npn13G2 Nx=1                   $ 0.6 mA each at the crossing
XR3p     vcc    a3p    vss              rppd w=1u l=0.99u              $ 326 ohm, load
XR3n     vcc    a3n    vss              rppd w=1u l=0.99u              $ 326 ohm, load
XH3p     a3p    a3p    c3p    vss       npn13G2 Nx=1                   $ level shift, 1.6 mA
XH3n     a3n    a3n    c3n    vss       npn13G2 Nx=1                   $ level shift, 1.6 mA
XL3a     c3n    e3p    l3     vss       npn13G2 Nx=1                   $ latch, 0.4 mA
XL3b     c3p    e3n    l3     vss       npn13G2 Nx=1                   $ latch, 0.4 mA
XQ3p     vcc    a3p    e3p    vss       npn13G2 Nx=1                   $ follower, 0.4 mA
XQ3n     vcc    a3n    e3n    vss       npn13G2 Nx=1                   $ follower, 0.4 mA
XRE3p    e3p    vss    vss              rppd w=1u l=13.01u             $ 3.4 kohm, 0.4 mA
XRE3n    e3n    vss    vss              rppd w=1u l=13.01u             $ 3.4 kohm, 0.4 mA
XCX3     a3p    a3n                    cap_cmim w=5.17u l=5.17u        $ 40 fF across, sets the top band

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
XQbp     vcc    a3p    bufp   vss       npn13G2 Nx=1                   $ 0.3 mA into a few fF
XRObp    bufp   vss    vss              rppd w=1u l=16.83u             $ 4.4 kohm, 0.3 mA
XQbn     vcc    a3n    bufn   vss       npn13G2 Nx=1                   $ 0.3 mA into a few fF
XRObn    bufn   vss    vss              rppd w=1u l=16.83u             $ 4.4 kohm, 0.3 mA
XQdp     vcc    a2p    divp   vss       npn13G2 Nx=1                   $ 0.3 mA into a few fF
XROdp    divp   vss    vss              rppd w=1u l=16.83u             $ 4.4 kohm, 0.3 mA
XQdn     vcc    a2n    divn   vss       npn13G2 Nx=1                   $ 0.3 mA into a few fF
XROdn    divn   vss    vss              rppd w=1u l=16.83u             $ 4.4 kohm, 0.3 mA

* ------------------------------------------------------------------------------
* Band decoder
* ------------------------------------------------------------------------------
* Line gk is high, and element k on, while the code is below k. Its pull-down
* tree conducts for code >= k and needs the true bits only.
XRU1     vdd    g1     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD1a    g1     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD1b    g1     b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD1c    g1     b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD1d    g1     b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU2     vdd    g2     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD2a    g2     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD2b    g2     b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD2c    g2     b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU3     vdd    g3     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD3a    g3     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD3b    g3     b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD3c    g3     b1     g3s1   vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD3d    g3s1   b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU4     vdd    g4     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD4a    g4     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD4b    g4     b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU5     vdd    g5     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD5a    g5     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD5b    g5     b2     g5s1   vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD5c    g5s1   b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD5d    g5s1   b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU6     vdd    g6     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD6a    g6     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD6b    g6     b2     g6s1   vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD6c    g6s1   b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU7     vdd    g7     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD7a    g7     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD7b    g7     b2     g7s1   vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD7c    g7s1   b1     g7s2   vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD7d    g7s2   b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU8     vdd    g8     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD8a    g8     b3     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU9     vdd    g9     vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD9a    g9     b3     g9s1   vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD9b    g9s1   b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD9c    g9s1   b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD9d    g9s1   b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU10    vdd    g10    vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD10a   g10    b3     g10s1  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD10b   g10s1  b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD10c   g10s1  b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU11    vdd    g11    vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD11a   g11    b3     g11s1  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD11b   g11s1  b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD11c   g11s1  b1     g11s2  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD11d   g11s2  b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU12    vdd    g12    vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD12a   g12    b3     g12s1  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD12b   g12s1  b2     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU13    vdd    g13    vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD13a   g13    b3     g13s1  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD13b   g13s1  b2     g13s2  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD13c   g13s2  b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD13d   g13s2  b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU14    vdd    g14    vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD14a   g14    b3     g14s1  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD14b   g14s1  b2     g14s2  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD14c   g14s2  b1     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XRU15    vdd    g15    vss              rppd w=0.5u l=190.66u          $ 98.1 kohm, 12 uA while low
XMD15a   g15    b3     g15s1  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD15b   g15s1  b2     g15s2  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD15c   g15s2  b1     g15s3  vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size
XMD15d   g15s3  b0     vss    vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum size

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------
* Each element puts a cap from both diode tops of a stage onto one switch. A
* keeper holds the switch node at vss, so a 1.2 V line turns the switch on and
* no level shifter is needed. Elements are graded so the band steps follow
* the band width, which keeps the overlap even.
* element 1, 30.7 fF
XC1p1    a1p    x1_1                   cap_cmim w=4.53u l=4.53u        $ 30.7 fF
XC1n1    a1n    y1_1                   cap_cmim w=4.53u l=4.53u        $ 30.7 fF
XS1_1    x1_1   g1     y1_1   vss       sg13_lv_nmos w=6.1u l=0.13u ng=1 $ 1 um per 5 fF
XK1_1    x1_1   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p1    a2p    x2_1                   cap_cmim w=4.53u l=4.53u        $ 30.7 fF
XC2n1    a2n    y2_1                   cap_cmim w=4.53u l=4.53u        $ 30.7 fF
XS2_1    x2_1   g1     y2_1   vss       sg13_lv_nmos w=6.1u l=0.13u ng=1 $ 1 um per 5 fF
XK2_1    x2_1   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p1    a3p    x3_1                   cap_cmim w=4.53u l=4.53u        $ 30.7 fF
XC3n1    a3n    y3_1                   cap_cmim w=4.53u l=4.53u        $ 30.7 fF
XS3_1    x3_1   g1     y3_1   vss       sg13_lv_nmos w=6.1u l=0.13u ng=1 $ 1 um per 5 fF
XK3_1    x3_1   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 2, 28.9 fF
XC1p2    a1p    x1_2                   cap_cmim w=4.39u l=4.39u        $ 28.9 fF
XC1n2    a1n    y1_2                   cap_cmim w=4.39u l=4.39u        $ 28.9 fF
XS1_2    x1_2   g2     y1_2   vss       sg13_lv_nmos w=5.8u l=0.13u ng=1 $ 1 um per 5 fF
XK1_2    x1_2   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p2    a2p    x2_2                   cap_cmim w=4.39u l=4.39u        $ 28.9 fF
XC2n2    a2n    y2_2                   cap_cmim w=4.39u l=4.39u        $ 28.9 fF
XS2_2    x2_2   g2     y2_2   vss       sg13_lv_nmos w=5.8u l=0.13u ng=1 $ 1 um per 5 fF
XK2_2    x2_2   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p2    a3p    x3_2                   cap_cmim w=4.39u l=4.39u        $ 28.9 fF
XC3n2    a3n    y3_2                   cap_cmim w=4.39u l=4.39u        $ 28.9 fF
XS3_2    x3_2   g2     y3_2   vss       sg13_lv_nmos w=5.8u l=0.13u ng=1 $ 1 um per 5 fF
XK3_2    x3_2   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 3, 27.2 fF
XC1p3    a1p    x1_3                   cap_cmim w=4.25u l=4.25u        $ 27.2 fF
XC1n3    a1n    y1_3                   cap_cmim w=4.25u l=4.25u        $ 27.2 fF
XS1_3    x1_3   g3     y1_3   vss       sg13_lv_nmos w=5.4u l=0.13u ng=1 $ 1 um per 5 fF
XK1_3    x1_3   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p3    a2p    x2_3                   cap_cmim w=4.25u l=4.25u        $ 27.2 fF
XC2n3    a2n    y2_3                   cap_cmim w=4.25u l=4.25u        $ 27.2 fF
XS2_3    x2_3   g3     y2_3   vss       sg13_lv_nmos w=5.4u l=0.13u ng=1 $ 1 um per 5 fF
XK2_3    x2_3   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p3    a3p    x3_3                   cap_cmim w=4.25u l=4.25u        $ 27.2 fF
XC3n3    a3n    y3_3                   cap_cmim w=4.25u l=4.25u        $ 27.2 fF
XS3_3    x3_3   g3     y3_3   vss       sg13_lv_nmos w=5.4u l=0.13u ng=1 $ 1 um per 5 fF
XK3_3    x3_3   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 4, 25.5 fF
XC1p4    a1p    x1_4                   cap_cmim w=4.12u l=4.12u        $ 25.5 fF
XC1n4    a1n    y1_4                   cap_cmim w=4.12u l=4.12u        $ 25.5 fF
XS1_4    x1_4   g4     y1_4   vss       sg13_lv_nmos w=5.1u l=0.13u ng=1 $ 1 um per 5 fF
XK1_4    x1_4   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p4    a2p    x2_4                   cap_cmim w=4.12u l=4.12u        $ 25.5 fF
XC2n4    a2n    y2_4                   cap_cmim w=4.12u l=4.12u        $ 25.5 fF
XS2_4    x2_4   g4     y2_4   vss       sg13_lv_nmos w=5.1u l=0.13u ng=1 $ 1 um per 5 fF
XK2_4    x2_4   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p4    a3p    x3_4                   cap_cmim w=4.12u l=4.12u        $ 25.5 fF
XC3n4    a3n    y3_4                   cap_cmim w=4.12u l=4.12u        $ 25.5 fF
XS3_4    x3_4   g4     y3_4   vss       sg13_lv_nmos w=5.1u l=0.13u ng=1 $ 1 um per 5 fF
XK3_4    x3_4   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 5, 24.0 fF
XC1p5    a1p    x1_5                   cap_cmim w=4.0u l=4.0u          $ 24.0 fF
XC1n5    a1n    y1_5                   cap_cmim w=4.0u l=4.0u          $ 24.0 fF
XS1_5    x1_5   g5     y1_5   vss       sg13_lv_nmos w=4.8u l=0.13u ng=1 $ 1 um per 5 fF
XK1_5    x1_5   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p5    a2p    x2_5                   cap_cmim w=4.0u l=4.0u          $ 24.0 fF
XC2n5    a2n    y2_5                   cap_cmim w=4.0u l=4.0u          $ 24.0 fF
XS2_5    x2_5   g5     y2_5   vss       sg13_lv_nmos w=4.8u l=0.13u ng=1 $ 1 um per 5 fF
XK2_5    x2_5   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p5    a3p    x3_5                   cap_cmim w=4.0u l=4.0u          $ 24.0 fF
XC3n5    a3n    y3_5                   cap_cmim w=4.0u l=4.0u          $ 24.0 fF
XS3_5    x3_5   g5     y3_5   vss       sg13_lv_nmos w=4.8u l=0.13u ng=1 $ 1 um per 5 fF
XK3_5    x3_5   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 6, 22.5 fF
XC1p6    a1p    x1_6                   cap_cmim w=3.88u l=3.88u        $ 22.5 fF
XC1n6    a1n    y1_6                   cap_cmim w=3.88u l=3.88u        $ 22.5 fF
XS1_6    x1_6   g6     y1_6   vss       sg13_lv_nmos w=4.5u l=0.13u ng=1 $ 1 um per 5 fF
XK1_6    x1_6   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p6    a2p    x2_6                   cap_cmim w=3.88u l=3.88u        $ 22.5 fF
XC2n6    a2n    y2_6                   cap_cmim w=3.88u l=3.88u        $ 22.5 fF
XS2_6    x2_6   g6     y2_6   vss       sg13_lv_nmos w=4.5u l=0.13u ng=1 $ 1 um per 5 fF
XK2_6    x2_6   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p6    a3p    x3_6                   cap_cmim w=3.88u l=3.88u        $ 22.5 fF
XC3n6    a3n    y3_6                   cap_cmim w=3.88u l=3.88u        $ 22.5 fF
XS3_6    x3_6   g6     y3_6   vss       sg13_lv_nmos w=4.5u l=0.13u ng=1 $ 1 um per 5 fF
XK3_6    x3_6   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 7, 21.2 fF
XC1p7    a1p    x1_7                   cap_cmim w=3.76u l=3.76u        $ 21.2 fF
XC1n7    a1n    y1_7                   cap_cmim w=3.76u l=3.76u        $ 21.2 fF
XS1_7    x1_7   g7     y1_7   vss       sg13_lv_nmos w=4.2u l=0.13u ng=1 $ 1 um per 5 fF
XK1_7    x1_7   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p7    a2p    x2_7                   cap_cmim w=3.76u l=3.76u        $ 21.2 fF
XC2n7    a2n    y2_7                   cap_cmim w=3.76u l=3.76u        $ 21.2 fF
XS2_7    x2_7   g7     y2_7   vss       sg13_lv_nmos w=4.2u l=0.13u ng=1 $ 1 um per 5 fF
XK2_7    x2_7   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p7    a3p    x3_7                   cap_cmim w=3.76u l=3.76u        $ 21.2 fF
XC3n7    a3n    y3_7                   cap_cmim w=3.76u l=3.76u        $ 21.2 fF
XS3_7    x3_7   g7     y3_7   vss       sg13_lv_nmos w=4.2u l=0.13u ng=1 $ 1 um per 5 fF
XK3_7    x3_7   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 8, 19.9 fF
XC1p8    a1p    x1_8                   cap_cmim w=3.64u l=3.64u        $ 19.9 fF
XC1n8    a1n    y1_8                   cap_cmim w=3.64u l=3.64u        $ 19.9 fF
XS1_8    x1_8   g8     y1_8   vss       sg13_lv_nmos w=4.0u l=0.13u ng=1 $ 1 um per 5 fF
XK1_8    x1_8   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p8    a2p    x2_8                   cap_cmim w=3.64u l=3.64u        $ 19.9 fF
XC2n8    a2n    y2_8                   cap_cmim w=3.64u l=3.64u        $ 19.9 fF
XS2_8    x2_8   g8     y2_8   vss       sg13_lv_nmos w=4.0u l=0.13u ng=1 $ 1 um per 5 fF
XK2_8    x2_8   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p8    a3p    x3_8                   cap_cmim w=3.64u l=3.64u        $ 19.9 fF
XC3n8    a3n    y3_8                   cap_cmim w=3.64u l=3.64u        $ 19.9 fF
XS3_8    x3_8   g8     y3_8   vss       sg13_lv_nmos w=4.0u l=0.13u ng=1 $ 1 um per 5 fF
XK3_8    x3_8   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 9, 18.7 fF
XC1p9    a1p    x1_9                   cap_cmim w=3.53u l=3.53u        $ 18.7 fF
XC1n9    a1n    y1_9                   cap_cmim w=3.53u l=3.53u        $ 18.7 fF
XS1_9    x1_9   g9     y1_9   vss       sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 1 um per 5 fF
XK1_9    x1_9   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p9    a2p    x2_9                   cap_cmim w=3.53u l=3.53u        $ 18.7 fF
XC2n9    a2n    y2_9                   cap_cmim w=3.53u l=3.53u        $ 18.7 fF
XS2_9    x2_9   g9     y2_9   vss       sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 1 um per 5 fF
XK2_9    x2_9   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p9    a3p    x3_9                   cap_cmim w=3.53u l=3.53u        $ 18.7 fF
XC3n9    a3n    y3_9                   cap_cmim w=3.53u l=3.53u        $ 18.7 fF
XS3_9    x3_9   g9     y3_9   vss       sg13_lv_nmos w=3.7u l=0.13u ng=1 $ 1 um per 5 fF
XK3_9    x3_9   vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 10, 17.6 fF
XC1p10   a1p    x1_10                  cap_cmim w=3.42u l=3.42u        $ 17.6 fF
XC1n10   a1n    y1_10                  cap_cmim w=3.42u l=3.42u        $ 17.6 fF
XS1_10   x1_10  g10    y1_10  vss       sg13_lv_nmos w=3.5u l=0.13u ng=1 $ 1 um per 5 fF
XK1_10   x1_10  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p10   a2p    x2_10                  cap_cmim w=3.42u l=3.42u        $ 17.6 fF
XC2n10   a2n    y2_10                  cap_cmim w=3.42u l=3.42u        $ 17.6 fF
XS2_10   x2_10  g10    y2_10  vss       sg13_lv_nmos w=3.5u l=0.13u ng=1 $ 1 um per 5 fF
XK2_10   x2_10  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p10   a3p    x3_10                  cap_cmim w=3.42u l=3.42u        $ 17.6 fF
XC3n10   a3n    y3_10                  cap_cmim w=3.42u l=3.42u        $ 17.6 fF
XS3_10   x3_10  g10    y3_10  vss       sg13_lv_nmos w=3.5u l=0.13u ng=1 $ 1 um per 5 fF
XK3_10   x3_10  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 11, 16.5 fF
XC1p11   a1p    x1_11                  cap_cmim w=3.32u l=3.32u        $ 16.5 fF
XC1n11   a1n    y1_11                  cap_cmim w=3.32u l=3.32u        $ 16.5 fF
XS1_11   x1_11  g11    y1_11  vss       sg13_lv_nmos w=3.3u l=0.13u ng=1 $ 1 um per 5 fF
XK1_11   x1_11  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p11   a2p    x2_11                  cap_cmim w=3.32u l=3.32u        $ 16.5 fF
XC2n11   a2n    y2_11                  cap_cmim w=3.32u l=3.32u        $ 16.5 fF
XS2_11   x2_11  g11    y2_11  vss       sg13_lv_nmos w=3.3u l=0.13u ng=1 $ 1 um per 5 fF
XK2_11   x2_11  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p11   a3p    x3_11                  cap_cmim w=3.32u l=3.32u        $ 16.5 fF
XC3n11   a3n    y3_11                  cap_cmim w=3.32u l=3.32u        $ 16.5 fF
XS3_11   x3_11  g11    y3_11  vss       sg13_lv_nmos w=3.3u l=0.13u ng=1 $ 1 um per 5 fF
XK3_11   x3_11  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 12, 15.5 fF
XC1p12   a1p    x1_12                  cap_cmim w=3.22u l=3.22u        $ 15.5 fF
XC1n12   a1n    y1_12                  cap_cmim w=3.22u l=3.22u        $ 15.5 fF
XS1_12   x1_12  g12    y1_12  vss       sg13_lv_nmos w=3.1u l=0.13u ng=1 $ 1 um per 5 fF
XK1_12   x1_12  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p12   a2p    x2_12                  cap_cmim w=3.22u l=3.22u        $ 15.5 fF
XC2n12   a2n    y2_12                  cap_cmim w=3.22u l=3.22u        $ 15.5 fF
XS2_12   x2_12  g12    y2_12  vss       sg13_lv_nmos w=3.1u l=0.13u ng=1 $ 1 um per 5 fF
XK2_12   x2_12  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p12   a3p    x3_12                  cap_cmim w=3.22u l=3.22u        $ 15.5 fF
XC3n12   a3n    y3_12                  cap_cmim w=3.22u l=3.22u        $ 15.5 fF
XS3_12   x3_12  g12    y3_12  vss       sg13_lv_nmos w=3.1u l=0.13u ng=1 $ 1 um per 5 fF
XK3_12   x3_12  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 13, 14.6 fF
XC1p13   a1p    x1_13                  cap_cmim w=3.12u l=3.12u        $ 14.6 fF
XC1n13   a1n    y1_13                  cap_cmim w=3.12u l=3.12u        $ 14.6 fF
XS1_13   x1_13  g13    y1_13  vss       sg13_lv_nmos w=2.9u l=0.13u ng=1 $ 1 um per 5 fF
XK1_13   x1_13  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p13   a2p    x2_13                  cap_cmim w=3.12u l=3.12u        $ 14.6 fF
XC2n13   a2n    y2_13                  cap_cmim w=3.12u l=3.12u        $ 14.6 fF
XS2_13   x2_13  g13    y2_13  vss       sg13_lv_nmos w=2.9u l=0.13u ng=1 $ 1 um per 5 fF
XK2_13   x2_13  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p13   a3p    x3_13                  cap_cmim w=3.12u l=3.12u        $ 14.6 fF
XC3n13   a3n    y3_13                  cap_cmim w=3.12u l=3.12u        $ 14.6 fF
XS3_13   x3_13  g13    y3_13  vss       sg13_lv_nmos w=2.9u l=0.13u ng=1 $ 1 um per 5 fF
XK3_13   x3_13  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 14, 13.7 fF
XC1p14   a1p    x1_14                  cap_cmim w=3.02u l=3.02u        $ 13.7 fF
XC1n14   a1n    y1_14                  cap_cmim w=3.02u l=3.02u        $ 13.7 fF
XS1_14   x1_14  g14    y1_14  vss       sg13_lv_nmos w=2.7u l=0.13u ng=1 $ 1 um per 5 fF
XK1_14   x1_14  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p14   a2p    x2_14                  cap_cmim w=3.02u l=3.02u        $ 13.7 fF
XC2n14   a2n    y2_14                  cap_cmim w=3.02u l=3.02u        $ 13.7 fF
XS2_14   x2_14  g14    y2_14  vss       sg13_lv_nmos w=2.7u l=0.13u ng=1 $ 1 um per 5 fF
XK2_14   x2_14  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p14   a3p    x3_14                  cap_cmim w=3.02u l=3.02u        $ 13.7 fF
XC3n14   a3n    y3_14                  cap_cmim w=3.02u l=3.02u        $ 13.7 fF
XS3_14   x3_14  g14    y3_14  vss       sg13_lv_nmos w=2.7u l=0.13u ng=1 $ 1 um per 5 fF
XK3_14   x3_14  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
* element 15, 12.9 fF
XC1p15   a1p    x1_15                  cap_cmim w=2.93u l=2.93u        $ 12.9 fF
XC1n15   a1n    y1_15                  cap_cmim w=2.93u l=2.93u        $ 12.9 fF
XS1_15   x1_15  g15    y1_15  vss       sg13_lv_nmos w=2.6u l=0.13u ng=1 $ 1 um per 5 fF
XK1_15   x1_15  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC2p15   a2p    x2_15                  cap_cmim w=2.93u l=2.93u        $ 12.9 fF
XC2n15   a2n    y2_15                  cap_cmim w=2.93u l=2.93u        $ 12.9 fF
XS2_15   x2_15  g15    y2_15  vss       sg13_lv_nmos w=2.6u l=0.13u ng=1 $ 1 um per 5 fF
XK2_15   x2_15  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper
XC3p15   a3p    x3_15                  cap_cmim w=2.93u l=2.93u        $ 12.9 fF
XC3n15   a3n    y3_15                  cap_cmim w=2.93u l=2.93u        $ 12.9 fF
XS3_15   x3_15  g15    y3_15  vss       sg13_lv_nmos w=2.6u l=0.13u ng=1 $ 1 um per 5 fF
XK3_15   x3_15  vss    vss              rppd w=0.5u l=76.16u           $ 39.3 kohm, keeper

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCW1     a1p    vss cparasitic c=5f
XCW2     c1p    vss cparasitic c=1f
XCW3     e1p    vss cparasitic c=2f
XCW4     a1n    vss cparasitic c=5f
XCW5     c1n    vss cparasitic c=1f
XCW6     e1n    vss cparasitic c=2f
XCW7     t1     vss cparasitic c=1f
XCW8     l1     vss cparasitic c=1f
XCW9     a2p    vss cparasitic c=5f
XCW10    c2p    vss cparasitic c=1f
XCW11    e2p    vss cparasitic c=2f
XCW12    a2n    vss cparasitic c=5f
XCW13    c2n    vss cparasitic c=1f
XCW14    e2n    vss cparasitic c=2f
XCW15    t2     vss cparasitic c=1f
XCW16    l2     vss cparasitic c=1f
XCW17    a3p    vss cparasitic c=5f
XCW18    c3p    vss cparasitic c=1f
XCW19    e3p    vss cparasitic c=2f
XCW20    a3n    vss cparasitic c=5f
XCW21    c3n    vss cparasitic c=1f
XCW22    e3n    vss cparasitic c=2f
XCW23    t3     vss cparasitic c=1f
XCW24    l3     vss cparasitic c=1f
.ends vco
