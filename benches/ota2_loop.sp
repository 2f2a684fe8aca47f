ota2 differential and common-mode loop gain of the second integrator in charge transfer

vdd vdd 0 {vdd}

* references through their source resistance, bias cell for ib and vcm
* with one output for each OTA here
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10
rvcmi vrnsrc vcmi 50
xbias vrefp vrefn vcm ib tib vdd 0 bias

* phases held for charge transfer: p2 high, p1 low
vp1 p1src 0 0
rp1 p1src p1 100
vp1b p1bsrc 0 {vdd}
rp1b p1bsrc p1b 100
vp2 p2src 0 {vdd}
rp2 p2src p2 100
vp2b p2bsrc 0 0
rp2b p2bsrc p2b 100

* The switched-capacitor CMFB gives ctrl no dc path, so the OTA is assembled here from
* its two halves with the common-mode probe between them. vfix sets the dc of ctrl
* through a 1 MH choke, found below so that the output common mode sits at vcm.
xcore inp inn outp outn ctrlc vcmref ib vdd 0 ota2_core
xcmfb outp outn ctrls vcm vcmref p1 p1b p2 p2b vdd 0 ota2_cmfb
vprobecm ctrlc ctrls dc 0 ac 0
iprobecm 0 ctrlc dc 0 ac 0
lfix ctrlc fix 1meg
vfix fix 0 0.3

* differential probes at the OTA inputs, summing nodes biased at vcmi through chokes
vprobep inp sump dc 0 ac 0
iprobep 0 inp dc 0 ac 0
vproben inn sumn dc 0 ac 0
iproben 0 inn dc 0 ac 0
lbiasp inp vcmi 1meg
lbiasn inn vcmi 1meg

* integrating capacitors, outp to inn and outn to inp, bottom plates on the outputs
* (every bottom-plate capacitor here is a 10 % estimate)
xcip sumn outp cap_cmim w=18.2u l=18.2u
xcin sump outn cap_cmim w=18.2u l=18.2u
cbcip outp 0 50f
cbcin outn 0 50f

* sampling and DAC capacitors to a low-impedance node through 1 kohm switches
rswsp sump csp 1k
xcsp csp csbp cap_cmim w=12.86u l=12.86u
cbcsp csbp 0 25f
rswbp csbp vcmi 1k
rswdp sump cdp 1k
xcdp cdp cdbp cap_cmim w=9.08u l=9.08u
cbcdp cdbp 0 12.5f
rswdbp cdbp vcmi 1k
rswsn sumn csn 1k
xcsn csn csbn cap_cmim w=12.86u l=12.86u
cbcsn csbn 0 25f
rswbn csbn vcmi 1k
rswdn sumn cdn 1k
xcdn cdn cdbn cap_cmim w=9.08u l=9.08u
cbcdn cdbn 0 12.5f
rswdbn cdbn vcmi 1k
cwsp sump 0 10f
cwsn sumn 0 10f

* output loads: comparator input, resonator capacitor, wire
xcomp outp outn p2 q qb vdd 0 comparator
cresp outp 0 8f
cresn outn 0 8f
cwop outp 0 20f
cwon outn 0 20f

* a latch left half way at the operating point draws crowbar current, so start it in one state
.nodeset v(xcomp.set)=0 v(xcomp.latchb)=1 v(xtcomp.set)=0 v(xtcomp.latchb)=1

* Starting guesses for the operating point, as in the ac bench: the converged values at slow_cold,
* the nodes that follow the supply written against vdd, none between rppd segments (KLU).
.nodeset v(xbias.a)=0.57 v(xbias.c0)=0.17 v(xbias.c1)=0.18 v(xbias.c2)=0.18 v(xbias.da)=0.34 v(xbias.g)=0.61
.nodeset v(xbias.nb)=0.43 v(xbias.pd)={vdd-0.63} v(xbias.st)={vdd-0.02} v(xbias.tail)={vdd-0.3} v(xbias.x)=0.29
.nodeset v(vcm)=0.6 v(ib)={vdd-0.46} v(tib)={vdd-0.46}
.nodeset v(xcore.vbn)=0.35 v(xcore.vbnc)=0.48 v(xcore.vbpc)={vdd-0.52} v(vcmref)=0.37 v(xcore.tail)={vdd-0.33}
.nodeset v(xcore.foldp)=0.18 v(xcore.foldn)=0.18 v(xcore.srcp)={vdd-0.1} v(xcore.srcn)={vdd-0.1}
.nodeset v(outp)=0.6 v(outn)=0.6 v(xcmfb.topp)=0.6 v(xcmfb.topn)=0.6 v(xcmfb.botp)=0.37 v(xcmfb.botn)=0.37
.nodeset v(xstep.xcore.vbn)=0.35 v(xstep.xcore.vbnc)=0.48 v(xstep.xcore.vbpc)={vdd-0.52} v(xstep.vcmref)=0.37
.nodeset v(xstep.xcore.tail)={vdd-0.33} v(xstep.xcore.foldp)=0.18 v(xstep.xcore.foldn)=0.18
.nodeset v(xstep.xcore.srcp)={vdd-0.1} v(xstep.xcore.srcn)={vdd-0.1} v(toutp)=0.6 v(toutn)=0.6
.nodeset v(xstep.xcmfb.topp)=0.6 v(xstep.xcmfb.topn)=0.6 v(xstep.xcmfb.botp)=0.37 v(xstep.xcmfb.botn)=0.37

