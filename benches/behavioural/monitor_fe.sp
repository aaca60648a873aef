* ------------------------------------------------------------------------------
* monitor_fe.sp  Behavioural stand-in for the idle monitor front end
* ------------------------------------------------------------------------------
.subckt monitor_fe vdd vss clk gate q0 q1 q2 q3 mclk
Rq0    q0 vss 10k
Rq1    q1 vss 10k
Rq2    q2 vss 10k
Rq3    q3 vss 10k
Rclk   mclk vss 10k
Rin    clk vss 1g
Rgate  gate vss 1g
.ends monitor_fe
