* ------------------------------------------------------------------------------
* vco.sp  Behavioural stand-in for the banded ring
* ------------------------------------------------------------------------------
* Quadrature integrators keep the state bounded, so the phase does not drown in
* the relative tolerance over 1400 cycles.
.subckt vco vcc vdd vss iref itune b0 b1 b2 b3 bufp bufn divp divn
Rref   iref vss 10k
Rtune  itune vss 10k
Bcode  code vss V = (v(b0)>0.6) + 2*(v(b1)>0.6) + 4*(v(b2)>0.6) + 8*(v(b3)>0.6)
Bfreq  freq vss V = {vco_f0}*pow({vco_step}, v(code))*pow(max(v(iref)+v(itune), 0.01), {vco_s})
Bx     vss x I = 1p*(-6.283185307*v(freq)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By     vss y I = 1p*( 6.283185307*v(freq)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
Cx     x vss 1p
Cy     y vss 1p
Bbp    bufp vss V = v(vcc) - 0.95 + 0.25*tanh(4*v(x))
Bbn    bufn vss V = v(vcc) - 0.95 - 0.25*tanh(4*v(x))
Bdp    divp vss V = v(vcc) - 0.95 + 0.25*tanh(4*v(x))
Bdn    divn vss V = v(vcc) - 0.95 - 0.25*tanh(4*v(x))
.ic v(x)=1 v(y)=0
.ends vco
