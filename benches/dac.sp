DAC reference switches: Cin1 and Cdac1 settling in p2d and reference charge

vsup vdd 0 {vdd}

* references through 20 ohm
vrp vrpsrc 0 {vrefp}
vrn vrnsrc 0 {vrefn}
rrp vrpsrc vrefp 20
rrn vrnsrc vrefn 20

* vcm from the bias cell, on its own supply and reference sources so that
* the currents below are the DAC's alone
vbias vddb 0 {vdd}
vbrp vbrp 0 {vrefp}
vbrn vbrn 0 {vrefn}
xbias vbrp vbrn vcm ib1 ib2 vddb 0 bias
xl1 ib1 ib1 vddb vddb sg13_lv_pmos w=4u l=1u
xl2 ib2 ib2 vddb vddb sg13_lv_pmos w=4u l=1u

* delayed phases, 95 ns high at half supply with gaps of about 4 ns, 1 ns edges
vp1d p1dsrc 0 pulse(0 {vdd} 2n 1n 1n 94n 200n)
vp1db p1dbsrc 0 pulse({vdd} 0 2n 1n 1n 94n 200n)
vp2d p2dsrc 0 pulse(0 {vdd} 102n 1n 1n 94n 200n)
vp2db p2dbsrc 0 pulse({vdd} 0 102n 1n 1n 94n 200n)
rp1d p1dsrc p1d 50
rp1db p1dbsrc p1db 50
rp2d p2dsrc p2d 50
rp2db p2dbsrc p2db 50

* The decision toggles every cycle from 2 kohm outputs 2 ns before p2d falls,
* and qb lags q by 1 ns, so both are briefly equal.
vq qsrc 0 pulse(0 {vdd} 195n 1n 1n 199n 400n)
vqb qbsrc 0 pulse({vdd} 0 196n 1n 1n 199n 400n)
rq qsrc q 2k
rqb qbsrc qb 2k
cq q 0 5f
cqb qb 0 5f

xdut q qb p1d p1db p2d p2db vrefp vrefn vcm dinp dinn da1p da1n da2p da2n vdd 0 dac

* Cin1, Cdac1 and Cdac2, bottom plates on the DAC side
* Nothing drives the Cin1 plates in p1d here, so each p2d moves them a whole
* reference span, more than the input's return ever asks.
xc0p top1p dinp cap_cmim w=40u l=40u
xc0n top1n dinn cap_cmim w=40u l=40u
xc1p top1p da1p cap_cmim w=20u l=20u
xc1n top1n da1n cap_cmim w=20u l=20u
xc2p top2p da2p cap_cmim w=9.13u l=9.13u
xc2n top2n da2n cap_cmim w=9.13u l=9.13u

* bottom plates, 10 % (estimate)
cb0p dinp 0 240f
cb0n dinn 0 240f
cb1p da1p 0 60f
cb1n da1n 0 60f
cb2p da2p 0 12.5f
cb2n da2n 0 12.5f

* summing nodes at 0.3 V, held through 200 ohm and 1 kohm
vsum sum 0 {vrefn}
rs1p top1p sum 200
rs1n top1n sum 200
rs2p top2p sum 1k
rs2n top2n sum 1k

.control
set num_threads=1
save dinp dinn da1p da1n da2p da2n p1d p2d vcm i(vrp) i(vrn) i(vsup)
tran 20p 1000n

let vh = 0.5*vecmax(v(p2d))
let ok = 1

* p2d windows: cycle 2 sends the p plates to vrefn, cycle 3 to vrefp
let settle = 0
let settle_p1 = 0
foreach node dinp da1p
  foreach start 300n 500n
    let t_on = -1
    let t_off = -1
    meas tran t_on when v(p2d)=vh rise=1 td=$start
    meas tran t_off when v(p2d)=vh fall=1 td=$start
    if t_on le 0 or t_off le 0
      let ok = 0
    end
    let v_start = -1
    let v_end = -1
    meas tran v_start find v($node) at=t_on
    let t_final = t_off - 1n
    meas tran v_end find v($node) at=t_final
    let tol = 1e-3*abs(v_end - v_start)
    let error = abs(v($node) - v_end)
    let t_last = -1
    meas tran t_last when error=tol cross=last from=t_on to=t_final
    if t_last le 0 or abs(v_end - v_start) lt 0.2
      let ok = 0
    end
    if t_last - t_on gt settle
      let settle = t_last - t_on
    end
  end
end

* the same for the return to vcm in the following p1d
foreach start 400n 600n
  let t_on = -1
  let t_off = -1
  meas tran t_on when v(p1d)=vh rise=1 td=$start
  meas tran t_off when v(p1d)=vh fall=1 td=$start
  if t_on le 0 or t_off le 0
    let ok = 0
  end
  let v_start = -1
  let v_end = -1
  meas tran v_start find v(da1p) at=t_on
  let t_final = t_off - 1n
  meas tran v_end find v(da1p) at=t_final
  let tol = 1e-3*abs(v_end - v_start)
  let error = abs(v(da1p) - v_end)
  let t_last = -1
  meas tran t_last when error=tol cross=last from=t_on to=t_final
  if t_last le 0 or abs(v_end - v_start) lt 0.2
    let ok = 0
  end
  if t_last - t_on gt settle_p1
    let settle_p1 = t_last - t_on
  end
end

* any current from vrefp while the decision moves in the p2d tail is a short
let i_short = -1
let i_vrefp = abs(i(vrp))
meas tran i_short max i_vrefp from=594n to=597n
if i_short lt 0
  let ok = 0
end

* reference and supply current over two whole cycles, vrefn sinking its share
let i_rp = 0
let i_rn = 0
let i_sup = 0
meas tran i_rp avg i(vrp) from=600n to=1000n
meas tran i_rn avg i(vrn) from=600n to=1000n
meas tran i_sup avg i(vsup) from=600n to=1000n

if ok gt 0
  let settle_ns = settle*1e9
  let settle_vcm_ns = settle_p1*1e9
  echo "settle_ns = $&settle_ns"
  echo "settle_vcm_ns = $&settle_vcm_ns"
  let short_ua = i_short*1e6
  echo "short_ua = $&short_ua"
else
  echo "dac bench: a settling measure failed, no figures printed"
end
let iref_ua = -1e6*i_rp
let irefn_ua = 1e6*i_rn
let idd_ua = -1e6*i_sup
echo "iref_ua = $&iref_ua"
echo "irefn_ua = $&irefn_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
