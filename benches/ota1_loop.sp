First integrator loop stability in both phases: differential and output common-mode loops, trim codes 0, 16 and 31

* Both loops are measured with Tian's method (one voltage and one current injection, two ac runs
* each). The differential loop is broken at the OTA input pins, between the summing node and the gate.
* The common-mode loop is broken across the CMFB gate resistor (xrcm) between the sense node cms
* and the gate line cmg. The test source shorts that resistor, so its current in the voltage run
* is taken from a replica resistor and removed from the measured current.
* In p2 the summing node carries Cin1, Cdac1 and Cg. In p1 it carries only Ci1 and the pair, so the
* feedback factor is higher there, and y1 drives the second integrator's Cs2.
* Chokes of 1e12 H close the dc loops that an SC CMFB and an SC integrator need in a static phase.

vdd vdd 0 {vdd}
vss vss 0 0

* references
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10

* static clocks, one set for each phase
vhi hi 0 {vdd}
rtp1 tp1 0 1k
rtp1b tp1b hi 1k
rtp2 tp2 hi 1k
rtp2b tp2b 0 1k
rhp1 hp1 hi 1k
rhp1b hp1b 0 1k
rhp2 hp2 0 1k
rhp2b hp2b hi 1k

* trim levels
rlo lo 0 1k
rhi hi2 hi 1k

* replica of the CMFB gate resistor
vra ra 0 dc 0.35 ac 1
xrrep ra rb vss rppd w=1u l=1u
vrb rb 0 dc 0.35

* charge-transfer network of p2
.subckt transfer snp snn op on
xcip snn op cap_cmim w=89.4u l=89.4u
cbcip op 0 1.2p
xcin snp on cap_cmim w=89.4u l=89.4u
cbcin on 0 1.2p
* input plates driven by the DAC and vcm switches
vside sidesrc 0 0.6
rside sidesrc side 200
cbside side 0 0.3p
xcinp snp side cap_cmim w=40u l=40u
xcdacp snp side cap_cmim w=19.95u l=19.95u
xcgp snp side cap_cmim w=2.3u l=2.3u
xcinn snn side cap_cmim w=40u l=40u
xcdacn snn side cap_cmim w=19.95u l=19.95u
xcgn snn side cap_cmim w=2.3u l=2.3u
* summing-node wires and switch junctions
cwsnp snp 0 35f
cwsnn snn 0 35f
* y1 wires and the second integrator's open input switches
cwop op 0 40f
cwon on 0 40f
.ends transfer

* hold network of p1
.subckt hold snp snn op on
xcip snn op cap_cmim w=89.4u l=89.4u
cbcip op 0 1.2p
xcin snp on cap_cmim w=89.4u l=89.4u
cbcin on 0 1.2p
* summing-node wires and the open switch to Cin1
cwsnp snp 0 25f
cwsnn snn 0 25f
* second integrator sampling Cs2 through its switches
rs2p op s2p 500
xcs2p 0 s2p cap_cmim w=12.85u l=12.85u
cbs2p s2p 0 25f
rs2n on s2n 500
xcs2n 0 s2n cap_cmim w=12.85u l=12.85u
cbs2n s2n 0 25f
cwop op 0 40f
cwon on 0 40f
.ends hold

* dc loops
.subckt dcloops snp snn op on vbcm cms vcm
edf fbr 0 on op 1
rfb fbr fb 1e6
cfb fb 0 1
esp dcp 0 value={0.3 + 0.5*v(fb)}
lsp dcp snp 1e12
esn dcn 0 value={0.3 - 0.5*v(fb)}
lsn dcn snn 1e12
* common-mode gain of 1, as the circuit's refresh and sense capacitors settle to
ecm cmd 0 value={v(vbcm) + 0.5*(v(op)+v(on)) - v(vcm)}
lcm cmd cms 1e12
.ends dcloops

