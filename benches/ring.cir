* ------------------------------------------------------------------------------
* ring.cir  Ring with bias, V2I and its loads at one setting
* ------------------------------------------------------------------------------
* The including deck defines band and vctrl_set.

* The ring's operating point is found by gmin stepping: 1000 direct iterations (the
* project's limit, which the loop decks need, failure note 20) failed in every ring
* run read (bands bench at tt and fast, a loop bench ring run) and cost about 4
* CPU-seconds a run before gmin stepping. 100 give the same waveform.
.option itl1=100

Vvdd   vdd 0 {vdd}
Vvcc   vcc 0 {vcc}

* ------------------------------------------------------------------------------
* Control voltage, Vmid and band code, 1 kohm source impedance
* ------------------------------------------------------------------------------
Vctl   ctl_src 0 {vctrl_set}
Vmid   mid_src 0 {vdd/2}
Vb0    b0_src  0 {vdd*(floor(band/1)-2*floor(band/2))}
Vb1    b1_src  0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2    b2_src  0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3    b3_src  0 {vdd*(floor(band/8)-2*floor(band/16))}
Rctl   ctl_src vctrl 1k
Rmid   mid_src vmid  1k
Rb0    b0_src  b0    1k
Rb1    b1_src  b1    1k
Rb2    b2_src  b2    1k
Rb3    b3_src  b3    1k

* ------------------------------------------------------------------------------
* Ring, tuning and the blocks it drives
* ------------------------------------------------------------------------------
Xbias  vcc 0 ictat iptat idiv ic2c ibuf                        bias
Xv2i   vcc vdd 0 vctrl vmid iptat ictat itune ilatch           v2i
Xvco   vcc vdd 0 ilatch itune b0 b1 b2 b3 bufp bufn divp divn  vco
Xbuf   vcc 0 ibuf bufp bufn outp outn                          out_buffer
Xdiv   vcc 0 idiv divp divn d2p d2n                            cml_div2
Xconv  vcc vdd 0 ic2c d2p d2n clk2                             cml2cmos

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
XCoutp outp 0 cap_cmim w=11.5u l=11.5u
XCoutn outn 0 cap_cmim w=11.5u l=11.5u
XCclk  clk2 0 cparasitic c=15f
XCw1   bufp 0 cparasitic c=5f
XCw2   bufn 0 cparasitic c=5f
XCw3   divp 0 cparasitic c=5f
XCw4   divn 0 cparasitic c=5f
XCw5   itune 0 cparasitic c=5f
XCw6   ilatch 0 cparasitic c=5f

* A 100 ps pull on one ring node, 100 ps after the start, sets off the balanced
* ring. A kick at t = 0, or one that pushed the node above vcc, stopped some
* fast-corner runs on a timestep failure in the bias core.
Ikick xvco.a1n 0 pulse(0 0.3m 100p 50p 50p 100p 1)
