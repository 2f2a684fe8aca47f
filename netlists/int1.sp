* First integrator: ota1 with its switches and capacitors
.subckt int1 vinp vinn y1p y1n y2p y2n vcm vcmi ib dinp dinn da1p da1n short t0 t1 t2 t3 t4
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xsc vinp vinn s1p s1m y1p y1n y2p y2n vcm vcmi dinp dinn da1p da1n short p1 p1b p1d p1db p2 p2b p2d p2db vdd vss sc1
xota s1p s1m y1p y1n vcm ib p1 p1b p2 p2b t0 t1 t2 t3 t4 vdd vss ota1
.ends int1
