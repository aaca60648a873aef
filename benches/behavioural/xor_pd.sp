* ------------------------------------------------------------------------------
* xor_pd.sp  Behavioural stand-in for the XOR detector
* ------------------------------------------------------------------------------
* Both inputs pass an ideal 0.74 ns delay, so the output edges come about
* 0.8 ns after the input edges, as at the typical corner.
.subckt xor_pd vdd vss ref fb xo
Bref  refi vss V = v(ref)
Bfb   fbi  vss V = v(fb)
Tref  refi vss refd vss z0=50 td=0.74n
Rref  refd vss 50
Tfb   fbi  vss fbd  vss z0=50 td=0.74n
Rfb   fbd  vss 50
Bxor  xi vss V = v(vdd)*(0.5 - 0.5*tanh(40*(v(refd)/v(vdd)-0.5))*tanh(40*(v(fbd)/v(vdd)-0.5)))
Rout  xi xo 300
.ends xor_pd
