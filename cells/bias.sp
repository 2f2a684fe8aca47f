* Bias cell with a reference current from vrefn across rppd
.subckt bias vrefp vrefn vcm ib1 ib2 vdd vss

* A beta multiplier sets gm, not current, and spread 3.55 to 7.46 uA over the corners.
* The current is taken instead as vrefn over an rppd resistor, which a small amplifier
* holds at vrefn. Only the rppd spread of +-10 % and its small temperature coefficient
* remain, and the cascode resistor below is the same rppd, so all ratios track.

* reference resistor, 4 units of 29 kohm
xrr1 x r1 vss rppd w=0.5u l=56.6u $ 116 kohm in all, 2.57 uA at 0.3 V
xrr2 r1 r2 vss rppd w=0.5u l=56.6u $ same unit
xrr3 r2 r3 vss rppd w=0.5u l=56.6u $ same unit
xrr4 r3 vss vss rppd w=0.5u l=56.6u $ same unit

* amplifier holding x at vrefn
* It drives an NMOS follower, so its output sits near 0.6 V, inside the range of a PMOS
* pair at 0.3 V input. A PMOS pass device would need its gate above the pair's tail at
* fast_hot.
xpt tail pd vdd vdd sg13_lv_pmos w=1u l=4u $ about 0.6 uA, follows the reference
xpa da vrefn tail vdd sg13_lv_pmos w=4u l=2u $ PMOS pair for the 0.3 V input
xpb g x tail vdd sg13_lv_pmos w=4u l=2u $ matches xpa
xna da da vss vss sg13_lv_nmos w=1u l=4u $ long for gain and matching
xnb g da vss vss sg13_lv_nmos w=1u l=4u $ matches xna
xcc g vss cap_cmim w=18u l=18u $ 0.5 pF, the one dominant pole

* reference and its copy
xnf pd g x vss sg13_lv_nmos w=10u l=1u $ follower, wide for a low gate voltage
xpr pd pd vdd vdd sg13_lv_pmos w=4u l=4u $ 2.5 uA diode, long for ratio accuracy
xpc a pd vdd vdd sg13_lv_pmos w=4u l=4u $ matches xpr

* cascoded NMOS diode
* 58 kohm of the same rppd holds the lower device at I R = 0.15 V at every corner.
xrc1 a rc vss rppd w=0.5u l=56.6u $ same unit as the reference resistor
xrc2 rc nb vss rppd w=0.5u l=56.6u $ same unit
xnc nb a c0 vss sg13_lv_nmos w=2u l=1u $ cascode, wide for a low gate voltage
xnd c0 nb vss vss sg13_lv_nmos w=2u l=4u $ mirror unit, long for matching

* start-up
* st is pulled low by a weak NMOS until the follower carries current and xs1 copies it,
* and while low it pulls g up. Sensing the follower, not the copy, keeps the pull-up on
* until the loop itself holds the current.
xs0 st vdd vss vss sg13_lv_nmos w=0.5u l=80u $ weak, below 1 uA at fast_hot
xs1 st pd vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ two reference units, holds st near vdd against xs0
xs2 g st vdd vdd sg13_lv_pmos w=1u l=1u $ pulls g up, off once st is high

* outputs, two units each for 5 uA
xo1a c1 nb vss vss sg13_lv_nmos w=2u l=4u $ mirror unit
xo1b c1 nb vss vss sg13_lv_nmos w=2u l=4u $ mirror unit
xk1a ib1 a c1 vss sg13_lv_nmos w=2u l=1u $ cascode unit
xk1b ib1 a c1 vss sg13_lv_nmos w=2u l=1u $ cascode unit
xo2a c2 nb vss vss sg13_lv_nmos w=2u l=4u $ mirror unit
xo2b c2 nb vss vss sg13_lv_nmos w=2u l=4u $ mirror unit
xk2a ib2 a c2 vss sg13_lv_nmos w=2u l=1u $ cascode unit
xk2b ib2 a c2 vss sg13_lv_nmos w=2u l=1u $ cascode unit

* vcm divider
xrt1 vrefp t1 vss rppd w=0.5u l=72u $ four equal segments of 37 kohm, 4 uA from vrefp
xrt2 t1 vcm vss rppd w=0.5u l=72u $ same segment
xrb1 vcm b1 vss rppd w=0.5u l=72u $ same segment
xrb2 b1 vrefn vss rppd w=0.5u l=72u $ same segment

* vcm decoupling
xcd vss vcm cap_cmim w=52u l=52u $ 4 pF, bottom plate on vcm
cbp vcm vss 400f $ bottom plate, 10 % (estimate)

* wire loads (estimate)
cwx x vss 10f
cwv vcm vss 30f
cw1 ib1 vss 20f
cw2 ib2 vss 20f
.ends bias
