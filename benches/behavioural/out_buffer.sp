* ------------------------------------------------------------------------------
* out_buffer.sp  Behavioural stand-in for the CML output buffer
* ------------------------------------------------------------------------------
.subckt out_buffer vcc vss iref inp inn outp outn
Rref   iref vss 10k
Bp     op vss V = v(vcc) - 0.25 + 0.2*tanh(5*(v(inp)-v(inn)))
Bn     on vss V = v(vcc) - 0.25 - 0.2*tanh(5*(v(inp)-v(inn)))
Rp     op outp 50
Rn     on outn 50
.ends out_buffer
