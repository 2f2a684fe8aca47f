* Whole modulator with and without chgtol=5e-14: bitstream and y1 at the end of p2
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

* 30 cycles after the clock starts
.tran 2n {t_clock + 30 * 200n}
.save v(p2) v(q) v(xmod.y1p) v(xmod.y1n)

.control
run
rusage totiter
wrdata solver_base v(p2) v(q) v(xmod.y1p) v(xmod.y1n)
option chgtol=5e-14
run
rusage totiter
wrdata solver_chgtol v(p2) v(q) v(xmod.y1p) v(xmod.y1n)
.endc
.end
