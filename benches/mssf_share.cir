* ------------------------------------------------------------------------------
* mssf_share.cir  Completeness of the charge sharing at each trim code
* ------------------------------------------------------------------------------
* Two filter slices start with master and slave apart in opposite senses and
* share to the same level near Vmid, the worst level for the switch. Each
* sees the same switch charge at that level, so their difference holds the
* unfinished sharing alone. Figure lines start with "figure".

.param b0 = 0 b1 = 0 b2 = 0 spread = 0.15

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
ven    en     0 {vdd}
vhold  hold   0 0
vt0    t0     0 {b0*vdd}
vt1    t1     0 {b1*vdd}
vt2    t2     0 {b2*vdd}

vref   refs   0 pulse(0 {vdd} 0.3n 40p 40p 4.96n 10n)
vfb    fbs    0 pulse(0 {vdd} 2.8n 40p 40p 4.96n 10n)

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------

rrefa  refs   refa 100
rfba   fbs    fba  100
xclka  vdd 0 refa en p1a p1ba p2a p2ba ra rba              nonoverlap
xpda   vdd 0 refa fba xoa                                  xor_pd
xflta  vdd 0 xoa p1a p1ba p2a p2ba ra rba vmid_a t0 t1 t2 vm_a vc_a mssf
xcra   vdd 0 hold hold vmid_a vm_a vc_a                       ctrl_ref
xgatea vc_a 0 cap_cmim w=5.4u l=5.4u                        $ 44 fF, the V2I input

rrefb  refs   refb 100
rfbb   fbs    fbb  100
xclkb  vdd 0 refb en p1b p1bb p2b p2bb rb rbb              nonoverlap
xpdb   vdd 0 refb fbb xob                                  xor_pd
xfltb  vdd 0 xob p1b p1bb p2b p2bb rb rbb vmid_b t0 t1 t2 vm_b vc_b mssf
xcrb   vdd 0 hold hold vmid_b vm_b vc_b                       ctrl_ref
xgateb vc_b 0 cap_cmim w=5.4u l=5.4u

.ic v(vm_a)={0.55*vdd} v(vc_a)={(0.5-spread)*vdd} v(vm_b)={0.45*vdd} v(vc_b)={(0.5+spread)*vdd}

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* The slave start is set from the expected update of each code, so that both
* slices end near Vmid. Sharing is read when rst rises, after phi2 has
* opened.

.control
set noaskquit
set worst = 100
foreach code 0 1 2 3 4 5 6 7
  let expect = 0.75 - 0.057 * $code
  let slave = 0.05 * expect / (1 - expect)
  alterparam spread = $&slave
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
  tran 2p 1.7n 0 10p
  meas tran vddv find v(vdd) at=0.2n
  let half = vddv / 2
  meas tran ma0 find v(vm_a) when v(p2a)=$&half rise=1
  meas tran ca0 find v(vc_a) when v(p2a)=$&half rise=1
  meas tran mb0 find v(vm_b) when v(p2b)=$&half rise=1
  meas tran cb0 find v(vc_b) when v(p2b)=$&half rise=1
  meas tran ma1 find v(vm_a) when v(ra)=$&half rise=1
  meas tran ca1 find v(vc_a) when v(ra)=$&half rise=1
  meas tran mb1 find v(vm_b) when v(rb)=$&half rise=1
  meas tran cb1 find v(vc_b) when v(rb)=$&half rise=1
  let share = 100 * (1 - ((ma1 - ca1) - (mb1 - cb1)) / ((ma0 - ca0) - (mb0 - cb0)))
  echo "figure share_c$code = $&share"
  if share < $worst
    set worst = "$&share"
  end
end
echo "figure share_min_pct = $worst"
.endc
