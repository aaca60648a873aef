* ------------------------------------------------------------------------------
* v2i.sp  Steered tune and latch currents from vctrl
* ------------------------------------------------------------------------------
* MOS junction areas come from w and ng (the kit's pre-layout estimate).
* Wire loads: 2 fF on the pair sources, the pins carry their own.

.subckt v2i vcc vdd vss vctrl vmid iptat ictat itune ilatch

* ------------------------------------------------------------------------------
* Temperature references
* ------------------------------------------------------------------------------
* Both arrive as sinks from the bias cell and are filtered here, because their
* noise reaches the ring ratio directly. The tails and their steering carry four
* times the first build's current, so each device's share of a pin current falls
* fourfold in power. The filters keep their corner at a quarter of the
* resistance.
XMpd  iptat iptat vcc   vcc  sg13_hv_pmos w=20u l=2u ng=4      $ PTAT diode, 17 uA
XRpf  iptat pg    vss        rppd w=2u l=96.4u                 $ 12.5 kohm, filter
XCpf  pg    vss              cap_cmim w=51.6u l=51.6u          $ 4 pF, corner at 3 MHz
XMcd  ictat ictat vcc   vcc  sg13_hv_pmos w=20u l=2u ng=4      $ Vbe/R diode, 16 uA
XRcf  ictat cg    vss        rppd w=2u l=96.4u                 $ 12.5 kohm, filter
XCcf  cg    vss              cap_cmim w=51.6u l=51.6u          $ 4 pF

* ------------------------------------------------------------------------------
* Reference current from vdd
* ------------------------------------------------------------------------------
* A matched follower holds n at vdd, so Rs carries vdd/Rs. The tails scale with
* vdd and the ring gain with 1/vdd, which cancels the detector's vdd slope. Rs is
* rsil, whose 3100 ppm/K lowers the tails when hot. That raises the gain where
* the latch is weaker and holds the ring gain within 10 % from -40 to 125 C.
XMrb  gb    pg    vcc   vcc  sg13_hv_pmos w=24u l=2u ng=4      $ replica bias, 20 uA
XMb   gb    gb    vdd   vss  sg13_hv_nmos w=40u l=1u ng=8      $ replica, wide for a low Vgs under body effect
XMa   dd    gb    n     vss  sg13_hv_nmos w=200u l=1u ng=40    $ 5 x the replica at 100 uA, so n = vdd
XRs   n     vss   vss        rsil w=0.5u l=874u                $ 12 kohm, 100 uA, a meander
XMd   dd    dd    vcc   vcc  sg13_hv_pmos w=80u l=1u ng=16     $ mirror input, low Vsg keeps XMa saturated
XRdf  dd    dg    vss        rppd w=2u l=96.4u                 $ 12.5 kohm, filter
XCdf  dg    vss              cap_cmim w=51.6u l=51.6u          $ 4 pF

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
* The tune tail gains PTAT less Vbe/R and the latch tail the reverse, so the sum
* stays 3.3 vdd/Rs. The difference moves the tune-to-latch ratio against the
* ring's shift over the corners, and the gain keeps its 1/vdd slope. The
* reference reaches both tails alike, and the pins' gains nearly cancel on a
* common change, so it stays at the first build's current.
XM1   sa    dg    vcc   vcc  sg13_hv_pmos w=131.2u l=1u ng=32  $ latch tail, 164 uA
XM2   sb    dg    vcc   vcc  sg13_hv_pmos w=131.2u l=1u ng=32  $ tune tail, 164 uA
XMp1  sb    pg    vcc   vcc  sg13_hv_pmos w=54.4u l=2u ng=8    $ PTAT into the tune tail, 46 uA
XMp2  pn    pg    vcc   vcc  sg13_hv_pmos w=13.6u l=2u ng=2    $ PTAT copy for the sink, 11.6 uA
XMpn  pn    pn    vss   vss  sg13_hv_nmos w=4u l=2u ng=1       $ sink mirror input
XMp3  sa    pn    vss   vss  sg13_hv_nmos w=16u l=2u ng=4      $ 4 x, PTAT out of the latch tail
XMc1  sa    cg    vcc   vcc  sg13_hv_pmos w=54.4u l=2u ng=8    $ Vbe/R into the latch tail, 46 uA
XMc2  cn    cg    vcc   vcc  sg13_hv_pmos w=13.6u l=2u ng=2    $ Vbe/R copy for the sink, 11.6 uA
XMcn  cn    cn    vss   vss  sg13_hv_nmos w=4u l=2u ng=1       $ sink mirror input
XMc3  sb    cn    vss   vss  sg13_hv_nmos w=16u l=2u ng=4      $ 4 x, Vbe/R out of the tune tail

* ------------------------------------------------------------------------------
* Input pair and degeneration
* ------------------------------------------------------------------------------
* The tuning slope is set by Rdeg, so it stays one device.
XRdeg sa    sb    vss        rppd w=2u l=75.3u                 $ 9.7 kohm, slope 1/Rdeg, a quarter of the first build
XMinl ilatch vctrl sa   vcc  sg13_hv_pmos w=48u l=0.45u ng=12  $ gate area 21.6 um2, gm well above 1/Rdeg
XMint itune vmid  sb    vcc  sg13_hv_pmos w=48u l=0.45u ng=12  $ matches XMinl

XCW1  sa    vss   cparasitic c=2f                              $ 20 um of route
XCW2  sb    vss   cparasitic c=2f                              $ 20 um of route
.ends v2i
