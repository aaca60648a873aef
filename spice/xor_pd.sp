* ------------------------------------------------------------------------------
* xor_pd.sp  Symmetric CMOS XOR phase detector
* ------------------------------------------------------------------------------
* Junction areas come from the kit's pre-layout formula (as/ad left at 0).
* Wire loads are 2 fF between gates, 1 fF inside a gate and 5 fF on xo,
* which runs to the mssf.

.subckt xor_pd vdd vss ref fb xo

* ------------------------------------------------------------------------------
* Input delay lines
* ------------------------------------------------------------------------------
* Both inputs pass the same ten stages, so the phase relation is kept. The
* delay centres the ref edge at the output in the phi1 gap of the
* nonoverlap generator, and the stages scale with its delay line over the
* corners.

* ref path
Mrp0 r0    ref   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ input stage, about 2 fF at the pin
Mrn0 r0    ref   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mrp1 r1    r0    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1  $ about 70 ps a stage
Mrn1 r1    r0    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mrp2 r2    r1    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mrn2 r2    r1    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mrp3 r3    r2    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mrn3 r3    r2    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mrp4 r4    r3    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mrn4 r4    r3    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mrp5 r5    r4    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mrn5 r5    r4    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mrp6 r6    r5    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mrn6 r6    r5    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mrp7 r7    r6    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mrn7 r7    r6    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mrp8 ab    r7    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mrn8 ab    r7    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
Mrp9 a     ab    vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1  $ true for the gate
Mrn9 a     ab    vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* fb path
Mfp0 f0    fb    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ input stage, about 2 fF at the pin
Mfn0 f0    fb    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Mfp1 f1    f0    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mfn1 f1    f0    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mfp2 f2    f1    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mfn2 f2    f1    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mfp3 f3    f2    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mfn3 f3    f2    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mfp4 f4    f3    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mfn4 f4    f3    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mfp5 f5    f4    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mfn5 f5    f4    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mfp6 f6    f5    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mfn6 f6    f5    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mfp7 f7    f6    vdd vdd sg13_lv_pmos w=1u   l=0.28u  ng=1
Mfn7 f7    f6    vss vss sg13_lv_nmos w=0.5u l=0.28u  ng=1
Mfp8 bb    f7    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
Mfn8 bb    f7    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
Mfp9 b     bb    vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1
Mfn9 b     bb    vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* XNOR gate
* ------------------------------------------------------------------------------
* Each pull-up pair is split into two halves of opposite order, and the
* pull-down branches mirror each other, so swapping ref and fb maps the gate
* onto itself.

* pull-up, equal inputs
Mpu1 pu1   a     vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1  $ half of a 3.2u pair
Mpu2 xn    b     pu1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Mpu3 pu2   b     vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Mpu4 xn    a     pu2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Mpu5 pu3   ab    vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Mpu6 xn    bb    pu3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Mpu7 pu4   bb    vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
Mpu8 xn    ab    pu4 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1

* pull-down, unequal inputs
Mpd1 xn    a     pd1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1  $ series pair matches the pull-up
Mpd2 pd1   bb    vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
Mpd3 xn    b     pd2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
Mpd4 pd2   ab    vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Symmetric, so the duty of xo equals the phase. The master's own network
* makes its charge and discharge unequal.

Mop  xo    xn    vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2  $ sharp edges into the mssf, whose master must see each edge whole
Mon  xo    xn    vss vss sg13_lv_nmos w=3u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1  r0    vss cparasitic c=1f
XCW2  r1    vss cparasitic c=1f
XCW3  r2    vss cparasitic c=1f
XCW4  r3    vss cparasitic c=1f
XCW5  r4    vss cparasitic c=1f
XCW6  r5    vss cparasitic c=1f
XCW7  r6    vss cparasitic c=1f
XCW8  r7    vss cparasitic c=1f
XCW9  f0    vss cparasitic c=1f
XCW10 f1    vss cparasitic c=1f
XCW11 f2    vss cparasitic c=1f
XCW12 f3    vss cparasitic c=1f
XCW13 f4    vss cparasitic c=1f
XCW14 f5    vss cparasitic c=1f
XCW15 f6    vss cparasitic c=1f
XCW16 f7    vss cparasitic c=1f
XCW17 ab    vss cparasitic c=2f
XCW18 a     vss cparasitic c=2f
XCW19 bb    vss cparasitic c=2f
XCW20 b     vss cparasitic c=2f
XCW21 xn    vss cparasitic c=2f
XCW22 xo    vss cparasitic c=5f

* ------------------------------------------------------------------------------
* Operating point hint
* ------------------------------------------------------------------------------
* Both lines settle with their inputs low, and the hint spares source
* stepping in the long chains.

.nodeset v(r0)=1.2 v(r1)=0 v(r2)=1.2 v(r3)=0 v(r4)=1.2 v(r5)=0 v(r6)=1.2 v(r7)=0 v(f0)=1.2 v(f1)=0
+ v(f2)=1.2 v(f3)=0 v(f4)=1.2 v(f5)=0 v(f6)=1.2 v(f7)=0 v(ab)=1.2 v(a)=0 v(bb)=1.2 v(b)=0
+ v(xn)=1.2 v(xo)=0

.ends xor_pd
