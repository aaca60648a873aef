ring tail and tuning ratio from a supply ramp through the bias and v2i

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

vcc   vcc   0 {vcc}
vdd   vdd   0 {vdd}
vmid  vmid  0 {0.5*vdd}
vtail vtail 0 0.8

* Both supplies of the second copy ramp together from 1 mV, as in the bias bench
vramp vccr  0 pwl(0 1m 1u {vcc})
vdram vddr  0 pwl(0 1m 1u {vdd})
vmram vmidr 0 pwl(0 0.5m 1u {0.5*vdd})

* ------------------------------------------------------------------------------
* Steady copy
* ------------------------------------------------------------------------------
* Each pin drives the ring's pin resistor and input diode, and the tune pin one
* switching-pair tail, as in the vco cell.

x1    vcc 0 ictat iptat idiv ic2c ibuf bias
xqdiv idiv idiv 0 0 npn13G2 Nx=1
x3    vcc vdd 0 vmid vmid iptat ictat ts ls v2i
vmts  ts  tsr 0
vmls  ls  lsr 0
xrts  tsr dts 0 rppd w=1u l=5.4u
xrls  lsr dls 0 rppd w=1u l=5.4u
xmdts dts dts 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
xmdls dls dls 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
xmts  mts dts 0 0 sg13_lv_nmos w=36u l=0.3u ng=12
vmtt  vtail mts 0

* ------------------------------------------------------------------------------
* Copy on the ramp from zero
* ------------------------------------------------------------------------------

x2    vccr 0 rctat rptat rdiv rc2c rbuf bias
xqrdv rdiv rdiv 0 0 npn13G2 Nx=1
x4    vccr vddr 0 vmidr vmidr rptat rctat tr lr v2i
vmtr  tr  trr 0
vmlr  lr  lrr 0
xrtr  trr dtr 0 rppd w=1u l=5.4u
xrlr  lrr dlr 0 rppd w=1u l=5.4u
xmdtr dtr dtr 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
xmdlr dlr dlr 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
xmtr  mtr dtr 0 0 sg13_lv_nmos w=36u l=0.3u ng=12
vmrt  vtail mtr 0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Times after the ramp's end, the last time each comes within 0.1 % of the
* steady copy. The first self-test window opens 150 ns after reset.

.tran 1n 3u 0 1n

.meas tran tail_s    when par('abs(i(vmrt)/i(vmtt)-1)')=1m fall=last
.meas tran ratio_s   when par('abs((i(vmtr)/i(vmlr))/(i(vmts)/i(vmls))-1)')=1m fall=last
.meas tran tail_err  find par('i(vmrt)/i(vmtt)-1') at=1.15u
.meas tran ratio_err find par('(i(vmtr)/i(vmlr))/(i(vmts)/i(vmls))-1') at=1.15u

.meas tran tail_ready_ns         param='(tail_s-1u)*1e9'
.meas tran ratio_ready_ns        param='(ratio_s-1u)*1e9'
.meas tran tail_error_150ns_pct  param='100*tail_err'
.meas tran ratio_error_150ns_pct param='100*ratio_err'

.end