* p2, code 0
xbc0p2 vrefp vrefn vcmc0p2 ibc0p2 ibxc0p2 vdd vss bias
xlc0p2 ibxc0p2 ibxc0p2 vdd vdd sg13_lv_pmos w=4u l=1u
xcc0p2 ipc0p2 inc0p2 opc0p2 onc0p2 vcmc0p2 ibc0p2 tp1 tp1b tp2 tp2b lo lo lo lo lo vdd vss ota1
xnc0p2 snpc0p2 snnc0p2 opc0p2 onc0p2 transfer
xdc0p2 snpc0p2 snnc0p2 opc0p2 onc0p2 xcc0p2.vbcm xcc0p2.cms vcmc0p2 dcloops
vdpc0p2 ipc0p2 snpc0p2 dc 0 ac 0
idpc0p2 0 ipc0p2 dc 0 ac 0
vdnc0p2 inc0p2 snnc0p2 dc 0 ac 0
idnc0p2 0 inc0p2 dc 0 ac 0
vccc0p2 xcc0p2.cmg xcc0p2.cms dc 0 ac 0
iccc0p2 0 xcc0p2.cmg dc 0 ac 0

* p2, code 16
xbc16p2 vrefp vrefn vcmc16p2 ibc16p2 ibxc16p2 vdd vss bias
xlc16p2 ibxc16p2 ibxc16p2 vdd vdd sg13_lv_pmos w=4u l=1u
xcc16p2 ipc16p2 inc16p2 opc16p2 onc16p2 vcmc16p2 ibc16p2 tp1 tp1b tp2 tp2b lo lo lo lo hi2 vdd vss ota1
xnc16p2 snpc16p2 snnc16p2 opc16p2 onc16p2 transfer
xdc16p2 snpc16p2 snnc16p2 opc16p2 onc16p2 xcc16p2.vbcm xcc16p2.cms vcmc16p2 dcloops
vdpc16p2 ipc16p2 snpc16p2 dc 0 ac 0
idpc16p2 0 ipc16p2 dc 0 ac 0
vdnc16p2 inc16p2 snnc16p2 dc 0 ac 0
idnc16p2 0 inc16p2 dc 0 ac 0
vccc16p2 xcc16p2.cmg xcc16p2.cms dc 0 ac 0
iccc16p2 0 xcc16p2.cmg dc 0 ac 0

* p2, code 31
xbc31p2 vrefp vrefn vcmc31p2 ibc31p2 ibxc31p2 vdd vss bias
xlc31p2 ibxc31p2 ibxc31p2 vdd vdd sg13_lv_pmos w=4u l=1u
xcc31p2 ipc31p2 inc31p2 opc31p2 onc31p2 vcmc31p2 ibc31p2 tp1 tp1b tp2 tp2b hi2 hi2 hi2 hi2 hi2 vdd vss ota1
xnc31p2 snpc31p2 snnc31p2 opc31p2 onc31p2 transfer
xdc31p2 snpc31p2 snnc31p2 opc31p2 onc31p2 xcc31p2.vbcm xcc31p2.cms vcmc31p2 dcloops
vdpc31p2 ipc31p2 snpc31p2 dc 0 ac 0
idpc31p2 0 ipc31p2 dc 0 ac 0
vdnc31p2 inc31p2 snnc31p2 dc 0 ac 0
idnc31p2 0 inc31p2 dc 0 ac 0
vccc31p2 xcc31p2.cmg xcc31p2.cms dc 0 ac 0
iccc31p2 0 xcc31p2.cmg dc 0 ac 0