* Charge-transfer step on the whole cell. The clocks run at 5 MHz, and at the rise of p2
* at 300 ns the far plates of Cs2 and Cdac2 step so that the outputs move 0.2 V each side.
* The choke on ctrl only sets its dc before the clocks start.
vtp1 tp1src 0 pulse({vdd} 0 95n 1n 1n 105n 200n)
rtp1 tp1src tp1 100
vtp1b tp1bsrc 0 pulse(0 {vdd} 95n 1n 1n 105n 200n)
rtp1b tp1bsrc tp1b 100
vtp2 tp2src 0 pulse(0 {vdd} 100n 1n 1n 93n 200n)
rtp2 tp2src tp2 100
vtp2b tp2bsrc 0 pulse({vdd} 0 100n 1n 1n 93n 200n)
rtp2b tp2bsrc tp2b 100
xstep tinp tinn toutp toutn vcm tib tp1 tp1b tp2 tp2b vdd 0 ota2
lfixstep xstep.ctrl fix 1meg
ltbiasp tinp vcmi 1meg
ltbiasn tinn vcmi 1meg
vfarp farpsrc 0 pwl(0 0.6 300n 0.6 301n 0.3333)
vfarn farnsrc 0 pwl(0 0.6 300n 0.6 301n 0.8667)
rfarp farpsrc farp 50
rfarn farnsrc farn 50
xtcip tinn toutp cap_cmim w=18.2u l=18.2u
xtcin tinp toutn cap_cmim w=18.2u l=18.2u
cbtcip toutp 0 50f
cbtcin toutn 0 50f
rtswsp tinp tcsp 1k
xtcsp tcsp tcsbp cap_cmim w=12.86u l=12.86u
cbtcsp tcsbp 0 25f
rtswbp tcsbp farp 1k
rtswdp tinp tcdp 1k
xtcdp tcdp tcdbp cap_cmim w=9.08u l=9.08u
cbtcdp tcdbp 0 12.5f
rtswdbp tcdbp farp 1k
rtswsn tinn tcsn 1k
xtcsn tcsn tcsbn cap_cmim w=12.86u l=12.86u
cbtcsn tcsbn 0 25f
rtswbn tcsbn farn 1k
rtswdn tinn tcdn 1k
xtcdn tcdn tcdbn cap_cmim w=9.08u l=9.08u
cbtcdn tcdbn 0 12.5f
rtswdbn tcdbn farn 1k
ctwsp tinp 0 10f
ctwsn tinn 0 10f
xtcomp toutp toutn tp2 tq tqb vdd 0 comparator
ctresp toutp 0 8f
ctresn toutn 0 8f
ctwop toutp 0 20f
ctwon toutn 0 20f

.control
set num_threads=1

* every scalar is made here, in the const plot, so that later analyses update it
let vsup = 0
let lo = 0
let hi = 0.8
let mid = 0.4
let outcm = 0
let phase = 0
let pm = 0
let pmc = 0
let fu = 0
let fuc = 0
let phu = 0
let phuc = 0
let a0 = 0
let a0c = 0
let pm_ct = 0
let cm_ct = 0
let fu_ct = 0
let pm_hold = 0
let cm_hold = 0
let pm_deg = 0
let cm_pm_deg = 0
let loop_unity_mhz = 0
let vstart = 0
let vend = 0
let band = 0
let tlast = 0
let settle_ns = 0
let step_mv = 0

op
let vsup = v(vdd)

