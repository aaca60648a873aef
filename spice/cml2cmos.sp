* ------------------------------------------------------------------------------
* cml2cmos.sp  CML clock to rail-to-rail 1.2 V CMOS clock
* ------------------------------------------------------------------------------

.subckt cml2cmos vcc vdd vss iref inp inn out
* MOS junction areas come from the kit's pre-layout estimate (as and ad left at 0).
* Wire loads are 2 fF between gates and 5 fF on the output, which runs to two blocks.

* bias input
* The CMOS path needs no bias current. The diode only sinks ic2c, which keeps the
* bias cell's output in its operating range.
XQR   iref  iref  er    vss  npn13G2 Nx=1             $ 50 uA diode load
XRER  er    vss   vss   rppd w=0.5u l=3.8u            $ 2 kohm, keeps the pin above 0.7 V when hot

* input coupling
* Each phase is AC coupled into a self-biased inverter, so only the capacitors see
* the 2.3 V level of the CML input.
XCCP  inp   gp    cap_cmim w=8u l=8u                  $ 96 fF, 8 x the inverter gate
XCCN  inn   gn    cap_cmim w=8u l=8u                  $ 96 fF
XRFP  gp    ap    vss   rppd w=0.5u l=96u             $ 50 kohm, 60 MHz corner with XCCP
XRFN  gn    an    vss   rppd w=0.5u l=96u             $ 50 kohm
XCW1  gp    vss   cparasitic c=2f
XCW2  gn    vss   cparasitic c=2f

* input inverters
M1    ap    gp    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2   $ 2 x the next stage for gain at 2.2 GHz
M2    ap    gp    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=2   $ 2 x n for a mid-rail trip point
M3    an    gn    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2
M4    an    gn    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=2
XCW3  ap    vss   cparasitic c=2f
XCW4  an    vss   cparasitic c=2f

* second inverters
M5    bp    ap    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1   $ half the input inverter
M6    bp    ap    vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1
M7    bn    an    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
M8    bn    an    vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XCW5  bp    vss   cparasitic c=2f
XCW6  bn    vss   cparasitic c=2f

* phase coupling
* The weak pair puts both edges on the differential crossing. Keep it after the
* second inverters, where the swing is nearly full. On the input inverters it
* latches, and 0.3 V of input cannot flip it.
M9    bn    bp    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, a third of the second inverter
M10   bn    bp    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
M11   bp    bn    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
M12   bp    bn    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1

* output driver
M13   out   bp    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 20 ps into 20 fF, n wide to centre the duty
M14   out   bp    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=2
XCW7  out   vss   cparasitic c=5f

.ends cml2cmos