* p1, code 0
xbc0p1 vrefp vrefn vcmc0p1 ibc0p1 ibxc0p1 vdd vss bias
xlc0p1 ibxc0p1 ibxc0p1 vdd vdd sg13_lv_pmos w=4u l=1u
xcc0p1 ipc0p1 inc0p1 opc0p1 onc0p1 vcmc0p1 ibc0p1 hp1 hp1b hp2 hp2b lo lo lo lo lo vdd vss ota1
xnc0p1 snpc0p1 snnc0p1 opc0p1 onc0p1 hold
xdc0p1 snpc0p1 snnc0p1 opc0p1 onc0p1 xcc0p1.vbcm xcc0p1.cms vcmc0p1 dcloops
vdpc0p1 ipc0p1 snpc0p1 dc 0 ac 0
idpc0p1 0 ipc0p1 dc 0 ac 0
vdnc0p1 inc0p1 snnc0p1 dc 0 ac 0
idnc0p1 0 inc0p1 dc 0 ac 0
vccc0p1 xcc0p1.cmg xcc0p1.cms dc 0 ac 0
iccc0p1 0 xcc0p1.cmg dc 0 ac 0

* p1, code 16
xbc16p1 vrefp vrefn vcmc16p1 ibc16p1 ibxc16p1 vdd vss bias
xlc16p1 ibxc16p1 ibxc16p1 vdd vdd sg13_lv_pmos w=4u l=1u
xcc16p1 ipc16p1 inc16p1 opc16p1 onc16p1 vcmc16p1 ibc16p1 hp1 hp1b hp2 hp2b lo lo lo lo hi2 vdd vss ota1
xnc16p1 snpc16p1 snnc16p1 opc16p1 onc16p1 hold
xdc16p1 snpc16p1 snnc16p1 opc16p1 onc16p1 xcc16p1.vbcm xcc16p1.cms vcmc16p1 dcloops
vdpc16p1 ipc16p1 snpc16p1 dc 0 ac 0
idpc16p1 0 ipc16p1 dc 0 ac 0
vdnc16p1 inc16p1 snnc16p1 dc 0 ac 0
idnc16p1 0 inc16p1 dc 0 ac 0
vccc16p1 xcc16p1.cmg xcc16p1.cms dc 0 ac 0
iccc16p1 0 xcc16p1.cmg dc 0 ac 0

* p1, code 31
xbc31p1 vrefp vrefn vcmc31p1 ibc31p1 ibxc31p1 vdd vss bias
xlc31p1 ibxc31p1 ibxc31p1 vdd vdd sg13_lv_pmos w=4u l=1u
xcc31p1 ipc31p1 inc31p1 opc31p1 onc31p1 vcmc31p1 ibc31p1 hp1 hp1b hp2 hp2b hi2 hi2 hi2 hi2 hi2 vdd vss ota1
xnc31p1 snpc31p1 snnc31p1 opc31p1 onc31p1 hold
xdc31p1 snpc31p1 snnc31p1 opc31p1 onc31p1 xcc31p1.vbcm xcc31p1.cms vcmc31p1 dcloops
vdpc31p1 ipc31p1 snpc31p1 dc 0 ac 0
idpc31p1 0 ipc31p1 dc 0 ac 0
vdnc31p1 inc31p1 snnc31p1 dc 0 ac 0
idnc31p1 0 inc31p1 dc 0 ac 0
vccc31p1 xcc31p1.cmg xcc31p1.cms dc 0 ac 0
iccc31p1 0 xcc31p1.cmg dc 0 ac 0

* A 1e9 Ohm shunt on every node lets the operating point of the six extracted copies converge,
* where gmin and source stepping and 1e12 Ohm fail. It is 300 times the first stage's output
* resistance and far above every impedance near the loops' crossovers.
.option rshunt=1e9

