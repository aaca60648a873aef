* ------------------------------------------------------------------------------
* ring_phase.sp  Fitted ring and divider chain in the phase domain
* ------------------------------------------------------------------------------
* The ring frequency follows vctrl along a quadratic through three fitted points
* about the lock point, f = f0 + f1 dv + f2 dv^2 with dv = vctrl - vc. A
* quadrature pair turns at f/N, so only fb edges are resolved. fb rises when the
* pair's phase passes the divider delay, and phase0 places the first fb edge.
* The pair is held on the unit circle, so the phase does not drown in the
* relative tolerance over many periods.

.subckt ring_phase vdd vss vctrl fb f0=2.8e9 f1=1e9 f2=0 vc=0.6 n=28 fref=100e6
+ delay=1n phase0=0 rout=1k
Bdv    dv   vss V = min(max(v(vctrl) - {vc}, -0.3), 0.3)
Bfreq  freq vss V = {f0} + {f1}*v(dv) + {f2}*v(dv)*v(dv)

* Pair turning at f/N, 1 pF per node
Bx     vss  x   I = 1p*(-6.283185307*v(freq)/{n}*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By     vss  y   I = 1p*( 6.283185307*v(freq)/{n}*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
Cx     x    vss 1p
Cy     y    vss 1p
.ic v(x)={cos(phase0)} v(y)={sin(phase0)}

* fb with about 40 ps edges behind the TSPC output resistance
Bedge  edge vss V = v(y)*cos(6.283185307*{fref}*{delay}) - v(x)*sin(6.283185307*{fref}*{delay})
Bfb    fbi  vss V = 0.5*v(vdd)*(1 + tanh(90*v(edge)))
Rout   fbi  fb  {rout}
.ends ring_phase
