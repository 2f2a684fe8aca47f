* Two-phase non-overlapping clock generator with delayed phases
.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* input buffer
* minimum size, light load on the 50 ohm clock line
xin ckn clk vdd vss clockgen_inv wn=0.5u wp=1u
xck ck ckn vdd vss clockgen_inv wn=0.5u wp=1u

* cross-coupled gates
xgate1 x1 ckn hold2 vdd vss clockgen_nor2
xgate2 x2 ck hold1 vdd vss clockgen_nor2

* Each gate is held off by the other side's loaded delayed phase, sensed through
* a slow inverter pair, so a phase rises only a few hundred ps after the
* opposite pair is below 10 %.
* l=0.4u adds about 0.2 ns of gap
xsense1 hold1n p1d vdd vss clockgen_inv wn=0.5u wp=1u l=0.4u
xhold1 hold1 hold1n vdd vss clockgen_inv wn=0.5u wp=1u
xsense2 hold2n p2d vdd vss clockgen_inv wn=0.5u wp=1u l=0.4u
xhold2 hold2 hold2n vdd vss clockgen_inv wn=0.5u wp=1u

* phase buffers
xside1 x1 p1 p1b p1d p1db vdd vss clockgen_phase
xside2 x2 p2 p2b p2d p2db vdd vss clockgen_phase

* wires to the switch arrays (estimate)
cw1 p1 vss 20f
cw1b p1b vss 20f
cw1d p1d vss 20f
cw1db p1db vss 20f
cw2 p2 vss 20f
cw2b p2b vss 20f
cw2d p2d vss 20f
cw2db p2db vss 20f
.ends clockgen

* early phase, RC delay, delayed phase
.subckt clockgen_phase x p pb pd pdb vdd vss
* taper from the NOR gate
xa a x vdd vss clockgen_inv wn=0.5u wp=1u
xb b a vdd vss clockgen_inv wn=1u wp=2u

* early phase drivers
* drives 250 fF of switch gates in about 0.3 ns
xc c b vdd vss clockgen_inv wn=1u wp=2u
xp p c vdd vss clockgen_inv wn=4u wp=8u ng=2
* drives 150 fF
xpb pb b vdd vss clockgen_inv wn=2u wp=4u

* The lag of the delayed phase, down to 1.7 ns at fast_hot, comes from rppd and
* MIM, so it spreads less over the corners than a chain of starved inverters would.
xd r0 b vdd vss clockgen_inv wn=0.5u wp=1u
* 12 kohm
xr r0 r vss rppd w=0.5u l=24u
* 150 fF
xcd vss r cap_cmim w=10u l=10u
* bottom plate, 10 % (estimate)
cbp r vss 15f

* delayed phase drivers
* restore the slow RC edge
xe s1 r vdd vss clockgen_inv wn=1u wp=2u
xf s2 s1 vdd vss clockgen_inv wn=1u wp=2u
* drives 300 fF
xpd pd s2 vdd vss clockgen_inv wn=5u wp=10u ng=2
* drives 250 fF
xpdb pdb s1 vdd vss clockgen_inv wn=4u wp=8u ng=2
.ends clockgen_phase

.subckt clockgen_inv out in vdd vss wn=0.5u wp=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w={wn} l={l} ng={ng}
xp out in vdd vdd sg13_lv_pmos w={wp} l={l} ng={ng}
.ends clockgen_inv

* strong pull-down, so a phase is released at once when clk moves
.subckt clockgen_nor2 out a b vdd vss
xna out a vss vss sg13_lv_nmos w=1u l=0.13u
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=2u l=0.13u
.ends clockgen_nor2
