* Whole modulator: -2 dBFS tone at 4.8828125 kHz, trim held at mid code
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

* chgtol=5e-14 cuts the Newton iterations by about a quarter; make solver-check compares
* it with the default on the bits and y1 at each corner (1e-13 stopped this deck with a
* timestep too small a few nanoseconds after a clock edge)
.options chgtol=5e-14

* 64 start cycles and 512 more
* A 5 ns step ceiling in place of the print step's 2 ns: the quiet 180 ns of each cycle take
* about 40 steps instead of 90, for 8 % less time over 25 cycles at tt with each phase ending
* within 2.6 uV of y1 and 1.3 uV of y2 and the same bits (design notes)
.tran 2n {t_clock + 577 * 200n} 0 5n
.save v(p2) v(q)

.control
run
* the trace on the print step, which is all that the bit sampling needs
linearize v(p2) v(q)
wrdata tone_trace v(p2) v(q)
.endc
.end
