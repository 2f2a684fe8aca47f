* cut-down netlist of the shape that signoff writes, for the model bench's capacitor count
.subckt ota1 inp inn outp outn vcm ib p1 p1b p2 p2b t0 t1 t2 t3 t4 vdd vss
xm1 a inp tail vdd sg13_lv_pmos w=5u l=1u
.ends ota1
.subckt sc1 vinp vinn s1p s1m y1p y1n
X1 s1p y1n cap_cmim l=20u w=20u
X2 vss vss cap_cmim l=20u w=20u
X3 y1n s1p cap_cmim l=20u
+ w=20u
X19 top_p dinp cap_cmim l=20u w=20u
X20 dinp top_p cap_cmim l=20u w=20u
X21 top_p dinp cap_cmim l=20u w=20u
X22 top_p dinp cap_cmim l=20u w=20u
X23 top_p da1p cap_cmim l=20u w=20u
X24 top_p ag_p cap_cmim l=2.3u w=2.3u
.ends sc1