* charge transfer first, then p1 with Cs2 and Cdac2 switched off
repeat 2
  let lo = 0
  let hi = 0.8
  repeat 30
    let mid = (lo + hi)/2
    alter vfix dc = $&mid
    op
    if (v(outp) + v(outn))/2 > v(vcm)
      let lo = mid
    else
      let hi = mid
    end
  end
  let outcm = (v(outp) + v(outn))/2
  echo "phase $&phase ctrl $&mid output cm $&outcm"

  * differential loop, voltage then current injection
  alter vprobep ac = 1
  alter vproben ac = -1
  ac dec 20 1k 10g
  let tv = -(v(sump) - v(sumn))/(v(inp) - v(inn))
  set vplot = $curplot
  alter vprobep ac = 0
  alter vproben ac = 0
  alter iprobep ac = 1
  alter iproben ac = -1
  ac dec 20 1k 10g
  alter iprobep ac = 0
  alter iproben ac = 0
  let iy = (i(vprobep) - i(vproben))/2
  let ti = iy/(1 - iy)
  let tvd = {$vplot}.tv
  let tdm = (tvd*ti - 1)/(tvd + ti + 2)
  let tdm_mag = mag(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  let fu = 0
  let phu = -180
  meas ac fu when tdm_mag=1 fall=1
  meas ac phu find tdm_ph at=$&fu
  let pm = 180 + phu
  let a0 = db(tdm_mag[0])
  echo "phase $&phase differential loop: $&a0 dB at 1 kHz, unity at $&fu Hz, margin $&pm deg"

  * common-mode loop at ctrl
  alter vprobecm ac = 1
  ac dec 20 1k 10g
  let tvc = -v(ctrls)/v(ctrlc)
  set vplot = $curplot
  alter vprobecm ac = 0
  alter iprobecm ac = 1
  ac dec 20 1k 10g
  alter iprobecm ac = 0
  let iyc = i(vprobecm)
  let tic = iyc/(1 - iyc)
  let tvcc = {$vplot}.tvc
  let tcm = (tvcc*tic - 1)/(tvcc + tic + 2)
  let tcm_mag = mag(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  let fuc = 0
  let phuc = -180
  meas ac fuc when tcm_mag=1 fall=1
  meas ac phuc find tcm_ph at=$&fuc
  let pmc = 180 + phuc
  let a0c = db(tcm_mag[0])
  echo "phase $&phase common-mode loop: $&a0c dB at 1 kHz, unity at $&fuc Hz, margin $&pmc deg"

  if phase = 0
    let pm_ct = pm
    let cm_ct = pmc
    let fu_ct = fu
    alter vp1 dc = $&vsup
    alter vp1b dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $&vsup
    alter rswsp = 1T
    alter rswdp = 1T
    alter rswsn = 1T
    alter rswdn = 1T
  else
    let pm_hold = pm
    let cm_hold = pmc
  end
  let phase = phase + 1
end

let pm_deg = pm_ct
if pm_hold < pm_ct
  let pm_deg = pm_hold
end
let cm_pm_deg = cm_ct
if cm_hold < cm_ct
  let cm_pm_deg = cm_hold
end
let loop_unity_mhz = fu_ct/1e6

* step settling to 1 %, with the ac part back in charge transfer
alter vp1 dc = 0
alter vp1b dc = $&vsup
alter vp2 dc = $&vsup
alter vp2b dc = 0
alter rswsp = 1k
alter rswdp = 1k
alter rswsn = 1k
alter rswdn = 1k

* The 1 MH chokes of the ac part stopped the first time step once the bias cell fed it.
* They only hold dc there, so they are made 1 H for the step.
alter lfix = 1
alter lbiasp = 1
alter lbiasn = 1
tran 0.1n 400n
let vod = v(toutp) - v(toutn)
meas tran vstart find vod at=299n
meas tran vend find vod at=393n
let band = 0.01*abs(vend - vstart)
let err = abs(vod - vend)
let tlast = 0
meas tran tlast when err=$&band cross=last from=301n to=393n
let settle_ns = (tlast - 301n)*1e9
let step_mv = (vend - vstart)*1e3

* both phases must have found their unity crossings, or no margin is printed
if fu_ct > 0
  if pm_hold > 0
    echo "pm_deg = $&pm_deg"
    echo "pm_transfer_deg = $&pm_ct"
    echo "pm_hold_deg = $&pm_hold"
    echo "loop_unity_mhz = $&loop_unity_mhz"
  end
end
if cm_pm_deg > 0
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_pm_transfer_deg = $&cm_ct"
  echo "cm_pm_hold_deg = $&cm_hold"
end
echo "step_mv = $&step_mv"
if tlast > 301n
  echo "settle_ns = $&settle_ns"
end
.endc
.end
