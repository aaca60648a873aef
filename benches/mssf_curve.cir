* ------------------------------------------------------------------------------
* mssf_curve.cir  Sampled master voltage against reference phase
* ------------------------------------------------------------------------------
* One filter slice, run once for each phase. Every run starts with master and
* slave at Vmid and samples the master at the end of the first full phi1, so
* the curve carries no memory. Figure lines start with "figure".

.param phase = 0.5

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
ven    en     0 {vdd}
vhold  hold   0 0
vt0    t0     0 0
vt1    t1     0 0
vt2    t2     0 {vdd}

vref   refs   0 pulse(0 {vdd} 0.3n 40p 40p 4.96n 10n)
rref   refs   ref 100
vfb    fbs    0 pulse(0 {vdd} {0.3n+5n*phase} 40p 40p 4.96n 10n)
rfb    fbs    fb  100

* ------------------------------------------------------------------------------
* Filter slice, code 4, with the V2I gate as load
* ------------------------------------------------------------------------------

xclk   vdd 0 ref en phi1 phi1b phi2 phi2b rst rstb         nonoverlap
xpd    vdd 0 ref fb xo                                     xor_pd
xflt   vdd 0 xo phi1 phi1b phi2 phi2b rst rstb vmid t0 t1 t2 vm vc mssf
xcr    vdd 0 hold hold vmid vm vc                          ctrl_ref
xgate  vc 0 cap_cmim w=5.4u l=5.4u                         $ 44 fF, the V2I input

.ic v(vm)={0.5*vdd} v(vc)={0.5*vdd}

* ------------------------------------------------------------------------------
* Phase sweep
* ------------------------------------------------------------------------------
* The 10 ps step cap keeps the sampled voltage within 0.1 mV of a 5 ps run.
* Kpd at 0.15 pi and 0.85 pi is taken over 0.04 pi inside the lock range,
* because a pair across its end would straddle the phi1 gap. The charge and
* discharge time constants come from three equal steps while the XOR output
* holds (high at 0.95 pi, low at 0.05 pi).

.control
set noaskquit
foreach tag 05 15 19 25 35 45 55 65 75 81 85 95
  alterparam phase = 0.$tag
  reset
  tran 2p 11n 0 10p
  meas tran vddv find v(vdd) at=0.2n
  let half = vddv / 2
  meas tran vs find v(vm) when v(phi1)=$&half fall=2
  echo "figure vs_p$tag = $&vs"
  set vs$tag = "$&vs"
  if $tag eq 05
    meas tran w1 find v(vm) at=2.5n
    meas tran w2 find v(vm) at=3.7n
    meas tran w3 find v(vm) at=4.9n
    let tau = 1.2 / ln((w1 - w2) / (w2 - w3))
    set taufall = "$&tau"
    echo "figure tau_fall_ns = $&tau"
  end
  if $tag eq 95
    meas tran w1 find v(vm) at=2.5n
    meas tran w2 find v(vm) at=3.7n
    meas tran w3 find v(vm) at=4.9n
    let tau = 1.2 / ln((w1 - w2) / (w2 - w3))
    set taurise = "$&tau"
    echo "figure tau_rise_ns = $&tau"
  end
  if $tag eq 45
    set vddv = "$&vddv"
    meas tran tref when v(ref)=$&half rise=2
    meas tran tp1f when v(phi1)=$&half fall=2
    meas tran tp1r when v(phi1)=$&half rise=1
    meas tran tp2r when v(phi2)=$&half rise=1
    meas tran tp2f when v(phi2)=$&half fall=1
    let phi1w = 1e9 * (tp1f - tp1r)
    let phi1e = 1e9 * (tp1f - tref)
    let phi2w = 1e9 * (tp2f - tp2r)
    echo "figure phi1_ns = $&phi1w"
    echo "figure phi1_end_ns = $&phi1e"
    echo "figure phi2_ns = $&phi2w"
  end
end

* gain and limits from the curve
let r1c1 = ($taurise + $taufall) / 2
let klo = ($vs19 - $vs15) / (0.04 * pi)
let kmid = ($vs55 - $vs45) / (0.1 * pi)
let khi = ($vs85 - $vs81) / (0.04 * pi)
let kmax = klo
if khi > kmax
  let kmax = khi
end
if kmid > kmax
  let kmax = kmid
end
let kmin = klo
if khi < kmin
  let kmin = khi
end
if kmid < kmin
  let kmin = kmid
end
let spread = 100 * (kmax - kmin) / kmid
let vlo = $vs15
let vhi = $vs85
let vmidc = ($vs45 + $vs55) / 2
let vlof = vlo / $vddv
let vhif = vhi / $vddv
let kvpi = kmid * pi / $vddv
echo "figure r1c1_ns = $&r1c1"
echo "figure kpd_lo = $&klo"
echo "figure kpd_mid = $&kmid"
echo "figure kpd_hi = $&khi"
echo "figure kpd_spread_pct = $&spread"
echo "figure kpd_vdd_pi = $&kvpi"
echo "figure vlo_v = $&vlo"
echo "figure vhi_v = $&vhi"
echo "figure vmid_v = $&vmidc"
echo "figure vlo_frac = $&vlof"
echo "figure vhi_frac = $&vhif"
.endc