* Starting guesses for the operating point: the bias cells' and OTAs' internal nodes, written
* against vdd where they follow it, and the outputs and summing nodes. Without all of them gmin
* and source stepping fail at slow_cold or at fast_hot.
.nodeset v(xbc0p2.a)=0.57 v(xbc0p2.b1)=0.45 v(xbc0p2.c0)=0.17 v(xbc0p2.c1)=0.18 v(xbc0p2.c2)=0.18 v(xbc0p2.da)=0.34
.nodeset v(xbc0p2.g)=0.61 v(xbc0p2.nb)=0.43 v(xbc0p2.pd)=0.45 v(xbc0p2.r1)=0.22 v(xbc0p2.r2)=0.15 v(xbc0p2.r3)=0.07
.nodeset v(xbc0p2.rc)=0.50 v(xbc0p2.st)={vdd-0.02} v(xbc0p2.t1)=0.75 v(xbc0p2.tail)={vdd-0.3} v(xbc0p2.x)=0.29
.nodeset v(xbc16p2.a)=0.57 v(xbc16p2.b1)=0.45 v(xbc16p2.c0)=0.17 v(xbc16p2.c1)=0.18 v(xbc16p2.c2)=0.18 v(xbc16p2.da)=0.34
.nodeset v(xbc16p2.g)=0.61 v(xbc16p2.nb)=0.43 v(xbc16p2.pd)=0.45 v(xbc16p2.r1)=0.22 v(xbc16p2.r2)=0.15 v(xbc16p2.r3)=0.07
.nodeset v(xbc16p2.rc)=0.50 v(xbc16p2.st)={vdd-0.02} v(xbc16p2.t1)=0.75 v(xbc16p2.tail)={vdd-0.3} v(xbc16p2.x)=0.29
.nodeset v(xbc31p2.a)=0.57 v(xbc31p2.b1)=0.45 v(xbc31p2.c0)=0.17 v(xbc31p2.c1)=0.18 v(xbc31p2.c2)=0.18 v(xbc31p2.da)=0.34
.nodeset v(xbc31p2.g)=0.61 v(xbc31p2.nb)=0.43 v(xbc31p2.pd)=0.45 v(xbc31p2.r1)=0.22 v(xbc31p2.r2)=0.15 v(xbc31p2.r3)=0.07
.nodeset v(xbc31p2.rc)=0.50 v(xbc31p2.st)={vdd-0.02} v(xbc31p2.t1)=0.75 v(xbc31p2.tail)={vdd-0.3} v(xbc31p2.x)=0.29
.nodeset v(xbc0p1.a)=0.57 v(xbc0p1.b1)=0.45 v(xbc0p1.c0)=0.17 v(xbc0p1.c1)=0.18 v(xbc0p1.c2)=0.18 v(xbc0p1.da)=0.34
.nodeset v(xbc0p1.g)=0.61 v(xbc0p1.nb)=0.43 v(xbc0p1.pd)=0.45 v(xbc0p1.r1)=0.22 v(xbc0p1.r2)=0.15 v(xbc0p1.r3)=0.07
.nodeset v(xbc0p1.rc)=0.50 v(xbc0p1.st)={vdd-0.02} v(xbc0p1.t1)=0.75 v(xbc0p1.tail)={vdd-0.3} v(xbc0p1.x)=0.29
.nodeset v(xbc16p1.a)=0.57 v(xbc16p1.b1)=0.45 v(xbc16p1.c0)=0.17 v(xbc16p1.c1)=0.18 v(xbc16p1.c2)=0.18 v(xbc16p1.da)=0.34
.nodeset v(xbc16p1.g)=0.61 v(xbc16p1.nb)=0.43 v(xbc16p1.pd)=0.45 v(xbc16p1.r1)=0.22 v(xbc16p1.r2)=0.15 v(xbc16p1.r3)=0.07
.nodeset v(xbc16p1.rc)=0.50 v(xbc16p1.st)={vdd-0.02} v(xbc16p1.t1)=0.75 v(xbc16p1.tail)={vdd-0.3} v(xbc16p1.x)=0.29
.nodeset v(xbc31p1.a)=0.57 v(xbc31p1.b1)=0.45 v(xbc31p1.c0)=0.17 v(xbc31p1.c1)=0.18 v(xbc31p1.c2)=0.18 v(xbc31p1.da)=0.34
.nodeset v(xbc31p1.g)=0.61 v(xbc31p1.nb)=0.43 v(xbc31p1.pd)=0.45 v(xbc31p1.r1)=0.22 v(xbc31p1.r2)=0.15 v(xbc31p1.r3)=0.07
.nodeset v(xbc31p1.rc)=0.50 v(xbc31p1.st)={vdd-0.02} v(xbc31p1.t1)=0.75 v(xbc31p1.tail)={vdd-0.3} v(xbc31p1.x)=0.29
.nodeset v(xcc0p2.cmg)=0.35 v(xcc0p2.cms)=0.35 v(xcc0p2.czn)=0.50 v(xcc0p2.czp)=0.50 v(xcc0p2.gn)={vdd-0.68} v(xcc0p2.gp)={vdd-0.68}
.nodeset v(xcc0p2.mn)=0.35 v(xcc0p2.mp)=0.35 v(xcc0p2.rbn)=0.60 v(xcc0p2.rbp)=0.60 v(xcc0p2.rr)=0.35 v(xcc0p2.rtn)=0.37
.nodeset v(xcc0p2.rtp)=0.37 v(xcc0p2.sn)=0.37 v(xcc0p2.sp)=0.37 v(xcc0p2.tail)={vdd-0.36} v(xcc0p2.vbc)=0.78 v(xcc0p2.vbcm)=0.37
.nodeset v(xcc0p2.xn)=0.50 v(xcc0p2.xp)=0.50
.nodeset v(xcc16p2.cmg)=0.35 v(xcc16p2.cms)=0.35 v(xcc16p2.czn)=0.50 v(xcc16p2.czp)=0.50 v(xcc16p2.gn)={vdd-0.68} v(xcc16p2.gp)={vdd-0.68}
.nodeset v(xcc16p2.mn)=0.35 v(xcc16p2.mp)=0.35 v(xcc16p2.rbn)=0.60 v(xcc16p2.rbp)=0.60 v(xcc16p2.rr)=0.35 v(xcc16p2.rtn)=0.37
.nodeset v(xcc16p2.rtp)=0.37 v(xcc16p2.sn)=0.37 v(xcc16p2.sp)=0.37 v(xcc16p2.tail)={vdd-0.36} v(xcc16p2.vbc)=0.78 v(xcc16p2.vbcm)=0.37
.nodeset v(xcc16p2.xn)=0.50 v(xcc16p2.xp)=0.50
.nodeset v(xcc31p2.cmg)=0.35 v(xcc31p2.cms)=0.35 v(xcc31p2.czn)=0.50 v(xcc31p2.czp)=0.50 v(xcc31p2.gn)={vdd-0.68} v(xcc31p2.gp)={vdd-0.68}
.nodeset v(xcc31p2.mn)=0.35 v(xcc31p2.mp)=0.35 v(xcc31p2.rbn)=0.60 v(xcc31p2.rbp)=0.60 v(xcc31p2.rr)=0.35 v(xcc31p2.rtn)=0.37
.nodeset v(xcc31p2.rtp)=0.37 v(xcc31p2.sn)=0.37 v(xcc31p2.sp)=0.37 v(xcc31p2.tail)={vdd-0.36} v(xcc31p2.vbc)=0.78 v(xcc31p2.vbcm)=0.37
.nodeset v(xcc31p2.xn)=0.50 v(xcc31p2.xp)=0.50
.nodeset v(xcc0p1.cmg)=0.35 v(xcc0p1.cms)=0.35 v(xcc0p1.czn)=0.50 v(xcc0p1.czp)=0.50 v(xcc0p1.gn)={vdd-0.68} v(xcc0p1.gp)={vdd-0.68}
.nodeset v(xcc0p1.mn)=0.35 v(xcc0p1.mp)=0.35 v(xcc0p1.rbn)=0.60 v(xcc0p1.rbp)=0.60 v(xcc0p1.rr)=0.35 v(xcc0p1.rtn)=0.37
.nodeset v(xcc0p1.rtp)=0.37 v(xcc0p1.sn)=0.37 v(xcc0p1.sp)=0.37 v(xcc0p1.tail)={vdd-0.36} v(xcc0p1.vbc)=0.78 v(xcc0p1.vbcm)=0.37
.nodeset v(xcc0p1.xn)=0.50 v(xcc0p1.xp)=0.50
.nodeset v(xcc16p1.cmg)=0.35 v(xcc16p1.cms)=0.35 v(xcc16p1.czn)=0.50 v(xcc16p1.czp)=0.50 v(xcc16p1.gn)={vdd-0.68} v(xcc16p1.gp)={vdd-0.68}
.nodeset v(xcc16p1.mn)=0.35 v(xcc16p1.mp)=0.35 v(xcc16p1.rbn)=0.60 v(xcc16p1.rbp)=0.60 v(xcc16p1.rr)=0.35 v(xcc16p1.rtn)=0.37
.nodeset v(xcc16p1.rtp)=0.37 v(xcc16p1.sn)=0.37 v(xcc16p1.sp)=0.37 v(xcc16p1.tail)={vdd-0.36} v(xcc16p1.vbc)=0.78 v(xcc16p1.vbcm)=0.37
.nodeset v(xcc16p1.xn)=0.50 v(xcc16p1.xp)=0.50
.nodeset v(xcc31p1.cmg)=0.35 v(xcc31p1.cms)=0.35 v(xcc31p1.czn)=0.50 v(xcc31p1.czp)=0.50 v(xcc31p1.gn)={vdd-0.68} v(xcc31p1.gp)={vdd-0.68}
.nodeset v(xcc31p1.mn)=0.35 v(xcc31p1.mp)=0.35 v(xcc31p1.rbn)=0.60 v(xcc31p1.rbp)=0.60 v(xcc31p1.rr)=0.35 v(xcc31p1.rtn)=0.37
.nodeset v(xcc31p1.rtp)=0.37 v(xcc31p1.sn)=0.37 v(xcc31p1.sp)=0.37 v(xcc31p1.tail)={vdd-0.36} v(xcc31p1.vbc)=0.78 v(xcc31p1.vbcm)=0.37
.nodeset v(xcc31p1.xn)=0.50 v(xcc31p1.xp)=0.50
.nodeset v(opc0p2)=0.6 v(onc0p2)=0.6 v(snpc0p2)=0.3 v(snnc0p2)=0.3 v(ipc0p2)=0.3 v(inc0p2)=0.3
.nodeset v(opc16p2)=0.6 v(onc16p2)=0.6 v(snpc16p2)=0.3 v(snnc16p2)=0.3 v(ipc16p2)=0.3 v(inc16p2)=0.3
.nodeset v(opc31p2)=0.6 v(onc31p2)=0.6 v(snpc31p2)=0.3 v(snnc31p2)=0.3 v(ipc31p2)=0.3 v(inc31p2)=0.3
.nodeset v(opc0p1)=0.6 v(onc0p1)=0.6 v(snpc0p1)=0.3 v(snnc0p1)=0.3 v(ipc0p1)=0.3 v(inc0p1)=0.3
.nodeset v(opc16p1)=0.6 v(onc16p1)=0.6 v(snpc16p1)=0.3 v(snnc16p1)=0.3 v(ipc16p1)=0.3 v(inc16p1)=0.3
.nodeset v(opc31p1)=0.6 v(onc31p1)=0.6 v(snpc31p1)=0.3 v(snnc31p1)=0.3 v(ipc31p1)=0.3 v(inc31p1)=0.3

