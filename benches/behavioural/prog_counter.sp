* ------------------------------------------------------------------------------
* prog_counter.sp  Behavioural stand-in for the divide-by-P counter
* ------------------------------------------------------------------------------
.subckt prog_counter vdd vss clk s0 s1 out
Bth    half vss V = v(vdd)/2
Bdiff  diff vss V = v(clk) - v(half)
Aadc   [diff] [dclk] sense
Ap4    dclk q4 div4
Ap5    dclk q5 div5
Ap6    dclk q6 div6
Ap7    dclk q7 div7
Adac   [q4 q5 q6 q7] [l4 l5 l6 l7] drive
Bsel   out vss V = v(vdd)*((v(s1)<0.6)*(v(s0)<0.6)*v(l4) + (v(s1)<0.6)*(v(s0)>0.6)*v(l5) + (v(s1)>0.6)*(v(s0)<0.6)*v(l6) + (v(s1)>0.6)*(v(s0)>0.6)*v(l7))
.model sense adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model div4  d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div5  d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div6  d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div7  d_fdiv(div_factor=7 high_cycles=3 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends prog_counter
