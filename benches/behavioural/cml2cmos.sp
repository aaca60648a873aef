* ------------------------------------------------------------------------------
* cml2cmos.sp  Behavioural stand-in for the CML-to-CMOS converter
* ------------------------------------------------------------------------------
.subckt cml2cmos vcc vdd vss iref inp inn out
Rref   iref vss 10k
Bout   out vss V = 0.5*v(vdd)*(1 + tanh(50*(v(inp)-v(inn))))
.ends cml2cmos
