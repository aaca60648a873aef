* ------------------------------------------------------------------------------
* mssf_trim.cir  Control step at a trim change under the hold
* ------------------------------------------------------------------------------
* One filter slice runs the closure sequence once for each trim code. Figure
* lines start with "figure".

.param b0 = 0 b1 = 0 b2 = 0
.param t_up = 0.3n t_release = 20.3n t_force = 30.3n t_down = 50.3n t_back = 70.3n

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------
* fb sits at 0.5 pi, where the master samples close to Vmid, so the running
* loop pulls vctrl little on its own.

vdd    vdd    0 {vdd}
vhold0 hold0  0 0

vref   refs   0 pulse(0 {vdd} 0.3n 40p 40p 4.96n 10n)
rref   refs   ref 100
vfb    fbs    0 pulse(0 {vdd} 2.8n 40p 40p 4.96n 10n)
rfb    fbs    fb  100

* ------------------------------------------------------------------------------
* Logic sequence
* ------------------------------------------------------------------------------
* Every control moves on a ref source edge with the same 40 ps ramp and
* 100 ohm as ref. Vmid is forced, the trim goes from 0 to the code at t_up
* and the loop is released two periods later. Vmid is forced again at
* t_force, the trim returns to 0 two periods after that, and the loop is
* released two periods later again.

vh1    h1s    0 pwl(0 {vdd} {t_release} {vdd} {t_release+40p} 0 {t_force} 0 {t_force+40p} {vdd}
+                   {t_back} {vdd} {t_back+40p} 0)
ven    ens    0 pwl(0 0 {t_release} 0 {t_release+40p} {vdd} {t_force} {vdd} {t_force+40p} 0
+                   {t_back} 0 {t_back+40p} {vdd})
vt0    t0s    0 pwl(0 0 {t_up} 0 {t_up+40p} {b0*vdd} {t_down} {b0*vdd} {t_down+40p} 0)
vt1    t1s    0 pwl(0 0 {t_up} 0 {t_up+40p} {b1*vdd} {t_down} {b1*vdd} {t_down+40p} 0)
vt2    t2s    0 pwl(0 0 {t_up} 0 {t_up+40p} {b2*vdd} {t_down} {b2*vdd} {t_down+40p} 0)
rh1    h1s    hold1 100
ren    ens    en    100
rt0    t0s    t0    100
rt1    t1s    t1    100
rt2    t2s    t2    100

* ------------------------------------------------------------------------------
* Filter slice with the V2I gate as load
* ------------------------------------------------------------------------------

xclk   vdd 0 ref en phi1 phi1b phi2 phi2b rst rstb         nonoverlap
xpd    vdd 0 ref fb xo                                     xor_pd
xflt   vdd 0 xo phi1 phi1b phi2 phi2b rst rstb vmid t0 t1 t2 vm vc mssf
xcr    vdd 0 hold0 hold1 vmid vm vc                        ctrl_ref
xgate  vc 0 cap_cmim w=5.4u l=5.4u                         $ 44 fF, the V2I input

.ic v(vm)={0.5*vdd} v(vc)={0.5*vdd}

* The self-test's Vlo and Vhi entries leave the lower branch nodes of
* ctrl_ref at Vlo, and they float there through the search. They start at
* Vlo, which is as far from Vmid as a later closure can find them, so a
* release that joined them to master or slave would show in the step.
.ic v(xcr.sl)={0.395*vdd} v(xcr.ml)={0.395*vdd}

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* vctrl is read just before each trim change, at the release edge, and one
* period later, just before the first phi2 that carries a phase sample. The
* step is the larger of the two later reads against the first. The dip while
* the hold is forced is not read, because the loop is open then and the
* forcing switches pull it back. Up to the last read the running loop has
* shared only the master that was forced to Vmid, so the step holds the trim
* change and the release and none of the loop's own correction.
*
* reltol is tightened to 1e-4, because at the default a 50 ps step cap moved
* the step of code 7 back to 0 by 2.4 mV. With it the 50 ps cap keeps the
* reads within 0.3 mV of a 5 ps run at about half the CPU of a 10 ps cap.
* The option is a card, so that every reset keeps it.

.options reltol=1e-4

.control
set noaskquit
let worst = 0
let held = 0
foreach code 1 2 3 4 5 6 7
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  if $code eq 1 or $code eq 3 or $code eq 5 or $code eq 7
    alterparam b0 = 1
  end
  if $code eq 2 or $code eq 3 or $code eq 6 or $code eq 7
    alterparam b1 = 1
  end
  if $code ge 4
    alterparam b2 = 1
  end
  reset
  tran 2p 80.4n 0 50p
  meas tran up0   find v(vc) at=0.3n
  meas tran up1   find v(vc) at=20.3n
  meas tran up2   find v(vc) at=30.3n
  meas tran down0 find v(vc) at=50.3n
  meas tran down1 find v(vc) at=70.3n
  meas tran down2 find v(vc) at=80.3n

  * larger read of each change, with its sign
  let up = 1e3 * (up1 - up0)
  if abs(up2 - up0) > abs(up1 - up0)
    let up = 1e3 * (up2 - up0)
  end
  let down = 1e3 * (down1 - down0)
  if abs(down2 - down0) > abs(down1 - down0)
    let down = 1e3 * (down2 - down0)
  end
  echo "figure trim_up_c$code = $&up"
  echo "figure trim_down_c$code = $&down"

  * worst over the codes, and the part left at the release edge
  if abs(up) > worst
    let worst = abs(up)
  end
  if abs(down) > worst
    let worst = abs(down)
  end
  if 1e3 * abs(up1 - up0) > held
    let held = 1e3 * abs(up1 - up0)
  end
  if 1e3 * abs(down1 - down0) > held
    let held = 1e3 * abs(down1 - down0)
  end
end
echo "figure trim_step_mv = $&worst"
echo "figure trim_hold_mv = $&held"

* trim change on the release edge itself, code 4
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 1
alterparam t_release = 0.3n
alterparam t_force = 1u
alterparam t_down = 1u
alterparam t_back = 2u
reset
tran 2p 10.4n 0 50p
meas tran same0 find v(vc) at=0.3n
meas tran same1 find v(vc) at=10.3n
let same = 1e3 * abs(same1 - same0)
echo "figure trim_same_edge_mv = $&same"
.endc
