* Second integrator's sampling network as the load of y1
* The second OTA's summing nodes and outputs are held by resistors, so the
* switches, Cs2, Cdac2 and their kicks on y1 are the real ones.
.subckt int2_load y1p y1n vcm vcmi da2p da2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xsc y1p y1n s2p s2m y2p y2n vcm vcmi da2p da2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss sc2
rs2p s2p vcmi 1k
rs2m s2m vcmi 1k
ry2p y2p vcm 1k
ry2n y2n vcm 1k
.ends int2_load
