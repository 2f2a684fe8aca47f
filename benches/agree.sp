* Whole modulator: -6 dBFS dc with the trim held at mid code, for the model's agreement
.include $ROOT/netlists/int1.sp
.include $ROOT/netlists/int2.sp
.include $ROOT/netlists/modulator.sp
.include $ROOT/benches/tone_circuit.inc

* references through their source resistance, with 1 nF decoupling at each pin
vrp vrp 0 pwl(0 0 {ramp} {vrefp})
rrp vrp vrefp 10
cdp vrefp 0 1n
vrn vrn 0 pwl(0 0 {ramp} {vrefn})
rrn vrn vrefn 10
cdn vrefn 0 1n

* The clock buffer's own output capacitance at the clock pin, with the pin's 50 fF wire estimate a 125 ps
* pole behind its 500 ohm: with the wire alone, the deck stopped at +0.9 of full scale (tt) 0.6 ns into a
* rising clock edge, with the step cut to 2.5e-21 s (timestep too small at clk)
cck clk 0 200f

.options chgtol=5e-14
* Sparse 1.3 in place of KLU, as in the top bench: on KLU this deck stopped with a timestep too
* small at a clock edge (tt, 16.5 us)
.options sparse

* 256 cycles from the first clock period on, and the edge that samples the last decision
.tran 2n {t_clock + 257 * 200n}
.save v(p2) v(q)

.control
* the tone circuit with its sine stopped and +0.3 V differential, ideal density 0.70
alterparam amplitude=0
alterparam dc=0.3
reset
run
linearize v(p2) v(q)
wrdata agree_trace v(p2) v(q)
.endc
.end
