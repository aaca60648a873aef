* ------------------------------------------------------------------------------
* bias.sp  Behavioural stand-in for the bias cell
* ------------------------------------------------------------------------------
* Sinks for the V2I's temperature references and sources for the CML tails, at
* the transistor cell's currents.
.subckt bias vcc vss ictat iptat idiv ic2c ibuf
Ictat  ictat vss  16u
Iptat  iptat vss  17u
Idiv   vcc   idiv 50u
Ic2c   vcc   ic2c 50u
Ibuf   vcc   ibuf 50u
Rload  vcc   vss  12k
.ends bias
