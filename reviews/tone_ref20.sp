* Whole modulator: the full-period tone record with the references through 20 ohm and their decoupling
.include $ROOT/netlists/int1.sp
.include $ROOT/netlists/int2.sp
.include $ROOT/netlists/modulator.sp
.include $ROOT/benches/tone_circuit.inc

* 20 ohm is the datasheet's largest reference source resistance, 1 nF its decoupling at the pins
vrp vrp 0 pwl(0 0 {ramp} {vrefp})
rrp vrp vrefp 20
cdp vrefp 0 1n
vrn vrn 0 pwl(0 0 {ramp} {vrefn})
rrn vrn vrefn 20
cdn vrefn 0 1n

* The clock buffer's own output capacitance at the clock pin, as in the agreement and dc-record decks: without
* it the 10 ohm record stopped at a rising clock edge, 768 cycles in (156.1 us, timestep too small at vinp)
cck clk 0 200f

* 64 start cycles, 297 to fill the sinc3 and one period of 1024 filtered samples
* chgtol stays at its default: with 1e-13 the whole-modulator benches stopped with a
* timestep too small a few nanoseconds after clock edges
.tran 2n {t_clock + 1390 * 200n}
.save v(p2) v(q)

.control
run
linearize v(p2) v(q)
wrdata period_trace v(p2) v(q)
.endc
.end
