* Resonator sign and size: y1 must ramp by -g y2 each cycle for a held y2
.include $ROOT/netlists/int1.sp
.include $ROOT/benches/int2_load.sp

.param y2diff=0.3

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

* y2 held by sources in place of the second OTA, at +y2diff up to the middle of p1 of cycle 17
* and at -y2diff after it, so that one integrator with one mismatch and bias takes both
vhp hp 0 pwl(0 0 1u {0.6+y2diff/2} 5.45u {0.6+y2diff/2} 5.451u {0.6-y2diff/2})
vhn hn 0 pwl(0 0 1u {0.6-y2diff/2} 5.45u {0.6-y2diff/2} 5.451u {0.6+y2diff/2})
rhp hp y2p 1k
rhn hn y2n 1k

* input shorted, code 16, the DAC alternating every cycle so that it cancels over an even count
vq vq 0 pulse(0 {vdd} 2.05u 1n 1n 199n 400n)
vqb vqb 0 pulse({vdd} 0 2.05u 1n 1n 199n 400n)
rq vq q 100
rqb vqb qb 100
xdac q qb p1d p1db p2d p2db vrefp vrefn vcm din dinb da1 da2 da3 da4 vdd 0 dac
xint vcm vcm y1p y1n y2p y2n vcm vrefn ib1 din dinb da1 da2 hi lo lo lo lo hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xload y1p y1n vcm vrefn da3 da4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
* chgtol=1e-13 in place of the default: about a third fewer Newton iterations on the one-integrator
* benches, with the same figures at the three corners (design notes)
.options chgtol=1e-13
.tran 2n 7.05u uic
.save v(p1) v(y2p) v(y2n) v(y1p) v(y1n)

.control
run
* y1 at the end of p1 over six transfers with each sign of y2, counted from the first transfer
* that follows the change (fall 1 of p1 ends cycle 0)
let y = v(y1p) - v(y1n)
meas tran t_a0 when v(p1)=0.6 fall=11 td=2u
meas tran t_a6 when v(p1)=0.6 fall=17 td=2u
meas tran t_b0 when v(p1)=0.6 fall=19 td=2u
meas tran t_b6 when v(p1)=0.6 fall=25 td=2u
meas tran y_a0 find y at=$&t_a0
meas tran y_a6 find y at=$&t_a6
meas tran y_b0 find y at=$&t_b0
meas tran y_b6 find y at=$&t_b6
let rate_a = (y_a6 - y_a0) / 6
let rate_b = (y_b6 - y_b0) / 6
* the offset ramps the same with both signs, so the difference is the resonator alone
let held = v(y2p) - v(y2n)
meas tran held_v avg held from=2u to=5.4u
let g_measured = (rate_b - rate_a) / (2 * held_v)
* design value: Cg / Ci1 = 8.3 fF / 12.0 pF
let g_ratio = g_measured / 6.92e-4
echo "g_measured = $&g_measured"
echo "g_ratio = $&g_ratio"
.endc
.end
