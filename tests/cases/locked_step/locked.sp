* locked at test
.param vdd=1.2
.param vcc=2.5
.param band=12 trim=4 fref=100e6 divide=28
.include snapshot_warm.ic
.control
set num_threads=1
tran 10p 2.2e-07 0 7p
wrdata locked.dat ref fb outp outn vctrl vmaster vmid ivdd ivcc
.endc
.end
