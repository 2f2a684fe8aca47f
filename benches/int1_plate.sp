* Cin1 input plate settling from a reference to an input near mid-rail in p1d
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

* Both halves of the input switch are weakest near 0.6 V at low supply.
vip vip 0 pwl(0 0 1u 0.605)
vin vin 0 pwl(0 0 1u 0.595)
rip vip vinp 100
rin vin vinn 100

* the plates alternate between vrefp and vrefn
vq vq 0 pulse(0 {vdd} 2.05u 1n 1n 199n 400n)
vqb vqb 0 pulse({vdd} 0 2.05u 1n 1n 199n 400n)
rq vq q 100
rqb vqb qb 100

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen
xbias vrefp vrefn vcm ib1 ib2 vdd 0 bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u
xdac q qb p1d p1db p2d p2db vrefp vrefn vcm dinp dinn da1p da1n da2p da2n vdd 0 dac
ry2p vcm y2p 1k
ry2n vcm y2n 1k
xint vinp vinn y1p y1n y2p y2n vcm vrefn ib1 dinp dinn da1p da1n lo lo lo lo lo hi
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
xload y1p y1n vcm vrefn da2p da2n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_load

.tran 0.2n 3.0u uic
.save v(p1) v(p1d) v(p2d) v(vip) v(vin) v(dinp) v(dinn)

.control
run

* two p1d windows, one after each reference, on both plates
* The step is taken where p2d opens the reference switch, and what is left
* where p1 starts to open the bottom-plate switch and freezes the charge.
let vh = 0.5 * vecmax(v(p1d))
let worst = 0
let ok = 1
foreach start 2.5u 2.7u
  let t_held = -1
  let t_on = -1
  let t_off = -1
  let t_open = -1
  meas tran t_held when v(p2d)=vh fall=1 td=$start
  meas tran t_on when v(p1d)=vh rise=1 td=$&t_held
  meas tran t_off when v(p1d)=vh fall=1 td=$&t_on
  meas tran t_open when v(p1)=vh fall=1 td=$&t_on
  if t_held le 0 or t_on le t_held or t_open le t_on or t_off le t_open
    let ok = 0
  end
  let t_end = t_open - 0.5n
  foreach side p n
    let plate = v(din$side) - v(vi$side)
    let from = -1
    let left = -1
    meas tran from find plate at=$&t_held
    meas tran left find plate at=$&t_end
    if abs(from) lt 0.2
      let ok = 0
    end
    let error = 100 * abs(left / from)
    echo "plate $side at $&t_end: step $&from V, left $&left V" 
    if error gt worst
      let worst = error
    end
  end
end
if ok gt 0
  let plate_error_pct = worst
  echo "plate_error_pct = $&plate_error_pct"
else
  echo "int1_plate bench: no p1d window or no reference step found, no figure printed"
end
.endc
.end
