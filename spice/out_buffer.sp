* ------------------------------------------------------------------------------
* out_buffer.sp  CML output buffer for 200 fF per side
* ------------------------------------------------------------------------------

.subckt out_buffer vcc vss iref inp inn outp outn
* Wire loads are 2 fF on the common emitter and 5 fF on nodes that leave the cell.

* reference mirror
* The pair's common emitter swings at twice the clock rate and its Cbc couples into
* the mirror node. The capacitor keeps the tail current flat.
XQR   iref  iref  er    vss  npn13G2 Nx=1             $ 50 uA at half the tail density
XRER  er    vss   vss   rppd w=0.5u l=8.3u            $ 4.36 kohm, 0.2 V plus the 18 mV density step
XCR   iref  vss   cap_cmim w=18u l=18u                $ 0.5 pF

* base bias
* The pair is AC coupled with its bases at 0.8 vcc, which keeps the emitters within
* 1.45 V of the collectors. Driven straight from a 1.3 V follower, a conducting
* transistor reaches Vce = 1.6 V at -40 C and 2.625 V.
XRB1  vcc   bb    vss   rppd w=0.5u l=19u             $ 10 kohm top, bb at 0.8 vcc
XRB2  bb    vss   vss   rppd w=0.5u l=77u             $ 40 kohm bottom, 50 uA
XRIP  bb    bp    vss   rppd w=0.5u l=19u             $ 10 kohm, 50 MHz corner with XCCP
XRIN  bb    bn    vss   rppd w=0.5u l=19u             $ 10 kohm

* input coupling
XCCP  inp   bp    cap_cmim w=15u l=15u                $ 340 fF, 6 x the pair's input
XCCN  inn   bn    cap_cmim w=15u l=15u                $ 340 fF
XCW1  bp    vss   cparasitic c=5f                     ; bottom plate and route
XCW2  bn    vss   cparasitic c=5f

* output pair
XRLP  vcc   outn  vss   rppd w=2u l=1.65u             $ 250 ohm, 0.5 V at 2 mA, 3 GHz pole with 210 fF
XRLN  vcc   outp  vss   rppd w=2u l=1.65u             $ 250 ohm
XQ1   outn  bp    et    vss  npn13G2 Nx=2             $ 2 mA, under the fT knee of Nx=2
XQ2   outp  bn    et    vss  npn13G2 Nx=2
XCW3  outp  vss   cparasitic c=5f
XCW4  outn  vss   cparasitic c=5f
XCW5  et    vss   cparasitic c=2f

* tail
XQT1  et    iref  et1   vss  npn13G2 Nx=10            $ 1 mA each, 20 x iref from two Nx=10
XQT2  et    iref  et2   vss  npn13G2 Nx=10
XRT1  et1   vss   vss   rppd w=2u l=1.3u              $ 200 ohm, 0.2 V
XRT2  et2   vss   vss   rppd w=2u l=1.3u              $ 200 ohm

.ends out_buffer
