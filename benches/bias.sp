bias output currents, power and start-up from a supply ramp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vcc   vcc  0 {vcc}
vramp vccr 0 pwl(0 1m 1u {vcc})

* ------------------------------------------------------------------------------
* Bias at the steady supply
* ------------------------------------------------------------------------------

x1 vcc 0 ictat iptat idiv ic2c ibuf bias

* diode loads as in the receiving blocks
vmctat lctat ictat 0
vmptat lptat iptat 0
vmdiv idiv ldiv 0
vmc2c ic2c lc2c 0
vmbuf ibuf lbuf 0
xmctat lctat lctat vcc vcc sg13_hv_pmos w=20u l=2u ng=4
xmptat lptat lptat vcc vcc sg13_hv_pmos w=20u l=2u ng=4
xqdiv ldiv ldiv 0 0 npn13G2 Nx=1
xqc2c lc2c lc2c 0 0 npn13G2 Nx=1
xqbuf lbuf lbuf 0 0 npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Bias on a supply ramp from zero
* ------------------------------------------------------------------------------

* The ramp starts at 1 mV, where this copy draws about 20 pA. At exactly zero
* supply it keeps the operating point of x1 from converging at some corners.

x2 vccr 0 rctat rptat rdiv rc2c rbuf bias

vmrdiv rdiv lrdiv 0
xqrdiv lrdiv lrdiv 0 0 npn13G2 Nx=1
xqrc2c rc2c rc2c 0 0 npn13G2 Nx=1
xqrbuf rbuf rbuf 0 0 npn13G2 Nx=1
xmrctat rctat rctat vccr vccr sg13_hv_pmos w=20u l=2u ng=4
xmrptat rptat rptat vccr vccr sg13_hv_pmos w=20u l=2u ng=4

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.tran 2n 3u 0 2n

.meas tran ictat_a   find i(vmctat) at=2.9u
.meas tran iptat_a   find i(vmptat) at=2.9u
.meas tran idiv_a    find i(vmdiv)  at=2.9u
.meas tran ic2c_a    find i(vmc2c)  at=2.9u
.meas tran ibuf_a    find i(vmbuf)  at=2.9u
.meas tran ivcc_a    avg  i(vcc)    from=2u to=3u
.meas tran startup_a find i(vmrdiv) at=2.9u

* Settling of the ramped copy, the last time it comes within 0.1 % of the steady copy.
* It ends the ramp about 1 % high at every corner, but the distance is taken either way.
.meas tran ready_s   when par('abs(i(vmrdiv)/i(vmdiv)-1)')=1m fall=last
.meas tran vc2_v     find v(x1.c2)  at=2.9u
.meas tran ve2_v     find v(x1.e2)  at=2.9u
.meas tran vce3_v    find v(x1.q3)  at=2.9u
.meas tran vce5_v    find v(x1.s)   at=2.9u

.meas tran ictat_ua   param='ictat_a*1e6'
.meas tran iptat_ua   param='iptat_a*1e6'
.meas tran idiv_ua    param='idiv_a*1e6'
.meas tran ic2c_ua    param='ic2c_a*1e6'
.meas tran ibuf_ua    param='ibuf_a*1e6'
.meas tran power_mw   param='-ivcc_a*vcc*1e3'
.meas tran startup_ua param='startup_a*1e6'
.meas tran ready_ns   param='(ready_s-1u)*1e9'
.meas tran vce_max_v  param='max(vc2_v-ve2_v,max(vce3_v,vce5_v))'

.end
