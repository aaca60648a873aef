* ------------------------------------------------------------------------------
* cml_div2.sp  Behavioural stand-in for the CML divide-by-2
* ------------------------------------------------------------------------------
.subckt cml_div2 vcc vss iref inp inn outp outn
Rref   iref vss 10k
Bdiff  diff vss V = v(inp) - v(inn)
Aadc   [diff] [clk] sense
Adiv   clk half div2
Adac   [half] [level] drive
Bp     outp vss V = v(vcc) - 0.3 + 0.2*(2*v(level)-1)
Bn     outn vss V = v(vcc) - 0.3 - 0.2*(2*v(level)-1)
.model sense adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model div2  d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.ends cml_div2
