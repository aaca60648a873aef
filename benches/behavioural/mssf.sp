* ------------------------------------------------------------------------------
* mssf.sp  Behavioural stand-in for the master-slave sampling filter
* ------------------------------------------------------------------------------
* Same network as the cell with ideal switches: Ra, Rb switched in while xo
* is high, Rs, a master reset to vmid, and a thermometer slave bank. The
* capacitors include the switch parasitics of the cell.
.subckt mssf vdd vss xo phi1 phi1b phi2 phi2b rst rstb vmid t0 t1 t2 vmaster vctrl
Ra     xo m 69.5k
Rb     vdd nb 60k
Sb     nb m xo vss stsw
S1     m vmaster phi1 vss stsw
Rs     vmaster rsb 142k
Ss     rsb vss phi1 vss stsw
C1     vmaster vss 0.47p
Sr     vmaster vmid rst vss resw
Sm     m vmid rst vss stsw
S2     vmaster vctrl phi2 vss shsw
C2     vctrl vss 113f
Bcode  code vss V = (v(t0)>0.6) + 2*(v(t1)>0.6) + 4*(v(t2)>0.6)
Ce1    vctrl s1 50f
Ce2    vctrl s2 57f
Ce3    vctrl s3 70f
Ce4    vctrl s4 85f
Ce5    vctrl s5 108f
Ce6    vctrl s6 138f
Ce7    vctrl s7 180f
Se1    s1 vss code vss e1sw
Se2    s2 vss code vss e2sw
Se3    s3 vss code vss e3sw
Se4    s4 vss code vss e4sw
Se5    s5 vss code vss e5sw
Se6    s6 vss code vss e6sw
Se7    s7 vss code vss e7sw
Rs1    s1 vctrl 1g
Rs2    s2 vctrl 1g
Rs3    s3 vctrl 1g
Rs4    s4 vctrl 1g
Rs5    s5 vctrl 1g
Rs6    s6 vctrl 1g
Rs7    s7 vctrl 1g
.model stsw sw vt=0.6 vh=0.05 ron=1k roff=1e13
.model resw sw vt=0.6 vh=0.05 ron=130 roff=1e13
.model shsw sw vt=0.6 vh=0.05 ron=250 roff=1e13
.model e1sw sw vt=0.5 vh=0.1 ron=100 roff=1e13
.model e2sw sw vt=1.5 vh=0.1 ron=100 roff=1e13
.model e3sw sw vt=2.5 vh=0.1 ron=100 roff=1e13
.model e4sw sw vt=3.5 vh=0.1 ron=100 roff=1e13
.model e5sw sw vt=4.5 vh=0.1 ron=100 roff=1e13
.model e6sw sw vt=5.5 vh=0.1 ron=100 roff=1e13
.model e7sw sw vt=6.5 vh=0.1 ron=100 roff=1e13
.ends mssf
