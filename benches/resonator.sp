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
xbn vrefp vrefn vcmn ibn ibnb vdd 0 bias
xibn ibnb ibnb vdd vdd sg13_lv_pmos w=4u l=1u

* y2 held at plus and minus y2diff by sources in place of the second OTA
vhp hp 0 pwl(0 0 1u {0.6+y2diff/2})
vhn hn 0 pwl(0 0 1u {0.6-y2diff/2})
rhp hp y2hp 1k
rhn hn y2hn 1k

* input shorted, code 16, the DAC alternating every cycle so that it cancels over an even count
vq vq 0 pulse(0 {vdd} 2.05u 1n 1n 199n 400n)
vqb vqb 0 pulse({vdd} 0 2.05u 1n 1n 199n 400n)
rq vq q 100
rqb vqb qb 100
xda q qb p1d p1db p2d p2db vrefp vrefn vcm dina dinb daa1 daa2 daa3 daa4 vdd 0 dac
xdb q qb p1d p1db p2d p2db vrefp vrefn vcmn dinc dind dab1 dab2 dab3 dab4 vdd 0 dac
xpos vcm vcm y1pa y1na y2hp y2hn vcm vrefn ib1 dina dinb daa1 daa2 hi lo lo lo lo hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xneg vcmn vcmn y1pb y1nb y2hn y2hp vcmn vrefn ibn dinc dind dab1 dab2 hi lo lo lo lo hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1

* each copy drives the second integrator's sampling network
xla y1pa y1na vcm vrefn daa3 daa4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
xlb y1pb y1nb vcmn vrefn dab3 dab4 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load

.tran 2n 8.3u uic
.save v(p1) v(y2hp) v(y2hn) v(y1pa) v(y1na) v(y1pb) v(y1nb)

.control
run
* y1 at the end of the sampling phase, cycles 10 and 30 as in the trim bench; over cycles 30
* to 50 g_ratio read within 0.2 % of this at the three corners (design notes)
meas tran t_first when v(p1)=0.6 fall=10 td=2u
meas tran t_last when v(p1)=0.6 fall=30 td=2u
foreach case a b
  let y = v(y1p$case) - v(y1n$case)
  meas tran y_first find y at=$&t_first
  meas tran y_last find y at=$&t_last
  let rate_$case = (y_last - y_first) / 20
end
* the offset ramps the same in both, so the difference is the resonator alone
let held = v(y2hp) - v(y2hn)
meas tran held_v avg held from=$&t_first to=$&t_last
let g_measured = (rate_b - rate_a) / (2 * held_v)
* design value: Cg / Ci1 = 8.3 fF / 12.0 pF
let g_ratio = g_measured / 6.92e-4
echo "g_measured = $&g_measured"
echo "g_ratio = $&g_ratio"
.endc
.end
