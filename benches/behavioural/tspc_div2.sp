* ------------------------------------------------------------------------------
* tspc_div2.sp  Behavioural stand-in for the final divide-by-2
* ------------------------------------------------------------------------------
.subckt tspc_div2 vdd vss clk out
Bth    half vss V = v(vdd)/2
Bdiff  diff vss V = v(clk) - v(half)
Aadc   [diff] [dclk] sense
Adiv   dclk q div2
Adac   [q] [level] drive
Bout   out vss V = v(vdd)*v(level)
.model sense adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model div2  d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
.ends tspc_div2
