* First integrator offset at the modulator input and the five trim bit steps
.include $ROOT/netlists/int1.sp
.include $ROOT/benches/int2_load.sp

* supply and references ramp together, so the run needs no operating point
vsup vdd 0 pwl(0 0 1u {vdd})
vrp vrp 0 pwl(0 0 1u {vrefp})
rrp vrp vrefp 10
vrn vrn 0 pwl(0 0 1u {vrefn})
rrn vrn vrefn 10
vck ck 0 pulse(0 {vdd} 2u 1n 1n 99n 200n)
rck ck clk 50
vlo lo 0 0
vhi hi 0 pwl(0 0 1u {vdd})

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen
xbias vrefp vrefn vcm ib1 ib2 vdd 0 bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u

* One integrator steps through the codes, because every copy of it would draw its own
* mismatch. Code 16 for four cycles, then 17, 18, 20, 24, 0 and 31 for one cycle each,
* each change in the middle of p1.
vt0 st0 0 pwl(0 0 2.85u 0 2.851u {vdd} 3.05u {vdd} 3.051u 0 3.85u 0 3.851u {vdd})
vt1 st1 0 pwl(0 0 3.05u 0 3.051u {vdd} 3.25u {vdd} 3.251u 0 3.85u 0 3.851u {vdd})
vt2 st2 0 pwl(0 0 3.25u 0 3.251u {vdd} 3.45u {vdd} 3.451u 0 3.85u 0 3.851u {vdd})
vt3 st3 0 pwl(0 0 3.45u 0 3.451u {vdd} 3.65u {vdd} 3.651u 0 3.85u 0 3.851u {vdd})
vt4 st4 0 pwl(0 0 1u {vdd} 3.65u {vdd} 3.651u 0 3.85u 0 3.851u {vdd})
rt0 st0 t0 100
rt1 st1 t1 100
rt2 st2 t2 100
rt3 st3 t3 100
rt4 st4 t4 100

* Input shorted and the DAC idle, so y1 moves by the offset alone. The plates
* and y2 are held at vcm through 1 kohm.
xint vcm vcm y1p y1n y2p y2n vcm vrefn ib1 dinp dinn da1p da1n hi t0 t1 t2 t3 t4
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
rdinp dinp vcm 1k
rdinn dinn vcm 1k
rda1p da1p vcm 1k
rda1n da1n vcm 1k
ry2p y2p vcm 1k
ry2n y2n vcm 1k
rda2p da2p vcm 1k
rda2n da2n vcm 1k
xload y1p y1n vcm vrefn da2p da2n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load

* chgtol=1e-13 in place of the default: about a third fewer Newton iterations on the one-integrator
* benches, with the same figures at the three corners (design notes)
.options chgtol=1e-13

* A 4 ns step ceiling in place of the default 1 ns: the same figures to 0.1 uV at tt in a fifth
* less time, because the step is held small only around the clock edges
.tran 1n 4.02u 0 4n uic
.save v(p2) v(xint.s1p) v(xint.s1m)

.control
run
* Summing nodes at the end of the last transfer. A rise of s1m acts like a rise
* of vinp scaled by (Cin1 + Cdac1 + Cg) / Cin1, the offset's noise gain.
* unit 603.2 fF, Cg 8.3 fF at tt
let noise_gain = (5 * 603.2 + 8.3) / (4 * 603.2)
* read 2 ns before the clock edge that ends each code's last p2
let summing = v(xint.s1m) - v(xint.s1p)
meas tran at_16 find summing at=2.798u
meas tran at_17 find summing at=2.998u
meas tran at_18 find summing at=3.198u
meas tran at_20 find summing at=3.398u
meas tran at_24 find summing at=3.598u
meas tran at_0 find summing at=3.798u
meas tran at_31 find summing at=3.998u
let offset_mv = 1e3 * noise_gain * at_16
let step0_mv = 1e3 * noise_gain * (at_17 - at_16)
let step1_mv = 1e3 * noise_gain * (at_18 - at_16)
let step2_mv = 1e3 * noise_gain * (at_20 - at_16)
let step3_mv = 1e3 * noise_gain * (at_24 - at_16)
let step4_mv = 1e3 * noise_gain * (at_16 - at_0)
let low_mv = 1e3 * noise_gain * at_0
let high_mv = 1e3 * noise_gain * at_31
let lsb_mv = (high_mv - low_mv) / 31
* room left at each end of the trim, in LSB; a crossed trim prints a negative figure
let lsb_size = abs(lsb_mv)
let cover_lsb = high_mv / lsb_size
if -low_mv / lsb_size < cover_lsb
  let cover_lsb = -low_mv / lsb_size
end
let step_min_mv = step0_mv
if step1_mv < step_min_mv
  let step_min_mv = step1_mv
end
if step2_mv < step_min_mv
  let step_min_mv = step2_mv
end
if step3_mv < step_min_mv
  let step_min_mv = step3_mv
end
if step4_mv < step_min_mv
  let step_min_mv = step4_mv
end
echo "offset_mv = $&offset_mv"
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
echo "lsb_mv = $&lsb_mv"
echo "step0_mv = $&step0_mv"
echo "step1_mv = $&step1_mv"
echo "step2_mv = $&step2_mv"
echo "step3_mv = $&step3_mv"
echo "step4_mv = $&step4_mv"
echo "step_min_mv = $&step_min_mv"
echo "cover_lsb = $&cover_lsb"
.endc
.end
