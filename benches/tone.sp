* Whole modulator: -2 dBFS tone at 4.8828125 kHz, trim held at mid code
.include $ROOT/netlists/int1.sp
.include $ROOT/netlists/int2.sp
.include $ROOT/netlists/modulator.sp
.include $ROOT/benches/tone_circuit.inc

* references through their source resistance
vrp vrp 0 pwl(0 0 {ramp} {vrefp})
rrp vrp vrefp 10
vrn vrn 0 pwl(0 0 {ramp} {vrefn})
rrn vrn vrefn 10

* chgtol stays at its default: with 1e-13 the full-period record stopped with timestep too
* small at 131 us, and the same happened with the references through 20 ohm

* 64 start cycles and 512 more
.tran 2n {t_clock + 577 * 200n}
.save v(p2) v(q)

.control
run
* the trace on the print step, which is all that the bit sampling needs
linearize v(p2) v(q)
wrdata tone_trace v(p2) v(q)
.endc
.end
