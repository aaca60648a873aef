* ------------------------------------------------------------------------------
* xor_pd.sp  Behavioural stand-in for the XOR detector
* ------------------------------------------------------------------------------
.subckt xor_pd vdd vss ref fb xo
Bxor  xi vss V = v(vdd)*(0.5 - 0.5*tanh(40*(v(ref)/v(vdd)-0.5))*tanh(40*(v(fb)/v(vdd)-0.5)))
Rout  xi xo 300
.ends xor_pd
