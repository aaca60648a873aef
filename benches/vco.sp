vco bench: ring gain at Vlo, Vmid and Vhi of bands 0 and 15, Vce and power
* ------------------------------------------------------------------------------
* vco.sp  Ring gain spread across a band, largest Vce, ring power
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vcc    vcc    0  {vcc}
vddr   vddr   0  {vdd}
vccr   vccr   0  {vcc}

* ------------------------------------------------------------------------------
* Band code and hold select
* ------------------------------------------------------------------------------
vb0    b0s    0  {vdd}
vb1    b1s    0  {vdd}
vb2    b2s    0  {vdd}
vb3    b3s    0  {vdd}
rb0    b0s    b0 1k
rb1    b1s    b1 1k
rb2    b2s    b2 1k
rb3    b3s    b3 1k
vh0    h0s    0  {vdd}
vh1    h1s    0  0
rh0    h0s    hold0 100
rh1    h1s    hold1 100

* ------------------------------------------------------------------------------
* Control references, bias, tuning and ring
* ------------------------------------------------------------------------------
* The ring and the V2I run from their own sources, so the power figure holds
* them alone.
Xcref  vdd  0 hold0 hold1 vmid vmaster vctrl                    ctrl_ref
Xbias  vcc  0 ictat iptat idiv ic2c ibuf                        bias
Xv2i   vccr vddr 0 vctrl vmid iptat ictat itune ilatch          v2i
Xvco   vccr vddr 0 ilatch itune b0 b1 b2 b3 bufp bufn divp divn vco

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Xbuf   vcc 0 ibuf bufp bufn outp outn                           out_buffer
Xdiv   vcc 0 idiv divp divn d2p d2n                             cml_div2
XCo1   outp 0 cap_cmim w=11.5u l=11.5u
XCo2   outn 0 cap_cmim w=11.5u l=11.5u
XCw1   bufp 0 cparasitic c=5f
XCw2   bufn 0 cparasitic c=5f
XCw3   divp 0 cparasitic c=5f
XCw4   divn 0 cparasitic c=5f
XCw5   d2p  0 cparasitic c=5f
XCw6   d2n  0 cparasitic c=5f
XCw7   vctrl 0 cparasitic c=5f
XCw8   itune 0 cparasitic c=5f
XCw9   ilatch 0 cparasitic c=5f
XCw10  vmaster 0 cparasitic c=5f
XQd1   ic2c ic2c 0 0 npn13G2 Nx=1

Ikick  xvco.a1n 0 pulse(0 0.3m 100p 50p 50p 100p 1)

