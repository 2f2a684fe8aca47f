* One-bit DAC reference switches with decision latch and gating
.subckt dac q qb p1d p1db p2d p2db vrefp vrefn vcm dinp dinn da1p da1n da2p da2n vdd vss

* decision latch
* The comparator moves q and qb in the p2d tail, so the switches act on the
* value written during the previous p1d. Writing while p2d is low also keeps
* any q and qb overlap away from the reference switches.
* write stacks overpower the weak keeper
xwp mb q w1 vss sg13_lv_nmos w=1u l=0.13u
xwp2 w1 p1d vss vss sg13_lv_nmos w=1u l=0.13u
xwn m qb w2 vss sg13_lv_nmos w=1u l=0.13u
xwn2 w2 p1d vss vss sg13_lv_nmos w=1u l=0.13u
* keeper
xhold1 mb m vdd vss dac_inv wn=0.3u wp=0.3u l=0.5u
xhold2 m mb vdd vss dac_inv wn=0.3u wp=0.3u l=0.5u
* buffered decision, d follows q
xbufd d mb vdd vss dac_inv wn=0.5u wp=1u
xbufdb db m vdd vss dac_inv wn=0.5u wp=1u

* switch gating
* Both reference switches of a plate take their gates from one latch output,
* so they can never be on together. A plate taken from vcm up to vrefp in p2d lowers its
* integrator's output, so q high sends the p plates to vrefp and the n plates to vrefn.
xgnp gnp p2db d vdd vss dac_nor2
xgpp gpp p2d d vdd vss dac_nand2
xgnn gnn p2db db vdd vss dac_nor2
xgpn gpn p2d db vdd vss dac_nand2

* Cin1 input plates, 2.4 pF each
* reference switches only, the input and vcm switches of these plates are in sc1
* sized to settle 2.4 pF to 0.1 % in 30 ns at slow_cold
xn0p dinp gnp vrefn vss sg13_lv_nmos w=3u l=0.13u
xp0p dinp gpp vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn0n dinn gnn vrefn vss sg13_lv_nmos w=3u l=0.13u
xp0n dinn gpn vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=2

* Cdac1 plates, 0.6 pF each
xn1p da1p gnp vrefn vss sg13_lv_nmos w=1u l=0.13u
xp1p da1p gpp vrefp vdd sg13_lv_pmos w=2u l=0.13u
xn1n da1n gnn vrefn vss sg13_lv_nmos w=1u l=0.13u
xp1n da1n gpn vrefp vdd sg13_lv_pmos w=2u l=0.13u
* Both halves of the vcm TG are near threshold at mid-rail at 1.08 V and 0 C,
* so it is wide enough to settle to 0.1 % in about 50 ns there.
xc1p da1p p1d vcm vss sg13_lv_nmos w=3u l=0.13u
xd1p da1p p1db vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2
xc1n da1n p1d vcm vss sg13_lv_nmos w=3u l=0.13u
xd1n da1n p1db vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2

* Cdac2 plates, 0.125 pF each
* minimum useful size, time constant below 2 ns
xn2p da2p gnp vrefn vss sg13_lv_nmos w=0.5u l=0.13u
xp2p da2p gpp vrefp vdd sg13_lv_pmos w=1u l=0.13u
xn2n da2n gnn vrefn vss sg13_lv_nmos w=0.5u l=0.13u
xp2n da2n gpn vrefp vdd sg13_lv_pmos w=1u l=0.13u
xc2p da2p p1d vcm vss sg13_lv_nmos w=0.5u l=0.13u
xd2p da2p p1db vcm vdd sg13_lv_pmos w=1u l=0.13u
xc2n da2n p1d vcm vss sg13_lv_nmos w=0.5u l=0.13u
xd2n da2n p1db vcm vdd sg13_lv_pmos w=1u l=0.13u

* plate wires to the capacitor arrays (estimate)
cw0p dinp vss 20f
cw0n dinn vss 20f
cw1p da1p vss 20f
cw1n da1n vss 20f
cw2p da2p vss 10f
cw2n da2n vss 10f
.ends dac

.subckt dac_inv out in vdd vss wn=0.5u wp=1u l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l={l}
xp out in vdd vdd sg13_lv_pmos w={wp} l={l}
.ends dac_inv

* drives one NMOS switch gate pair
.subckt dac_nor2 out a b vdd vss
xna out a vss vss sg13_lv_nmos w=1u l=0.13u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=3u l=0.13u
.ends dac_nor2

* drives one PMOS switch gate pair
.subckt dac_nand2 out a b vdd vss
xna out a mid vss sg13_lv_nmos w=2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u
xpa out a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends dac_nand2
