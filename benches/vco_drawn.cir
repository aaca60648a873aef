* ------------------------------------------------------------------------------
* vco_drawn.cir  Drawn ring alone, fed as the V2I feeds it
* ------------------------------------------------------------------------------
* The command bench vco_drawn.sh sets the tail currents and the band code.

.param itune_a=164u ilatch_a=164u band_code=15

vcc    vcc    0  {vcc}
vdd    vdd    0  {vdd}
vccl   vccl   0  {vcc}

* ------------------------------------------------------------------------------
* Tail currents and band code
* ------------------------------------------------------------------------------
* The V2I's outputs are mirror drains, so the ring's pins see current sources.
iit    vcc    itune    {itune_a}
iil    vcc    ilatch   {ilatch_a}
vb0    b0s    0  {vdd*(floor(band_code/1)-2*floor(band_code/2))}
vb1    b1s    0  {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vb2    b2s    0  {vdd*(floor(band_code/4)-2*floor(band_code/8))}
vb3    b3s    0  {vdd*(floor(band_code/8)-2*floor(band_code/16))}
rb0    b0s    b0 1k
rb1    b1s    b1 1k
rb2    b2s    b2 1k
rb3    b3s    b3 1k

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------
* Each output drives one HBT base of the output buffer or the CML divider.
Xvco   vcc vdd 0 ilatch itune b0 b1 b2 b3 bufp bufn divp divn vco
XLbp   vccl bufp lbp 0 npn13G2 Nx=1
XLbn   vccl bufn lbn 0 npn13G2 Nx=1
XLdp   vccl divp ldp 0 npn13G2 Nx=1
XLdn   vccl divn ldn 0 npn13G2 Nx=1
ilbp   lbp 0 100u
ilbn   lbn 0 100u
ildp   ldp 0 100u
ildn   ldn 0 100u

Ikick  xvco.a1n 0 pulse(0 0.3m 100p 50p 50p 100p 1)