* ------------------------------------------------------------------------------
* Vce of each HBT while it conducts (Vbe above 0.7 V at 27 C, -1.8 mV/K)
* ------------------------------------------------------------------------------
BQ1a   vce_q1a    0 v = (v(xvco.c1n)-v(xvco.t1))*(v(xvco.e3n)-v(xvco.t1) > 0.7-0.0018*(temper-27))
BQ1b   vce_q1b    0 v = (v(xvco.c1p)-v(xvco.t1))*(v(xvco.e3p)-v(xvco.t1) > 0.7-0.0018*(temper-27))
BH1p   vce_h1p    0 v = (v(xvco.a1p)-v(xvco.c1p))*(v(xvco.a1p)-v(xvco.c1p) > 0.7-0.0018*(temper-27))
BH1n   vce_h1n    0 v = (v(xvco.a1n)-v(xvco.c1n))*(v(xvco.a1n)-v(xvco.c1n) > 0.7-0.0018*(temper-27))
BL1a   vce_l1a    0 v = (v(xvco.c1n)-v(xvco.l1))*(v(xvco.e1p)-v(xvco.l1) > 0.7-0.0018*(temper-27))
BL1b   vce_l1b    0 v = (v(xvco.c1p)-v(xvco.l1))*(v(xvco.e1n)-v(xvco.l1) > 0.7-0.0018*(temper-27))
BQ1p   vce_q1p    0 v = (v(vccr)-v(xvco.e1p))*(v(xvco.a1p)-v(xvco.e1p) > 0.7-0.0018*(temper-27))
BQ1n   vce_q1n    0 v = (v(vccr)-v(xvco.e1n))*(v(xvco.a1n)-v(xvco.e1n) > 0.7-0.0018*(temper-27))
BQ2a   vce_q2a    0 v = (v(xvco.c2n)-v(xvco.t2))*(v(xvco.e1p)-v(xvco.t2) > 0.7-0.0018*(temper-27))
BQ2b   vce_q2b    0 v = (v(xvco.c2p)-v(xvco.t2))*(v(xvco.e1n)-v(xvco.t2) > 0.7-0.0018*(temper-27))
BH2p   vce_h2p    0 v = (v(xvco.a2p)-v(xvco.c2p))*(v(xvco.a2p)-v(xvco.c2p) > 0.7-0.0018*(temper-27))
BH2n   vce_h2n    0 v = (v(xvco.a2n)-v(xvco.c2n))*(v(xvco.a2n)-v(xvco.c2n) > 0.7-0.0018*(temper-27))
BL2a   vce_l2a    0 v = (v(xvco.c2n)-v(xvco.l2))*(v(xvco.e2p)-v(xvco.l2) > 0.7-0.0018*(temper-27))
BL2b   vce_l2b    0 v = (v(xvco.c2p)-v(xvco.l2))*(v(xvco.e2n)-v(xvco.l2) > 0.7-0.0018*(temper-27))
BQ2p   vce_q2p    0 v = (v(vccr)-v(xvco.e2p))*(v(xvco.a2p)-v(xvco.e2p) > 0.7-0.0018*(temper-27))
BQ2n   vce_q2n    0 v = (v(vccr)-v(xvco.e2n))*(v(xvco.a2n)-v(xvco.e2n) > 0.7-0.0018*(temper-27))
BQ3a   vce_q3a    0 v = (v(xvco.c3n)-v(xvco.t3))*(v(xvco.e2p)-v(xvco.t3) > 0.7-0.0018*(temper-27))
BQ3b   vce_q3b    0 v = (v(xvco.c3p)-v(xvco.t3))*(v(xvco.e2n)-v(xvco.t3) > 0.7-0.0018*(temper-27))
BH3p   vce_h3p    0 v = (v(xvco.a3p)-v(xvco.c3p))*(v(xvco.a3p)-v(xvco.c3p) > 0.7-0.0018*(temper-27))
BH3n   vce_h3n    0 v = (v(xvco.a3n)-v(xvco.c3n))*(v(xvco.a3n)-v(xvco.c3n) > 0.7-0.0018*(temper-27))
BL3a   vce_l3a    0 v = (v(xvco.c3n)-v(xvco.l3))*(v(xvco.e3p)-v(xvco.l3) > 0.7-0.0018*(temper-27))
BL3b   vce_l3b    0 v = (v(xvco.c3p)-v(xvco.l3))*(v(xvco.e3n)-v(xvco.l3) > 0.7-0.0018*(temper-27))
BQ3p   vce_q3p    0 v = (v(vccr)-v(xvco.e3p))*(v(xvco.a3p)-v(xvco.e3p) > 0.7-0.0018*(temper-27))
BQ3n   vce_q3n    0 v = (v(vccr)-v(xvco.e3n))*(v(xvco.a3n)-v(xvco.e3n) > 0.7-0.0018*(temper-27))
BQbp   vce_qbp    0 v = (v(vccr)-v(bufp))*(v(xvco.a3p)-v(bufp) > 0.7-0.0018*(temper-27))
BQbn   vce_qbn    0 v = (v(vccr)-v(bufn))*(v(xvco.a3n)-v(bufn) > 0.7-0.0018*(temper-27))
BQdp   vce_qdp    0 v = (v(vccr)-v(divp))*(v(xvco.a2p)-v(divp) > 0.7-0.0018*(temper-27))
BQdn   vce_qdn    0 v = (v(vccr)-v(divn))*(v(xvco.a2n)-v(divn) > 0.7-0.0018*(temper-27))

Bmax1  vce_1      0 v = max(max(max(max(v(vce_q1a),v(vce_q1b)),v(vce_h1p)),v(vce_h1n)),
+ max(max(max(v(vce_l1a),v(vce_l1b)),v(vce_q1p)),v(vce_q1n)))
Bmax2  vce_2      0 v = max(max(max(max(v(vce_q2a),v(vce_q2b)),v(vce_h2p)),v(vce_h2n)),
+ max(max(max(v(vce_l2a),v(vce_l2b)),v(vce_q2p)),v(vce_q2n)))
Bmax3  vce_3      0 v = max(max(max(max(v(vce_q3a),v(vce_q3b)),v(vce_h3p)),v(vce_h3n)),
+ max(max(max(v(vce_l3a),v(vce_l3b)),v(vce_q3p)),v(vce_q3n)))
Bmaxo  vce_o      0 v = max(max(v(vce_qbp),v(vce_qbn)),
+ max(v(vce_qdp),v(vce_qdn)))
Ball   vce_all    0 v = max(max(max(v(vce_1),v(vce_2)),v(vce_3)),v(vce_o))

