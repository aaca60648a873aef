xor_pd bench: edge delay from each input and power into the mssf master
* ------------------------------------------------------------------------------
* xor_pd.sp  Input-to-output delay match and power at 100 MHz
* ------------------------------------------------------------------------------
* Two detectors see the same pair of clocks with the inputs swapped, so each
* output edge is timed once through ref and once through fb.

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vdet   vdd_pd 0 {vdd}

vlead  leads  0 pulse(0 {vdd} 1n   40p 40p 4.96n 10n)
vlag   lags   0 pulse(0 {vdd} 3.5n 40p 40p 4.96n 10n)
rlead  leads  lead 100
rlag   lags   lag  100

* ------------------------------------------------------------------------------
* Detectors with the master as load, phi1 held on
* ------------------------------------------------------------------------------

xdirect  vdd_pd 0 lead lag xo1 xor_pd
xswapped vdd    0 lag  lead xo2 xor_pd
xfilt1   vdd 0 xo1 vdd 0 0 vdd 0 vdd vmid1 0 0 0 vmaster1 vctrl1 mssf
xfilt2   vdd 0 xo2 vdd 0 0 vdd 0 vdd vmid2 0 0 0 vmaster2 vctrl2 mssf
xcr1     vdd 0 0 0 vmid1 vmaster1 vctrl1 ctrl_ref
xcr2     vdd 0 0 0 vmid2 vmaster2 vctrl2 ctrl_ref

.tran 1p 42n 0 5p

* ------------------------------------------------------------------------------
* Delays in the fourth period
* ------------------------------------------------------------------------------

.meas tran t_lead_r when v(lead)={0.5*vdd} rise=1 td=30n
.meas tran t_lag_r  when v(lag)={0.5*vdd}  rise=1 td=30n
.meas tran t_lead_f when v(lead)={0.5*vdd} fall=1 td=30n
.meas tran t_lag_f  when v(lag)={0.5*vdd}  fall=1 td=30n
.meas tran t1_rise  when v(xo1)={0.5*vdd}  rise=1 td=30n
.meas tran t1_fall  when v(xo1)={0.5*vdd}  fall=1 td=30n
.meas tran t2_rise  when v(xo2)={0.5*vdd}  rise=1 td=30n
.meas tran t2_fall  when v(xo2)={0.5*vdd}  fall=1 td=30n
.meas tran t1_rise2 when v(xo1)={0.5*vdd}  rise=2 td=30n
.meas tran t1_fall2 when v(xo1)={0.5*vdd}  fall=2 td=30n
.meas tran t2_rise2 when v(xo2)={0.5*vdd}  rise=2 td=30n
.meas tran t2_fall2 when v(xo2)={0.5*vdd}  fall=2 td=30n

.meas tran delay_ref_rise_ps param='1e12*(t1_rise-t_lead_r)'
.meas tran delay_fb_rise_ps  param='1e12*(t2_rise-t_lead_r)'
.meas tran delay_fb_fall_ps  param='1e12*(t1_fall-t_lag_r)'
.meas tran delay_ref_fall_ps param='1e12*(t2_fall-t_lag_r)'
.meas tran mismatch_rise_ps  param='1e-3*floor(1e15*abs(t2_rise-t1_rise)+0.5)'
.meas tran mismatch_fall_ps  param='1e-3*floor(1e15*abs(t2_fall-t1_fall)+0.5)'
.meas tran mismatch_rise2_ps param='1e-3*floor(1e15*abs(t2_rise2-t1_rise2)+0.5)'
.meas tran mismatch_fall2_ps param='1e-3*floor(1e15*abs(t2_fall2-t1_fall2)+0.5)'
.meas tran pulse_error_ps    param='1e12*((t1_fall-t1_rise)+(t1_fall2-t1_rise2)-(t_lag_r-t_lead_r)-(t_lag_f-t_lead_f))/2'

* ------------------------------------------------------------------------------
* Power
* ------------------------------------------------------------------------------

.meas tran i_avg avg i(vdet) from=30n to=40n
.meas tran power_uw param='-1e6*i_avg*vdd'

.end
