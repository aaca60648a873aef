* ------------------------------------------------------------------------------
* ctrl_ref.sp  Behavioural stand-in for the control references
* ------------------------------------------------------------------------------
.subckt ctrl_ref vdd vss hold0 hold1 vmid vmaster vslave
Rtop   vdd vmid 2.56k
Rbot   vmid vss 2.56k
Cdec   vmid vss 40p
Bsel   vsel vss V = v(vdd)*(0.395*(v(hold0)>0.6)*(v(hold1)<0.6) + 0.5*(v(hold0)<0.6)*(v(hold1)>0.6) + 0.605*(v(hold0)>0.6)*(v(hold1)>0.6))
Bon    force vss V = (v(hold0)>0.6)+(v(hold1)>0.6) > 0.5 ? 1.2 : 0
Smast  vsel vmaster force vss forcesw
Sslave vsel vslave force vss forcesw
.model forcesw sw vt=0.6 vh=0.05 ron=1k roff=1e13
.ends ctrl_ref