* ------------------------------------------------------------------------------
* Runs at Vlo, Vmid and Vhi of bands 0 and 15
* ------------------------------------------------------------------------------
* Hold codes 01, 10 and 11 force Vlo, Vmid and Vhi through the ctrl_ref paths.
* Each run measures 10 periods from 4 ns at 5 ps steps. A failed measure leaves
* its time at zero, so the figures that use it come out wrong, never stale.
* The power figure stays at band 15, the last band run. Frequencies are read
* from each run's own plot, because "$&" keeps five digits, which moves the
* spread by tenths of a percent.
.control
set noaskquit
option numdgt=10
op
let vs = v(vdd)
set vsup = "$&vs"
foreach band 0 15
  if $band = 0
    set bit = 0
  else
    set bit = $vsup
  end
  alter vb0 dc = $bit
  alter vb1 dc = $bit
  alter vb2 dc = $bit
  alter vb3 dc = $bit
  foreach run 0 1 2
    if $run = 1
      alter vh0 dc = 0
    else
      alter vh0 dc = $vsup
    end
    if $run = 0
      alter vh1 dc = 0
    else
      alter vh1 dc = $vsup
    end
    tran 5p 14n 0 5p
    let ta = 0
    let tb = 0
    meas tran ta when v(bufp)=v(bufn) rise=1 td=4n
    meas tran tpair when v(bufp)=v(bufn) rise=2 td=4n

    * A ring under about 1.1 GHz (band 0 at Vlo, slow and cold) does not give 10
    * periods by 14 ns, so the run is repeated for 10.5 periods and 1 ns more.
    * Every CI corner stays at 14 ns.
    let tend = ta+10.5*(tpair-ta)
    if tend > 14e-9
      let stop = tend+1e-9
      set stoptime = "$&stop"
      tran 5p $stoptime 0 5p
      let ta = 0
      let tb = 0
      meas tran ta when v(bufp)=v(bufn) rise=1 td=4n
    end
    meas tran tb when v(bufp)=v(bufn) rise=11 td=4n
    let fring = 10/(tb-ta)
    meas tran vlimit avg v(vctrl) from=4n to=14n
    set plot$run = $curplot
    meas tran vcepeak max v(vce_all) from=4n to=14n
    set vce$run = "$&vcepeak"
    let pring = -i(vccr)*v(vccr)-i(vddr)*v(vddr)
    meas tran pavg avg pring from=4n to=14n
    set p$run = "$&pavg"
  end

  * local slopes
  let f0 = {$plot0}.fring
  let f1 = {$plot1}.fring
  let f2 = {$plot2}.fring
  let y0 = ln(f0)
  let y1 = ln(f1)
  let y2 = ln(f2)
  let v0 = {$plot0}.vlimit
  let v1 = {$plot1}.vlimit
  let v2 = {$plot2}.vlimit
  let secant_low = (y1-y0)/(v1-v0)
  let secant_high = (y2-y1)/(v2-v1)
  let curvature = (secant_high-secant_low)/(v2-v0)
  let slope_lo = secant_low-curvature*(v1-v0)
  let slope_mid = secant_low+curvature*(v1-v0)
  let slope_hi = secant_high+curvature*(v2-v1)
  let slope_max = max(max(slope_lo, slope_mid), slope_hi)
  let slope_min = min(min(slope_lo, slope_mid), slope_hi)
  let spread = 100*(slope_max-slope_min)/abs(slope_mid)
  set spread$band = "$&spread"

  let vcepeak = max(max({$vce0}, {$vce1}), {$vce2})
  set vceband$band = "$&vcepeak"
  echo "band $band: slopes at Vlo, Vmid, Vhi $&slope_lo $&slope_mid $&slope_hi per V"
  echo "band $band: f at Vlo, Vmid, Vhi $&f0 $&f1 $&f2 Hz"
  echo "band $band: vctrl $&v0 $&v1 $&v2 V"
end

* band figures
let gain_spread_b0_pct = $spread0
let gain_spread_b15_pct = $spread15
let gain_spread_pct = max(gain_spread_b0_pct, gain_spread_b15_pct)
let vce_b0_v = $vceband0
let vce_b15_v = $vceband15
let vce_max_v = max(vce_b0_v, vce_b15_v)
let vlo_v = v0
let vmid_v = v1
let vhi_v = v2
let power_mw = max(max({$p0}, {$p1}), {$p2})*1e3
print gain_spread_b0_pct gain_spread_b15_pct gain_spread_pct
print vce_b0_v vce_b15_v vce_max_v
print vlo_v vmid_v vhi_v power_mw
rusage time
.endc
.end
