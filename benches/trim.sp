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
vlo lo 0 0
vhi hi 0 pwl(0 0 1u {vdd})

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen
xbias vrefp vrefn vcm ib1 ib2 vdd 0 bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u

* known inputs of both signs about 0.6 V
vkp kp 0 pwl(0 0 1u {0.6+vknown/2})
vkn kn 0 pwl(0 0 1u {0.6-vknown/2})
rkp kp vkp 100
rkn kn vkn 100

* The DAC alternates every cycle, so it cancels over an even number of cycles.
vq vq 0 pulse(0 {vdd} 2.05u 1n 1n 199n 400n)
vqb vqb 0 pulse({vdd} 0 2.05u 1n 1n 199n 400n)
rq vq q 100
rqb vqb qb 100

* y2 held at vcm
ry2p vcm y2p 1k
ry2n vcm y2n 1k

* codes 0 and 31 with the input shorted, code 16 with the known input both ways round
xda q qb p1d p1db p2d p2db vrefp vrefn vcm dina dinb daa1 daa2 daa3 daa4 vdd 0 dac
xc0 vcm vcm y1pa y1na y2p y2n vcm vrefn ib1 dina dinb daa1 daa2 hi lo lo lo lo lo
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xb31 vrefp vrefn vcm31 ib31 ib31b vdd 0 bias
xib31 ib31b ib31b vdd vdd sg13_lv_pmos w=4u l=1u
xdb q qb p1d p1db p2d p2db vrefp vrefn vcm31 dinc dind dab1 dab2 dab3 dab4 vdd 0 dac
xc31 vcm31 vcm31 y1pb y1nb y2p y2n vcm31 vrefn ib31 dinc dind dab1 dab2 hi hi hi hi hi hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xbp vrefp vrefn vcmp ibp ibpb vdd 0 bias
xibp ibpb ibpb vdd vdd sg13_lv_pmos w=4u l=1u
xdc q qb p1d p1db p2d p2db vrefp vrefn vcmp dine dinf dac1 dac2 dac3 dac4 vdd 0 dac
xpos vkp vkn y1pc y1nc y2p y2n vcmp vrefn ibp dine dinf dac1 dac2 lo lo lo lo lo hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xbn vrefp vrefn vcmn ibn ibnb vdd 0 bias
xibn ibnb ibnb vdd vdd sg13_lv_pmos w=4u l=1u
xdd q qb p1d p1db p2d p2db vrefp vrefn vcmn ding dinh dad1 dad2 dad3 dad4 vdd 0 dac
xneg vkn vkp y1pd y1nd y2p y2n vcmn vrefn ibn ding dinh dad1 dad2 lo lo lo lo lo hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1

* each copy drives the second integrator's sampling network
xla y1pa y1na vcm vrefn daa3 daa4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
xlb y1pb y1nb vcm31 vrefn dab3 dab4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
xlc y1pc y1nc vcmp vrefn dac3 dac4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
xld y1pd y1nd vcmn vrefn dad3 dad4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load

.tran 2n 8.3u uic
.save v(p1) v(vkp) v(vkn) v(y1pa) v(y1na) v(y1pb) v(y1nb) v(y1pc) v(y1nc) v(y1pd) v(y1nd)

.control
run
* y1 at the end of the sampling phase, cycles 10 and 30: the span read over cycles 30 to 50
* was 0.03 to 0.15 mV larger at the three corners (design notes), so the earlier window is
* the smaller reading and the bench stops 20 cycles sooner
meas tran t_first when v(p1)=0.6 fall=10 td=2u
meas tran t_last when v(p1)=0.6 fall=30 td=2u
foreach case a b c d
  let y = v(y1p$case) - v(y1n$case)
  meas tran y_first find y at=$&t_first
  meas tran y_last find y at=$&t_last
  let rate_$case = (y_last - y_first) / 20
end
* volts of y1 per cycle for each volt at the modulator input, with the known input as applied
let known = v(vkp) - v(vkn)
meas tran known_v avg known from=$&t_first to=$&t_last
let gain = (rate_c - rate_d) / (2 * known_v)
let shift_c0_mv = rate_a / gain * 1e3
let shift_c31_mv = rate_b / gain * 1e3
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
