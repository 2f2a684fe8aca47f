* Trim span through the first integrator, referred to the modulator input
.include $ROOT/netlists/int1.sp
.include $ROOT/benches/int2_load.sp

.param vknown=0.01

* supply and references ramp together, so the run needs no operating point
vsup vdd 0 pwl(0 0 1u {vdd})
vrp vrp 0 pwl(0 0 1u {vrefp})
rrp vrp vrefp 10
vrn vrn 0 pwl(0 0 1u {vrefn})
rrn vrn vrefn 10
vck ck 0 pulse(0 {vdd} 2u 1n 1n 99n 200n)
rck ck clk 50

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen
xbias vrefp vrefn vcm ib1 ib2 vdd 0 bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u

* One integrator takes the four cases in turn, each for eight cycles from cycle 10 on, so that
* its mismatch and bias are the same in all of them: the known input at code 16, the same input
* reversed, then the input shorted at code 0 and at code 31. Each change falls in the middle of
* p1, at cycles 17, 25 and 33, where the integrator holds.
vkp kp 0 pwl(0 0 1u {0.6+vknown/2} 5.45u {0.6+vknown/2} 5.451u {0.6-vknown/2} 7.05u {0.6-vknown/2} 7.051u 0.6)
vkn kn 0 pwl(0 0 1u {0.6-vknown/2} 5.45u {0.6-vknown/2} 5.451u {0.6+vknown/2} 7.05u {0.6+vknown/2} 7.051u 0.6)
rkp kp vinp 100
rkn kn vinn 100
vsh ssh 0 pwl(0 0 7.05u 0 7.051u {vdd})
vt4 st4 0 pwl(0 0 1u {vdd} 7.05u {vdd} 7.051u 0 8.65u 0 8.651u {vdd})
vtl stl 0 pwl(0 0 8.65u 0 8.651u {vdd})
rsh ssh sh 100
rt4 st4 t4 100
rt3 stl t3 100
rt2 stl t2 100
rt1 stl t1 100
rt0 stl t0 100

* The DAC alternates every cycle, so it cancels over an even number of cycles.
vq vq 0 pulse(0 {vdd} 2.05u 1n 1n 199n 400n)
vqb vqb 0 pulse({vdd} 0 2.05u 1n 1n 199n 400n)
rq vq q 100
rqb vqb qb 100

* y2 held at vcm
ry2p vcm y2p 1k
ry2n vcm y2n 1k

xdac q qb p1d p1db p2d p2db vrefp vrefn vcm din dinb da1 da2 da3 da4 vdd 0 dac
xint vinp vinn y1p y1n y2p y2n vcm vrefn ib1 din dinb da1 da2 sh t0 t1 t2 t3 t4
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xload y1p y1n vcm vrefn da3 da4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
* chgtol=1e-13 in place of the default: about a third fewer Newton iterations on the one-integrator
* benches, with the same figures at the three corners (design notes)
.options chgtol=1e-13
.tran 2n 10.15u uic
.save v(p1) v(vinp) v(vinn) v(y1p) v(y1n)

.control
run
* y1 at the end of p1 over six transfers of each case, counted from the first transfer that
* follows its change (fall 1 of p1 ends cycle 0)
let y = v(y1p) - v(y1n)
meas tran t_a0 when v(p1)=0.6 fall=11 td=2u
meas tran t_a6 when v(p1)=0.6 fall=17 td=2u
meas tran t_b0 when v(p1)=0.6 fall=19 td=2u
meas tran t_b6 when v(p1)=0.6 fall=25 td=2u
meas tran t_c0 when v(p1)=0.6 fall=27 td=2u
meas tran t_c6 when v(p1)=0.6 fall=33 td=2u
meas tran t_d0 when v(p1)=0.6 fall=35 td=2u
meas tran t_d6 when v(p1)=0.6 fall=41 td=2u
meas tran y_a0 find y at=$&t_a0
meas tran y_a6 find y at=$&t_a6
let rate_a = (y_a6 - y_a0) / 6
meas tran y_b0 find y at=$&t_b0
meas tran y_b6 find y at=$&t_b6
let rate_b = (y_b6 - y_b0) / 6
meas tran y_c0 find y at=$&t_c0
meas tran y_c6 find y at=$&t_c6
let rate_c = (y_c6 - y_c0) / 6
meas tran y_d0 find y at=$&t_d0
meas tran y_d6 find y at=$&t_d6
let rate_d = (y_d6 - y_d0) / 6
* volts of y1 per cycle for each volt at the modulator input, with the known input as applied
let known = v(vinp) - v(vinn)
meas tran known_v avg known from=2u to=5.4u
let gain = (rate_a - rate_b) / (2 * known_v)
let shift_c0_mv = rate_c / gain * 1e3
let shift_c31_mv = rate_d / gain * 1e3
let gain_per_cycle = gain
echo "gain_per_cycle = $&gain_per_cycle"
echo "shift_c0_mv = $&shift_c0_mv"
echo "shift_c31_mv = $&shift_c31_mv"
* code 31 must shift like a positive input and code 0 like a negative one, so a crossed trim prints a negative span
let span_mv = shift_c31_mv
if -shift_c0_mv < span_mv
  let span_mv = -shift_c0_mv
end
echo "span_mv = $&span_mv"
.endc
.end
