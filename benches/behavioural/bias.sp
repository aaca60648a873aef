* ------------------------------------------------------------------------------
* bias.sp  Behavioural stand-in for the bias cell
* ------------------------------------------------------------------------------
.subckt bias vcc vss ivco iv2i idiv ic2c ibuf
Ivco  vcc ivco 50u
Idiv  vcc idiv 50u
Ic2c  vcc ic2c 50u
Ibuf  vcc ibuf 50u
Iv2i  iv2i vss 50u
Rload vcc vss 12k
.ends bias
