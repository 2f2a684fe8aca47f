Bias start-up from supply ramps, output current, vcm and its recovery

* main copy: 10 us ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vrp vrpsrc 0 {vrefp}
vrn vrnsrc 0 {vrefn}
rrp vrpsrc vrefp 20
rrn vrnsrc vrefn 20
xdut vrefp vrefn vcm ib1 ib2 vdd 0 bias

* each output sinks from the tail mirror diode of its OTA
vm1 l1 ib1 0
xl1 l1 l1 vdd vdd sg13_lv_pmos w=12u l=1u ng=3
vm2 l2 ib2 0
xl2 l2 l2 vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* one 2 pF plate, held at vrefn, joins vcm at 25 us through 100 ohm
cdist dist 0 2p
sprech dist vrnsrc hold 0 swload
sjoin dist vcmtap join 0 swload
rjoin vcmtap vcm 100
vhold hold 0 pwl(0 1 24.98u 1 24.99u 0)
vjoin join 0 pwl(0 0 25u 0 25.001u 1)
.model swload sw vt=0.5 vh=0.1 ron=1 roff=1e12

* second copy: 100 ns ramp
vsupf vddf 0 pwl(0 0 100n {vdd})
vrpf vrpfsrc 0 {vrefp}
vrnf vrnfsrc 0 {vrefn}
rrpf vrpfsrc vrpf 10
rrnf vrnfsrc vrnf 10
xfast vrpf vrnf vcmf ibf1 ibf2 vddf 0 bias
vmf lf1 ibf1 0
xlf1 lf1 lf1 vddf vddf sg13_lv_pmos w=12u l=1u ng=3
xlf2 ibf2 ibf2 vddf vddf sg13_lv_pmos w=20u l=1u ng=2

* third copy: 100 us ramp
vsups vdds 0 pwl(0 0 100u {vdd})
xslow vrpf vrnf vcms ibs1 ibs2 vdds 0 bias
vms ls1 ibs1 0
xls1 ls1 ls1 vdds vdds sg13_lv_pmos w=12u l=1u ng=3
xls2 ibs2 ibs2 vdds vdds sg13_lv_pmos w=20u l=1u ng=2

* fourth copy: full supply, released from the zero-current state at t = 0, then a
* 10 mV step of its vrefn at 5 us shows the damping of the amplifier loop
vsuph vddh 0 {vdd}
vrnh vrnhsrc 0 pwl(0 {vrefn} 5u {vrefn} 5.001u {vrefn + 0.01})
rrnh vrnhsrc vrnh 10
xheld vrpf vrnh vcmh ibh1 ibh2 vddh 0 bias
vmh lh1 ibh1 0
xlh1 lh1 lh1 vddh vddh sg13_lv_pmos w=12u l=1u ng=3
xlh2 ibh2 ibh2 vddh vddh sg13_lv_pmos w=20u l=1u ng=2
.ic v(xheld.nb)=0 v(xheld.a)=0 v(xheld.g)=0 v(xheld.pd)={vdd}

.control
set num_threads=1
save vcm v(xheld.x) i(vmh) i(vm1) i(vm2) i(vmf) i(vms) i(vsup) i(vrp)
tran 2n 110u 0 10n

let ok = 1
let i1 = -1
let i2 = -1
let ifast = -1
let islow = -1
let vcm0 = -1
let iheld = -1
let isettled = -1
let x_before = -1
let x_after = -1
let x_peak = -1
meas tran i1 find i(vm1) at=20u
meas tran i2 find i(vm2) at=20u
meas tran ifast find i(vmf) at=10u
meas tran islow find i(vms) at=110u
meas tran vcm0 find v(vcm) at=24.9u
meas tran iheld find i(vmh) at=1u
meas tran isettled avg i(vm1) from=20u to=24.9u
meas tran x_before avg v(xheld.x) from=4.5u to=4.99u
meas tran x_after avg v(xheld.x) from=9u to=10u
meas tran x_peak max v(xheld.x) from=5u to=9u
foreach value i1 i2 ifast islow vcm0 iheld isettled x_before x_after x_peak
  if $value lt 0
    let ok = 0
  end
end

* supply current of the cell and both output loads, and divider current,
* averaged before the disturbance
let i_sup = 0
let i_div = 0
meas tran i_sup avg i(vsup) from=20u to=24.9u
meas tran i_div avg i(vrp) from=20u to=24.9u

* vcm recovery after the plate joins
let vcm_min = 10
let t_settle = -1
meas tran vcm_min min v(vcm) from=25u to=35u
let vcm_error = abs(v(vcm) - vcm0)
meas tran t_settle when vcm_error=0.1m cross=last from=25u to=60u
if t_settle lt 0
  let ok = 0
end

if ok gt 0
  let iref_ua = 1e6*i1
  let iref2_ua = 1e6*i2
  let iref_fast_ua = 1e6*ifast
  let iref_slow_ua = 1e6*islow
  let iref_zero_ua = 1e6*iheld
  let ib_settled_ua = 1e6*isettled
  let loop_overshoot_pct = 100*(x_peak - x_after)/(x_after - x_before)
  let vcm_v = vcm0
  let vcm_step_mv = 1e3*(vcm0 - vcm_min)
  let vcm_settle_ns = 1e9*(t_settle - 25u)
  echo "iref_ua = $&iref_ua"
  echo "iref2_ua = $&iref2_ua"
  echo "iref_fast_ua = $&iref_fast_ua"
  echo "iref_slow_ua = $&iref_slow_ua"
  echo "iref_zero_ua = $&iref_zero_ua"
  echo "ib_settled_ua = $&ib_settled_ua"
  echo "loop_overshoot_pct = $&loop_overshoot_pct"
  echo "vcm_v = $&vcm_v"
  echo "vcm_step_mv = $&vcm_step_mv"
  echo "vcm_settle_ns = $&vcm_settle_ns"
else
  echo "bias bench: a measure failed, no figures printed"
end
let idd_ua = -1e6*i_sup
let idiv_ua = -1e6*i_div
echo "idd_ua = $&idd_ua"
echo "idiv_ua = $&idiv_ua"
.endc
.end
