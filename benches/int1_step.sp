* First integrator settling to 0.1 % of a full-scale step, trim codes 0, 16 and 31
.include $ROOT/netlists/int1.sp
.include $ROOT/benches/int2_load.sp

.param fs_diff=0.6

* The transfer phase is lengthened to about 196 ns so that the output reaches the value it settles to
* before p2 falls; p1, the clock edges and the input and DAC timing within their phases are the product's.
.param tck=300n

* supply, references and clock through their source resistance
* supply and references ramp together, so the run needs no operating point
vsup vdd 0 pwl(0 0 1u {vdd})
vrp vrp 0 pwl(0 0 1u {vrefp})
rrp vrp vrefp 10
vrn vrn 0 pwl(0 0 1u {vrefn})
rrn vrn vrefn 10
vck ck 0 pulse(0 {vdd} 2u 1n 1n 99n {tck})
rck ck clk 50

* full-scale input and DAC in opposite signs, alternating each cycle, so every transfer moves y1 by 0.45 of full scale
vip vip 0 pulse({0.6-fs_diff/2} {0.6+fs_diff/2} 2.15u 1n 1n {tck-1n} {2*tck})
vin vin 0 pulse({0.6+fs_diff/2} {0.6-fs_diff/2} 2.15u 1n 1n {tck-1n} {2*tck})
rip vip vinp 100
rin vin vinn 100
vq vq 0 pulse(0 {vdd} 2.05u 1n 1n {tck-1n} {2*tck})
vqb vqb 0 pulse({vdd} 0 2.05u 1n 1n {tck-1n} {2*tck})
rq vq q 100
rqb vqb qb 100
vlo lo 0 0
vhi hi 0 pwl(0 0 1u {vdd})

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen
xbias vrefp vrefn vcm ib1 ib2 vdd 0 bias
* the second OTA's bias branch, as in the modulator
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u
xdac q qb p1d p1db p2d p2db vrefp vrefn vcm din16p din16n da1p da1n da2p da2n vdd 0 dac

* y2 held at mid-scale by the second integrator's outputs
ry2p vcm y2p 1k
ry2n vcm y2n 1k

* code 16 on the shared references, codes 0 and 31 on their own
xc16 vinp vinn y1p16 y1n16 y2p y2n vcm vrefn ib1 din16p din16n da1p da1n lo lo lo lo lo hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xb0 vrefp vrefn vcm0 ib0 ib0b vdd 0 bias
xib0 ib0b ib0b vdd vdd sg13_lv_pmos w=4u l=1u
xdac0 q qb p1d p1db p2d p2db vrefp vrefn vcm0 din0p din0n da0p da0n da20p da20n vdd 0 dac
xc0 vinp vinn y1p0 y1n0 y2p y2n vcm0 vrefn ib0 din0p din0n da0p da0n lo lo lo lo lo lo
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xb31 vrefp vrefn vcm31 ib31 ib31b vdd 0 bias
xib31 ib31b ib31b vdd vdd sg13_lv_pmos w=4u l=1u
xdac31 q qb p1d p1db p2d p2db vrefp vrefn vcm31 din31p din31n da31p da31n da231p da231n vdd 0 dac
xc31 vinp vinn y1p31 y1n31 y2p y2n vcm31 vrefn ib31 din31p din31n da31p da31n lo hi hi hi hi hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1

* each copy drives the second integrator's sampling network
xl16 y1p16 y1n16 vcm vrefn da2p da2n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
xl0 y1p0 y1n0 vcm0 vrefn da20p da20n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load
xl31 y1p31 y1n31 vcm31 vrefn da231p da231n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load

* chgtol=1e-13 in place of the default: about a third fewer Newton iterations on the one-integrator
* benches, with the same figures at the three corners (design notes)
.options chgtol=1e-13

* the transfer of cycle 16 is measured
.tran 1n {2u+16*tck+20n} uic
.save v(p2) v(y1p16) v(y1n16) v(y1p0) v(y1n0) v(y1p31) v(y1n31)

.control
run
* the last transfer of the record, judged against its value 0.5 ns before p2 falls
meas tran t_rise when v(p2)=0.6 rise=last
meas tran t_fall when v(p2)=0.6 fall=last
let t_end = t_fall - 0.5n
let worst = 0
foreach code 16 0 31
  let y = v(y1p$code) - v(y1n$code)
  meas tran y_start find y at=$&t_rise
  meas tran y_final find y at=$&t_end
  let band = 1e-3 * abs(y_final - y_start)
  let error = abs(y - y_final) - band
  meas tran t_settled when error=0 cross=last from=$&t_rise to=$&t_end
  let settle = (t_settled - t_rise) * 1e9
  let step = (y_final - y_start) * 1e3
  echo "settle_ns_c$code = $&settle"
  echo "step_mv_c$code = $&step"
  if settle > worst
    let worst = settle
  end
end
let settle_ns = worst
echo "settle_ns = $&settle_ns"
wrdata int1_step_y1 v(y1p16)-v(y1n16)
.endc
.end
