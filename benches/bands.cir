* ------------------------------------------------------------------------------
* bands.cir  Ring frequency at every band code and both control limits
* ------------------------------------------------------------------------------
* bands.sh adds the runs, one transient for each band and limit.

* The ring's operating point is found by gmin stepping: 1000 direct iterations (the
* project's limit, which the loop decks need, failure note 20) failed in every ring
* run read (bands bench at tt and fast, a loop bench ring run) and cost about 4
* CPU-seconds a run before gmin stepping. 100 give the same waveform.
.option itl1=100

vdd   vdd   0  {vdd}
vcc   vcc   0  {vcc}

* ------------------------------------------------------------------------------
* Band code and hold select, 1 kohm and 100 ohm sources
* ------------------------------------------------------------------------------
vb0   b0s   0  0
vb1   b1s   0  0
vb2   b2s   0  0
vb3   b3s   0  0
rb0   b0s   b0 1k
rb1   b1s   b1 1k
rb2   b2s   b2 1k
rb3   b3s   b3 1k
vh0   h0s   0  {vdd}
vh1   h1s   0  0
rh0   h0s   hold0 100
rh1   h1s   hold1 100

* ------------------------------------------------------------------------------
* Control references, bias, tuning and ring
* ------------------------------------------------------------------------------
* The hold paths force the slave node, so Vlo and Vhi follow the divider.
Xcref vdd 0 hold0 hold1 vmid vmaster vctrl                     ctrl_ref
Xbias vcc 0 ictat iptat idiv ic2c ibuf                         bias
Xv2i  vcc vdd 0 vctrl vmid iptat ictat itune ilatch            v2i
Xvco  vcc vdd 0 ilatch itune b0 b1 b2 b3 bufp bufn divp divn   vco

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The next stages, with 50 um of route to each
Xbuf  vcc 0 ibuf bufp bufn outp outn                           out_buffer
Xdiv  vcc 0 idiv divp divn d2p d2n                             cml_div2
XCo1  outp 0 cap_cmim w=11.5u l=11.5u
XCo2  outn 0 cap_cmim w=11.5u l=11.5u
XCw1  bufp 0 cparasitic c=5f
XCw2  bufn 0 cparasitic c=5f
XCw3  divp 0 cparasitic c=5f
XCw4  divn 0 cparasitic c=5f
XCw5  d2p  0 cparasitic c=5f
XCw6  d2n  0 cparasitic c=5f
XCw7  vctrl 0 cparasitic c=5f
XCw8  itune 0 cparasitic c=5f
XCw9  ilatch 0 cparasitic c=5f
XCw10 vmaster 0 cparasitic c=5f

* The converter's reference lands on a diode, as in its own block.
XQd1  ic2c ic2c 0 0 npn13G2 Nx=1

* A 100 ps pull on one ring node, 100 ps after the start, sets off the balanced
* ring. A kick at t = 0, or one that pushed the node above vcc, stopped some
* fast-corner runs on a timestep failure in the bias core.
Ikick xvco.a1n 0 pulse(0 0.3m 100p 50p 50p 100p 1)
