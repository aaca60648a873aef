* ------------------------------------------------------------------------------
* xor_pd.sp  Symmetric CMOS XOR phase detector
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 2 fF between gates, 1 fF inside a gate and 5 fF on xo.

.subckt xor_pd vdd vss ref fb xo

* ------------------------------------------------------------------------------
* Input delay lines
* ------------------------------------------------------------------------------
* Both inputs pass the same four stages, so the phase relation is kept. The
* delay centres the XOR edge in the phi1 gap of the nonoverlap generator,
* and the long-channel stages match its delay cells over the corners.

* ref path
Mrp1 refb1 ref   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ input stage, about 2 fF at the pin
Mrn1 refb1 ref   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mrp2 refd  refb1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1  $ long channel for about 0.25 ns a stage
Mrn2 refd  refb1 vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1
Mrp3 ab    refd  vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1  $ complement for the gate
Mrn3 ab    refd  vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1
Mrp4 a     ab    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ true for the gate
Mrn4 a     ab    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* fb path
Mfp1 fbb1  fb    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ same as ref path
Mfn1 fbb1  fb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mfp2 fbd   fbb1  vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1
Mfn2 fbd   fbb1  vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1
Mfp3 bb    fbd   vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1
Mfn3 bb    fbd   vss vss sg13_lv_nmos w=0.3u l=0.5u  ng=1
Mfp4 b     bb    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Mfn4 b     bb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* XNOR gate
* ------------------------------------------------------------------------------
* Each pull-up pair is split into two halves of opposite order, and the
* pull-down branches mirror each other, so swapping ref and fb maps the gate
* onto itself.

* pull-up, equal inputs
Mpu1 pu1   a     vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  $ half of a 1.6u pair
Mpu2 xn    b     pu1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Mpu3 pu2   b     vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Mpu4 xn    a     pu2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Mpu5 pu3   ab    vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Mpu6 xn    bb    pu3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Mpu7 pu4   bb    vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Mpu8 xn    ab    pu4 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* pull-down, unequal inputs
Mpd1 xn    a     pd1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1  $ series pair matches the pull-up
Mpd2 pd1   bb    vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
Mpd3 xn    b     pd2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
Mpd4 pd2   ab    vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The pull-down runs through Rdeg, so the master charges about 1.25 times
* faster than it discharges. This offsets the exponential weighting of the
* last XOR edge in the sampled master voltage and narrows the Kpd spread over
* the lock range.

Mop  xo    xn    vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2  $ about 300 ohm against R1 of 17k
Mon  xo    xn    xs  vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ about 300 ohm, in series with Rdeg
XRdeg xs   vss   vss rppd w=0.5u l=7.5u                      $ 3.9k, with Mon a quarter of R1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  refb1 vss cparasitic c=1f
XCW2  refd  vss cparasitic c=2f
XCW3  ab    vss cparasitic c=2f
XCW4  a     vss cparasitic c=2f
XCW5  fbb1  vss cparasitic c=1f
XCW6  fbd   vss cparasitic c=2f
XCW7  bb    vss cparasitic c=2f
XCW8  b     vss cparasitic c=2f
XCW9  xn    vss cparasitic c=2f
XCW10 xo    vss cparasitic c=5f

.ends xor_pd
