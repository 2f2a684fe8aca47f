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

* Input shorted and the DAC idle, so y1 moves by the offset alone. The plates
* and y2 are held at vcm through 1 kohm.
.subckt idle_int1 y1p y1n vcm ib t0 t1 t2 t3 t4 hi p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xint vcm vcm y1p y1n y2p y2n vcm vrefn ib dinp dinn da1p da1n hi t0 t1 t2 t3 t4
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1
rdinp dinp vcm 1k
rdinn dinn vcm 1k
rda1p da1p vcm 1k
rda1n da1n vcm 1k
ry2p y2p vcm 1k
ry2n y2n vcm 1k
rda2p da2p vcm 1k
rda2n da2n vcm 1k
xload y1p y1n vcm vrefn da2p da2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2_load
.ends idle_int1

* codes 0, 16, 31 and 16 with each lower bit added, each with its own bias cell
.subckt biased_int1 t0 t1 t2 t3 t4 hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd vss
xb vrefp vrefn vcm ib ib2 vdd vss bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u
xi y1p y1n vcm ib t0 t1 t2 t3 t4 hi p1 p1b p1d p1db p2 p2b p2d p2db vdd vss idle_int1
.ends biased_int1
xc0 lo lo lo lo lo hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd 0 biased_int1
xc16 lo lo lo lo hi hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd 0 biased_int1
xc17 hi lo lo lo hi hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd 0 biased_int1
xc18 lo hi lo lo hi hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd 0 biased_int1
xc20 lo lo hi lo hi hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd 0 biased_int1
xc24 lo lo lo hi hi hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd 0 biased_int1
xc31 hi hi hi hi hi hi p1 p1b p1d p1db p2 p2b p2d p2db vrefp vrefn vdd 0 biased_int1

.tran 1n 4.0u uic
.save v(p2) v(xc0.xi.xint.s1p) v(xc0.xi.xint.s1m) v(xc16.xi.xint.s1p) v(xc16.xi.xint.s1m) v(xc17.xi.xint.s1p) v(xc17.xi.xint.s1m)
+ v(xc18.xi.xint.s1p) v(xc18.xi.xint.s1m) v(xc20.xi.xint.s1p) v(xc20.xi.xint.s1m) v(xc24.xi.xint.s1p) v(xc24.xi.xint.s1m)
+ v(xc31.xi.xint.s1p) v(xc31.xi.xint.s1m)

.control
run
* Summing nodes at the end of the last transfer. A rise of s1m acts like a rise
* of vinp scaled by (Cin1 + Cdac1 + Cg) / Cin1, the offset's noise gain.
* unit 603.2 fF, Cg 8.3 fF at tt
let noise_gain = (5 * 603.2 + 8.3) / (4 * 603.2)
let vh = 0.5 * vecmax(v(p2))
meas tran t_end when v(p2)=vh fall=last
let t_read = t_end - 1n
let summing_0 = v(xc0.xi.xint.s1m) - v(xc0.xi.xint.s1p)
meas tran at_0 find summing_0 at=$&t_read
let summing_16 = v(xc16.xi.xint.s1m) - v(xc16.xi.xint.s1p)
meas tran at_16 find summing_16 at=$&t_read
let summing_17 = v(xc17.xi.xint.s1m) - v(xc17.xi.xint.s1p)
meas tran at_17 find summing_17 at=$&t_read
let summing_18 = v(xc18.xi.xint.s1m) - v(xc18.xi.xint.s1p)
meas tran at_18 find summing_18 at=$&t_read
let summing_20 = v(xc20.xi.xint.s1m) - v(xc20.xi.xint.s1p)
meas tran at_20 find summing_20 at=$&t_read
let summing_24 = v(xc24.xi.xint.s1m) - v(xc24.xi.xint.s1p)
meas tran at_24 find summing_24 at=$&t_read
let summing_31 = v(xc31.xi.xint.s1m) - v(xc31.xi.xint.s1p)
meas tran at_31 find summing_31 at=$&t_read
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
