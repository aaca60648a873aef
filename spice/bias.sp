* ------------------------------------------------------------------------------
* bias.sp  Temperature-flat, PTAT and Vbe/R references
* ------------------------------------------------------------------------------
* MOS junction areas are left to the kit's pre-layout estimate from w and ng.
* Every node is static, so no wire loads are added.

.subckt bias vcc vss ictat iptat idiv ic2c ibuf

* ------------------------------------------------------------------------------
* Delta-Vbe core
* ------------------------------------------------------------------------------

* pmos mirror
M1   p    p    vcc  vcc  sg13_hv_pmos w=10u  l=2u  ng=1   $ about 1 V of Vsg at 8 uA
M2   a    p    vcc  vcc  sg13_hv_pmos w=10u  l=2u  ng=1   $ matches M1

* 1:8 pair
XQ1  a    a    vss  vss  npn13G2 Nx=1
XQ2  c2   a    e2   vss  npn13G2 Nx=8                     $ 54 mV of Delta-Vbe at 27 C
XR1  e2   vss  vss  rppd w=1u   l=24.9u                   $ 6.5 kohm, 8.4 uA of ptat current
XRC2 p    c2   vss  rppd w=0.5u l=50u                     $ 26 kohm, keeps Vce2 under 1.6 V at -40 C

* ------------------------------------------------------------------------------
* Vbe/R branch
* ------------------------------------------------------------------------------

M3   c3   p    vcc  vcc  sg13_hv_pmos w=10u  l=2u  ng=1   $ ptat copy biases Q3
XRC3 c3   q3   vss  rppd w=0.5u l=100u                    $ 52 kohm, keeps Vce3 under 1.6 V at -40 C
XQ3  q3   x    vss  vss  npn13G2 Nx=1
XR2  x    vss  vss  rppd w=0.5u l=87.5u                   $ 46 kohm, 16 uA of Vbe/R current
M4   s    c3   x    vss  sg13_hv_nmos w=20u  l=1u  ng=2   $ follower, wide for a low Vgs

* Vbe/R sink for the V2I. Matched follower and resistor, so xc
* sits at the Vbe of Q3.
M4c  ictat c3  xc   vss  sg13_hv_nmos w=20u  l=1u  ng=2   $ matches M4
XR2c xc   vss  vss  rppd w=0.5u l=87.5u                   $ matches R2, 16 uA

* ------------------------------------------------------------------------------
* Sum and outputs
* ------------------------------------------------------------------------------

* sum of 24 uA
XQ5  s    a    vss  vss  npn13G2 Nx=1                     $ ptat copy of Q1
M5   s    s    vcc  vcc  sg13_hv_pmos w=10u  l=2u  ng=1   $ 1.25 V of Vsg at 24 uA

* sourced outputs
M7   idiv s    vcc  vcc  sg13_hv_pmos w=20u  l=2u  ng=2   $ 2x M5 for 50 uA
M8   ic2c s    vcc  vcc  sg13_hv_pmos w=20u  l=2u  ng=2   $ 2x M5 for 50 uA
M9   ibuf s    vcc  vcc  sg13_hv_pmos w=20u  l=2u  ng=2   $ 2x M5 for 50 uA

* PTAT sink for the V2I
M10  n    p    vcc  vcc  sg13_hv_pmos w=10u  l=2u  ng=1   $ 1x M1 for 8.4 uA
M11  n    n    vss  vss  sg13_hv_nmos w=20u  l=4u  ng=2   $ long channel for the 0.7 V Vds step to the pin
M12  iptat n   vss  vss  sg13_hv_nmos w=40u  l=4u  ng=4   $ 2x M11 for 17 uA

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* M13 pulls the mirror gates down until M15 copies the core current and turns it off.
* The sense device must stay a MOS. An HBT there sits in deep saturation against the
* weak pull-up, and the kit's HBT model then draws a base current from a that depends
* on the time step, which moved the core current by 1 % in 30 ns at a 1.8 ps cap.
M14  st   vss  vcc  vcc  sg13_hv_pmos w=0.3u l=20u ng=1   $ weak pull-up, 0.5 to 1.2 uA
M15  st   n    vss  vss  sg13_hv_nmos w=20u  l=4u  ng=2   $ copy of M11, holds st at 5 to 12 mV
M13  p    st   vss  vss  sg13_hv_nmos w=1u   l=1u  ng=1   $ kick into the core

.ends bias
