* ------------------------------------------------------------------------------
* bands.cir  Ring frequency at every band code and both control limits
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vcc   vcc   0  {vcc}
vmid  vmid  0  {0.50*vdd}
vctl  vctrl 0  {0.15*vdd}
vb0   b0    0  0
vb1   b1    0  0
vb2   b2    0  0
vb3   b3    0  0

* ------------------------------------------------------------------------------
* Bias, tuning and ring
* ------------------------------------------------------------------------------
Xbias vcc 0 ivco iv2i idiv ic2c ibuf                           bias
Xv2i  vcc 0 vctrl vmid iv2i itune                              v2i
Xvco  vcc vdd 0 ivco itune b0 b1 b2 b3 bufp bufn divp divn     vco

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

* The converter's reference lands on a diode, as in its own block.
XQd1  ic2c ic2c 0 0 npn13G2 Nx=1

* A kick on stage 1 starts the ring within a cycle.
.ic v(xvco.a1p)=2.3 v(xvco.a1n)=2.1

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
set noaskquit
op
let vs = v(vdd)
set vsup = "$&vs"
save bufp bufn
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = $vsup*($code%2)
  alter vb0 dc = $&bit
  let bit = $vsup*(floor($code/2)%2)
  alter vb1 dc = $&bit
  let bit = $vsup*(floor($code/4)%2)
  alter vb2 dc = $&bit
  let bit = $vsup*(floor($code/8)%2)
  alter vb3 dc = $&bit
  foreach share 0.15 0.85
    let level = $share*$vsup
    alter vctl dc = $&level
    tran 3.5p 4n 0 3.5p
    meas tran ta when v(bufp)=v(bufn) rise=1 td=1.6n
    meas tran tb when v(bufp)=v(bufn) rise=2 td=1.6n
    let cycles = floor(2.3n/(tb-ta))
    meas tran tc when v(bufp)=v(bufn) rise=$&cycles td=1.6n
    let freq = (cycles-1)/(tc-ta)
    set f$share = "$&freq"
  end
  if $code = 0
    echo "$code $f0.15 $f0.85" > bands.txt
  else
    echo "$code $f0.15 $f0.85" >> bands.txt
  end
end
.endc
