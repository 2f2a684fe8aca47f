* Whole modulator: differential dc input vdc, trim held at mid code
.include $ROOT/netlists/int1.sp
.include $ROOT/netlists/int2.sp
.include $ROOT/netlists/modulator.sp
.include $ROOT/benches/tone_circuit.inc

* The tone circuit's sine is stopped and its dc set by redefining its parameters, which the
* last definition does. alterparam cannot take vdc, because signoff defines it twice.
.param amplitude=0 dc={vdc}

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
.options sparse

* 260 cycles from the first clock period on, and the edge that samples the last decision
.tran 2n {t_clock + 261 * 200n}
.save v(p2) v(q) v(vip) v(vin)

.control
run
let input_diff = v(vip) - v(vin)
meas tran input_dc_v find input_diff at=10u
linearize v(p2) v(q)
wrdata dc_trace v(p2) v(q)
.endc
.end
