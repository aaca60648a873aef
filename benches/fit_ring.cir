* ------------------------------------------------------------------------------
* fit_ring.cir  Control step injected into the ring deck
* ------------------------------------------------------------------------------
* ring.cir drives vctrl from vctrl_set through 1 kohm, so a current into vctrl
* steps it by 1 kohm times the current. The step run sets the pulse level, every
* other run leaves it at zero.

Istep  0 vctrl pulse(0 0 6n 20p 20p 1 2)
