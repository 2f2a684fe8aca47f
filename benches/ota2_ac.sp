ota2 open-loop gain and bandwidth with the charge-transfer load

vdd vdd 0 {vdd}

* references through their source resistance, bias cell for ib and vcm
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10
rvcmi vrnsrc vcmi 50
xbias vrefp vrefn vcm ib1 ib vdd 0 bias

* the other output feeds the first OTA's tail mirror diode
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=12u l=1u ng=3

* phases held for charge transfer: p2 high, p1 low
vp1 p1src 0 0
rp1 p1src p1 100
vp1b p1bsrc 0 {vdd}
rp1b p1bsrc p1b 100
vp2 p2src 0 {vdd}
rp2 p2src p2 100
vp2b p2bsrc 0 0
rp2b p2bsrc p2b 100

* differential input about vcmi
vinp inpsrc vcmi dc 0 ac 0.5
vinn innsrc vcmi dc 0 ac -0.5
rinp inpsrc inp 100
rinn innsrc inn 100

vsupply vdd vddota 0
xdut inp inn outp outn vcm ib p1 p1b p2 p2b vddota 0 ota2

* The switched-capacitor CMFB gives ctrl no dc path. A 1 MH choke sets it from a
* dc servo that holds the output common mode at vcm, as the CMFB does on average, so
* the output swing sweep below stays centred. The choke keeps the servo out of the ac run.
lfix xdut.ctrl fix 1meg
bfix fix 0 v = min(max(0.4 + 200 * ((v(outp) + v(outn)) / 2 - v(vcm)), 0), 0.9)

* Each output carries Ci2 in series with the far summing node, which holds Cs2 and Cdac2
* through their switches, the wire and the OTA input. The input is copied from xdut in a
* first ac run (cgatep, cgaten). Bottom plates sit on the outputs and switch sides, and
* every bottom-plate capacitor here is a 10 % estimate.
xcip dump outp cap_cmim w=18.2u l=18.2u
xcin dumn outn cap_cmim w=18.2u l=18.2u
cbcip outp 0 50f
cbcin outn 0 50f
rswsp dump csp 1k
xcsp csp csbp cap_cmim w=12.86u l=12.86u
cbcsp csbp 0 25f
rswbp csbp vcmi 1k
rswdp dump cdp 1k
xcdp cdp cdbp cap_cmim w=9.08u l=9.08u
cbcdp cdbp 0 12.5f
rswdbp cdbp vcmi 1k
rswsn dumn csn 1k
xcsn csn csbn cap_cmim w=12.86u l=12.86u
cbcsn csbn 0 25f
rswbn csbn vcmi 1k
rswdn dumn cdn 1k
xcdn cdn cdbn cap_cmim w=9.08u l=9.08u
cbcdn cdbn 0 12.5f
rswdbn cdbn vcmi 1k
cwsp dump 0 10f
cwsn dumn 0 10f
cgatep dump 0 1f
cgaten dumn 0 1f
ldump dump vcmi 1meg
ldumn dumn vcmi 1meg

* comparator input, resonator capacitor, wire
xcomp outp outn p2 q qb vdd 0 comparator
cresp outp 0 8f
cresn outn 0 8f
cwop outp 0 20f
cwon outn 0 20f

* a latch left half way at the operating point draws crowbar current, so start it in one state
.nodeset v(xcomp.set)=0 v(xcomp.latchb)=1

* Starting guesses for the operating point, the converged values at slow_cold with the nodes that
* follow the supply written against vdd. Without them gmin and source stepping fail at slow_cold and
* ngspice falls back on a transient operating point. The nodes between rppd segments take no
* .nodeset under KLU.
.nodeset v(xbias.a)=0.57 v(xbias.c0)=0.17 v(xbias.c1)=0.18 v(xbias.c2)=0.18 v(xbias.da)=0.34 v(xbias.g)=0.61
.nodeset v(xbias.nb)=0.43 v(xbias.pd)={vdd-0.63} v(xbias.st)={vdd-0.02} v(xbias.tail)={vdd-0.3} v(xbias.x)=0.29
.nodeset v(vcm)=0.6 v(ib)={vdd-0.46}
.nodeset v(xdut.xcore.vbn)=0.35 v(xdut.xcore.vbnc)=0.48 v(xdut.xcore.vbpc)={vdd-0.52} v(xdut.vcmref)=0.37
.nodeset v(xdut.xcore.tail)={vdd-0.33} v(xdut.xcore.foldp)=0.18 v(xdut.xcore.foldn)=0.18
.nodeset v(xdut.xcore.srcp)={vdd-0.1} v(xdut.xcore.srcn)={vdd-0.1} v(outp)=0.6 v(outn)=0.6 v(xdut.ctrl)=0.38
.nodeset v(xdut.xcmfb.topp)=0.6 v(xdut.xcmfb.topn)=0.6 v(xdut.xcmfb.botp)=0.37 v(xdut.xcmfb.botn)=0.37

.control
set num_threads=1
let dc_gain_db = 0
let gbw = 0
let cin = 0
let supply_ua = 0
let cin_ff = 0
let gbw_mhz = 0
let outcm_mv = 0
let vod_top = 0
let vod_bottom = 0
let gain_swing = 0
let gain_up = 0
let gain_down = 0
let dc_gain_db_swing = 0

op
let supply_ua = i(vsupply)*1e6
let outcm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))

* input capacitance of xdut at 1 MHz, copied to the far summing nodes
ac lin 1 1meg 1meg
let cin = -imag(i(vinp))/(2*pi*1e6*0.5)
let cin_ff = cin*1e15
alter cgatep = $&cin
alter cgaten = $&cin

ac dec 20 10 10g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gmag = mag(gain)
let dc_gain_db = db(gmag[0])
let gbw = 0
meas ac gbw when gmag=1 fall=1
let gbw_mhz = gbw/1e6

* Worst incremental gain while each output swings 0.25 V either side of vcm. The sweep
* must reach both ends, or no figure is printed. +-4 mV reaches them down to a gain of about
* 42 dB, and a wider sweep drove the outputs into the rails, where ngspice fell back on
* transient operating points at ss_passive_fast. Each half starts at 0 V, the operating point
* that the ac run found, and steps outwards: a sweep from -4 mV solved its first point from
* the nodesets with the output already at a rail and failed on a mismatch sample's offset.
dc vinp 0 4m 10u
let vod = v(outp) - v(outn)
let slope = deriv(vod)/deriv(v(inp) - v(inn))
let vod_top = vecmax(vod)
let inside = abs(vod) le 0.5
let gain_up = vecmin(slope*inside + 1e9*(1 - inside))
dc vinp 0 -4m -10u
let vod = v(outp) - v(outn)
let slope = deriv(vod)/deriv(v(inp) - v(inn))
let vod_bottom = vecmin(vod)
let inside = abs(vod) le 0.5
let gain_down = vecmin(slope*inside + 1e9*(1 - inside))
let gain_swing = gain_up
if gain_down lt gain_up
  let gain_swing = gain_down
end
let dc_gain_db_swing = db(gain_swing)

echo "ota2 supply current $&supply_ua uA, input capacitance $&cin_ff fF, output cm $&outcm_mv mV from vcm"
if gbw > 0
  echo "dc_gain_db = $&dc_gain_db"
  echo "gbw_mhz = $&gbw_mhz"
end
if vod_top ge 0.5
  if vod_bottom le -0.5
    if gain_swing gt 0
      echo "dc_gain_db_swing = $&dc_gain_db_swing"
    end
  end
end
echo "supply_ua = $&supply_ua"
.endc
.end
