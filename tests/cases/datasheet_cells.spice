
* The cells of bench sndr
* ota1, extracted by the project
* ota1
.subckt ota1 inp inn outp outn vcm ib p1 p1b p2 p2b t0 t1 t2 t3 t4 vdd vss
.ends ota1
* sc1, extracted by the project
* sc1
.subckt sc1 a b
.ends sc1
* ota2
.subckt ota2 a b
.ends ota2
* bias
.subckt bias a b
.ends bias
* clockgen
.subckt clockgen_inv out in vdd vss
.ends clockgen_inv
.subckt clockgen clk p1
.ends clockgen
