* ------------------------------------------------------------------------------
* mssf_ripple.cir  Control ripple at the reference frequency, locked at mid
* ------------------------------------------------------------------------------
* One filter slice at 0.5 pi and code 0, the smallest slave and so the
* largest ripple. It starts with master and slave at Vmid, which is within a
* few millivolts of its lock, and settles for three periods before the
* fourth is read. Figure lines start with "figure".

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
ven    en     0 {vdd}
vhold  hold   0 0

vref   refs   0 pulse(0 {vdd} 0.3n 40p 40p 4.96n 10n)
rref   refs   ref 100
vfb    fbs    0 pulse(0 {vdd} 2.8n 40p 40p 4.96n 10n)
rfb    fbs    fb  100

* ------------------------------------------------------------------------------
* Filter slice, code 0, with the V2I gate as load
* ------------------------------------------------------------------------------

xclk   vdd 0 ref en phi1 phi1b phi2 phi2b rst rstb         nonoverlap
xpd    vdd 0 ref fb xo                                     xor_pd
xflt   vdd 0 xo phi1 phi1b phi2 phi2b rst rstb vmid 0 0 0 vm vc mssf
xcr    vdd 0 hold hold vmid vm vc                          ctrl_ref
xgate  vc 0 cap_cmim w=5.4u l=5.4u                         $ 44 fF, the V2I input

.ic v(vm)={0.5*vdd} v(vc)={0.5*vdd}

* ------------------------------------------------------------------------------
* Fourth period
* ------------------------------------------------------------------------------
* The amplitude at fref is twice the mean of vctrl times the unit phasor
* over exactly one period. The lock offset is the held slave less the master
* sample that it settles to, the share of the switch charge that the loop
* must hold off.

.control
set noaskquit
tran 2p 40.1n 0 10p
let wc = v(vc) * cos(2 * pi * 1e8 * time)
let ws = v(vc) * sin(2 * pi * 1e8 * time)
meas tran ic integ wc from=30n to=40n
meas tran is integ ws from=30n to=40n
meas tran vhi max v(vc) from=30n to=40n
meas tran vlo min v(vc) from=30n to=40n
meas tran vddv find v(vdd) at=0.2n
let half = vddv / 2
meas tran vs find v(vm) when v(phi1)=$&half fall=4
meas tran vheld find v(vc) when v(phi1)=$&half fall=4
let ripple = 1e3 * 2e8 * sqrt(ic * ic + is * is)
let peak = 1e3 * (vhi - vlo)
let offset = 1e3 * (vheld - vs)
echo "figure ripple_mv = $&ripple"
echo "figure ripple_pp_mv = $&peak"
echo "figure lock_offset_mv = $&offset"
.endc
