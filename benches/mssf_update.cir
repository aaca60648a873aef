* ------------------------------------------------------------------------------
* mssf_update.cir  Slave update at each trim code and master memory
* ------------------------------------------------------------------------------
* Two filter slices start with the slave at Vmid and the master 0.05 vdd
* above or below it. Their difference gives the share of the step that the
* slave takes in one window, with the part of the switch charge that moves
* with level kept and the rest dropped out. Figure lines start with
* "figure".

.param b0 = 0 b1 = 0 b2 = 0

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

rrefc  refs   refc 100
rfbc   fbs    fbc  100
xclkc  vdd 0 refc en p1c p1bc p2c p2bc rc rbc              nonoverlap
xpdc   vdd 0 refc fbc xoc                                  xor_pd
xfltc  vdd 0 xoc p1c p1bc p2c p2bc rc rbc vmid_c t0 t1 t2 vm_c vc_c mssf
xcrc   vdd 0 hold hold vmid_c vm_c vc_c                       ctrl_ref
xgatec vc_c 0 cap_cmim w=5.4u l=5.4u

rrefd  refs   refd 100
rfbd   fbs    fbd  100
xclkd  vdd 0 refd en p1d p1bd p2d p2bd rd rbd              nonoverlap
xpdd   vdd 0 refd fbd xod                                  xor_pd
xfltd  vdd 0 xod p1d p1bd p2d p2bd rd rbd vmid_d t0 t1 t2 vm_d vc_d mssf
xcrd   vdd 0 hold hold vmid_d vm_d vc_d                       ctrl_ref
xgated vc_d 0 cap_cmim w=5.4u l=5.4u

.ic v(vm_c)={0.55*vdd} v(vc_c)={0.5*vdd} v(vm_d)={0.45*vdd} v(vc_d)={0.5*vdd}

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* Memory is read at code 0, where the masters leave phi2 furthest from Vmid,
* 0.5 ns after phi1 closes again so that node m has settled onto the master.
* It is taken against Vmid just before the reset, so the kick on vmid counts.

.control
set noaskquit
foreach code 0 1 2 3 4 5 6 7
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
  if $code eq 0
    tran 2p 2.8n 0 10p
  else
    tran 2p 1.7n 0 10p
  end
  meas tran vddv find v(vdd) at=0.2n
  let half = vddv / 2
  meas tran mc0 find v(vm_c) when v(p2c)=$&half rise=1
  meas tran cc0 find v(vc_c) when v(p2c)=$&half rise=1
  meas tran md0 find v(vm_d) when v(p2d)=$&half rise=1
  meas tran cd0 find v(vc_d) when v(p2d)=$&half rise=1
  meas tran mc1 find v(vm_c) when v(rc)=$&half rise=1
  meas tran cc1 find v(vc_c) when v(rc)=$&half rise=1
  meas tran md1 find v(vm_d) when v(rd)=$&half rise=1
  meas tran cd1 find v(vc_d) when v(rd)=$&half rise=1
  let update = ((cc1 - cc0) - (cd1 - cd0)) / ((mc0 - cc0) - (md0 - cd0))
  echo "figure update_c$code = $&update"
  if $code eq 0
    meas tran idc find v(vmid_c) when v(rc)=$&half rise=1
    meas tran idd find v(vmid_d) when v(rd)=$&half rise=1
    meas tran trc when v(p1c)=$&half rise=1
    meas tran trd when v(p1d)=$&half rise=1
    let tlc = trc + 0.5e-9
    let tld = trd + 0.5e-9
    meas tran mc2 find v(vm_c) at=$&tlc
    meas tran md2 find v(vm_d) at=$&tld
    let memory = 100 * ((mc2 - idc) - (md2 - idd)) / ((mc1 - idc) - (md1 - idd))
    echo "figure memory_pct = $&memory"
  end
end
.endc