.control
set num_threads=1
op
set cases = ( c0p2 c16p2 c31p2 c0p1 c16p1 c31p1 )

* four ac runs: differential voltage and current, common-mode voltage and current
ac dec 40 1e3 1e9
foreach c $cases
  alter vdp{$c} acmag=1
  alter vdn{$c} acmag=1
  alter vdn{$c} acphase=180
end
ac dec 40 1e3 1e9
foreach c $cases
  alter vdp{$c} acmag=0
  alter vdn{$c} acmag=0
  alter idp{$c} acmag=1
  alter idn{$c} acmag=1
  alter idn{$c} acphase=180
end
ac dec 40 1e3 1e9
foreach c $cases
  alter idp{$c} acmag=0
  alter idn{$c} acmag=0
  alter vcc{$c} acmag=1
end
ac dec 40 1e3 1e9
foreach c $cases
  alter vcc{$c} acmag=0
  alter icc{$c} acmag=1
end
ac dec 40 1e3 1e9

* margins of each case, with sentinels that a failed measure leaves in place
let failed = 0
let pm_deg = 360
let cm_pm_deg = 360
foreach ph p2 p1
  let pm_worst_{$ph} = 360
  let cm_pm_worst_{$ph} = 360
  foreach code 0 16 31
    let v1 = 0.5*(ac2.v(ipc{$code}{$ph}) - ac2.v(inc{$code}{$ph}))
    let i1 = 0.5*(ac2.i(vdpc{$code}{$ph}) - ac2.i(vdnc{$code}{$ph}))
    let v2 = 0.5*(ac3.v(ipc{$code}{$ph}) - ac3.v(inc{$code}{$ph}))
    let i2 = 0.5*(ac3.i(vdpc{$code}{$ph}) - ac3.i(vdnc{$code}{$ph}))
    let td = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let tdm = mag(td)
    let tdp = 180/pi*cph(td)
    let fd = -1
    let phd = 0
    meas ac fd when tdm=1 fall=1
    meas ac phd find tdp at=fd
    let v1 = ac4.v(xcc{$code}{$ph}.cmg)
    let i1 = ac4.i(vccc{$code}{$ph}) + ac4.i(vrb)
    let v2 = ac5.v(xcc{$code}{$ph}.cmg)
    let i2 = ac5.i(vccc{$code}{$ph})
    let tc = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let tcm = mag(tc)
    let tcp = 180/pi*cph(tc)
    let fc = -1
    let phc = 0
    meas ac fc when tcm=1 fall=1
    meas ac phc find tcp at=fc
    if fd < 0
      let failed = failed + 1
    end
    if fc < 0
      let failed = failed + 1
    end
    let pm = 180 + phd
    let cm_pm = 180 + phc
    let ugf_mhz = fd/1e6
    let cm_ugf_mhz = fc/1e6
    let loop_dc_db = db(tdm[0])
    let cm_dc_db = db(tcm[0])
    echo "pm_deg_{$ph}_c{$code} = $&pm"
    echo "ugf_mhz_{$ph}_c{$code} = $&ugf_mhz"
    echo "loop_dc_db_{$ph}_c{$code} = $&loop_dc_db"
    echo "cm_pm_deg_{$ph}_c{$code} = $&cm_pm"
    echo "cm_ugf_mhz_{$ph}_c{$code} = $&cm_ugf_mhz"
    echo "cm_dc_db_{$ph}_c{$code} = $&cm_dc_db"
    let worst = pm_worst_{$ph}
    if pm < worst
      let pm_worst_{$ph} = pm
    end
    let worst = cm_pm_worst_{$ph}
    if cm_pm < worst
      let cm_pm_worst_{$ph} = cm_pm
    end
  end
  let worst = pm_worst_{$ph}
  if worst < pm_deg
    let pm_deg = worst
  end
  let worst = cm_pm_worst_{$ph}
  if worst < cm_pm_deg
    let cm_pm_deg = worst
  end
end

* worst over codes, each phase and both
if failed = 0
  echo "pm_deg_p2 = $&pm_worst_p2"
  echo "pm_deg_p1 = $&pm_worst_p1"
  echo "cm_pm_deg_p2 = $&cm_pm_worst_p2"
  echo "cm_pm_deg_p1 = $&cm_pm_worst_p1"
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
else
  echo "ota1_loop: $&failed crossover measures failed, no worst-case figures printed"
end
.endc
.end
