* First OTA open-loop ac circuit with the first integrator's charge-transfer load, trim codes 0, 16 and 31

* The OTA inputs are driven here, so the replica summing nodes carry the pair's gate capacitance
* as a fixed capacitor, its tt operating-point value.
* The clocks are held in p2, the charge-transfer phase: p2 and p1b high, p1 and p2b low.
* In a static phase the switched-capacitor CMFB has no dc path, so each copy gets a bench dc loop
* into its sense node through a 1e12 H choke. Above 1 Hz that loop is open and the sense
* capacitors alone drive the CMFB gates. The differential dc point is held the same way.

.param cpair=1.4p

vdd vdd 0 {vdd}
vss vss 0 0
vsupply vdd vdda 0

* references
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10

* static clocks
vhi hi 0 {vdd}
rp1 p1 0 1k
rp1b p1b hi 1k
rp2 p2 hi 1k
rp2b p2b 0 1k

* trim levels
rlo lo 0 1k
rhi hi2 hi 1k

* input side of Cin1, Cdac1 and Cg in p2
vside sidesrc 0 0.6
rside sidesrc side 200
cbside side 0 1.2p

.subckt intload outp outn side
* Ci1 to the opposite summing node, bottom plate on the output
xcip snn outp cap_cmim w=89.4u l=89.4u
cbcip outp 0 1.2p
xcin snp outn cap_cmim w=89.4u l=89.4u
cbcin outn 0 1.2p
* Cin1, Cdac1 and Cg from each summing node
xcinp snp side cap_cmim w=40u l=40u
xcdacp snp side cap_cmim w=19.95u l=19.95u
xcgp snp side cap_cmim w=2.3u l=2.3u
xcinn snn side cap_cmim w=40u l=40u
xcdacn snn side cap_cmim w=19.95u l=19.95u
xcgn snn side cap_cmim w=2.3u l=2.3u
* summing-node wires and switch junctions, and the pair's gate capacitance
cwsnp snp 0 35f
cwsnn snn 0 35f
cgsp snp 0 {cpair}
cgsn snn 0 {cpair}
* y1 wires and the second integrator's open input switches
cwop outp 0 40f
cwon outn 0 40f
.ends intload

* sw sets the differential output that the dc loop holds
.subckt dcloop outp outn inp inn vbcm cms vcm sw=0 step=0
* differential: outputs fed back to the inputs below 1e-6 Hz through a 1e6 s low-pass
ediff fbraw 0 value={sw - (v(outp)-v(outn))}
rfb fbraw fb 1e6
cfb fb 0 1
eip ipd 0 fb 0 0.5
* a transient steps the inputs apart by step at 5 ns, with 0.2 ns edges
vacp ips ipd dc 0.3 ac 0.5 pulse(0.3 {0.3+step/2} 5n 0.2n 0.2n 1 2)
rinp ips inp 100
ein ind 0 fb 0 -0.5
vacn ins ind dc 0.3 ac 0.5 180 pulse(0.3 {0.3-step/2} 5n 0.2n 0.2n 1 2)
rinn ins inn 100
* output common mode: sense node driven to vbcm plus the common-mode error, with the gain of 1
* that the circuit's refresh and sense capacitors settle to
ecm cmdrv 0 value={v(vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm)}
lcm cmdrv cms 1e12
.ends dcloop

* bias cells, one for two copies
xba vrefp vrefn vcma ib0 ib16 vdd vss bias
xbb vrefp vrefn vcmb ib31 ibsw vdd vss bias

* code 0
xc0 inp0 inn0 outp0 outn0 vcma ib0 p1 p1b p2 p2b lo lo lo lo lo vdda vss ota1
xn0 outp0 outn0 side intload
xd0 outp0 outn0 inp0 inn0 xc0.vbcm xc0.cms vcma dcloop

* code 16
xc16 inp16 inn16 outp16 outn16 vcma ib16 p1 p1b p2 p2b lo lo lo lo hi2 vdda vss ota1
xn16 outp16 outn16 side intload
xd16 outp16 outn16 inp16 inn16 xc16.vbcm xc16.cms vcma dcloop

* code 31
xc31 inp31 inn31 outp31 outn31 vcmb ib31 p1 p1b p2 p2b hi2 hi2 hi2 hi2 hi2 vdda vss ota1
xn31 outp31 outn31 side intload
xd31 outp31 outn31 inp31 inn31 xc31.vbcm xc31.cms vcmb dcloop

* code 16 held at 0.85 V and 0.35 V outputs, the swing edge
xcsw inpsw innsw outpsw outnsw vcmb ibsw p1 p1b p2 p2b lo lo lo lo hi2 vdda vss ota1
xnsw outpsw outnsw side intload
xdsw outpsw outnsw inpsw innsw xcsw.vbcm xcsw.cms vcmb dcloop sw=0.5

* code 16 with a 0.2 V differential input step in a transient, which slews the outputs into the
* integrator's load (ota1_slew); its own bias cell and supply keep the figures above as they were
xbc vrefp vrefn vcmc ibst ibx vdd vss bias
xibx ibx ibx vdd vdd sg13_lv_pmos w=4u l=1u
xcst inpst innst outpst outnst vcmc ibst p1 p1b p2 p2b lo lo lo lo hi2 vdd vss ota1
xnst outpst outnst side intload
xdst outpst outnst inpst innst xcst.vbcm xcst.cms vcmc dcloop step=0.2

* Starting guesses for the operating point. At slow_cold gmin and source stepping fail on the
* OTA with its bias cell without them; they are the converged values of one run, supply-relative
* where a node follows the supply.
.nodeset v(xba.a)=0.57 v(xba.b1)=0.45 v(xba.c0)=0.17 v(xba.c1)=0.18 v(xba.c2)=0.18 v(xba.da)=0.34
.nodeset v(xba.g)=0.61 v(xba.nb)=0.43 v(xba.pd)=0.45 v(xba.r1)=0.22 v(xba.r2)=0.15 v(xba.r3)=0.07
.nodeset v(xba.rc)=0.50 v(xba.st)={vdd-0.02} v(xba.t1)=0.75 v(xba.tail)={vdd-0.3} v(xba.x)=0.29
.nodeset v(xbb.a)=0.57 v(xbb.b1)=0.45 v(xbb.c0)=0.17 v(xbb.c1)=0.18 v(xbb.c2)=0.18 v(xbb.da)=0.34
.nodeset v(xbb.g)=0.61 v(xbb.nb)=0.43 v(xbb.pd)=0.45 v(xbb.r1)=0.22 v(xbb.r2)=0.15 v(xbb.r3)=0.07
.nodeset v(xbb.rc)=0.50 v(xbb.st)={vdd-0.02} v(xbb.t1)=0.75 v(xbb.tail)={vdd-0.3} v(xbb.x)=0.29
.nodeset v(xc0.cmg)=0.35 v(xc0.cms)=0.35 v(xc0.czn)=0.50 v(xc0.czp)=0.50 v(xc0.gn)={vdd-0.68} v(xc0.gp)={vdd-0.68}
.nodeset v(xc0.mn)=0.35 v(xc0.mp)=0.35 v(xc0.rbn)=0.60 v(xc0.rbp)=0.60 v(xc0.rr)=0.35 v(xc0.rtn)=0.37
.nodeset v(xc0.rtp)=0.37 v(xc0.sn)=0.37 v(xc0.sp)=0.37 v(xc0.tail)={vdd-0.36} v(xc0.vbc)=0.78 v(xc0.vbcm)=0.37
.nodeset v(xc0.xn)=0.50 v(xc0.xp)=0.50
.nodeset v(xc16.cmg)=0.35 v(xc16.cms)=0.35 v(xc16.czn)=0.50 v(xc16.czp)=0.50 v(xc16.gn)={vdd-0.68} v(xc16.gp)={vdd-0.68}
.nodeset v(xc16.mn)=0.35 v(xc16.mp)=0.35 v(xc16.rbn)=0.60 v(xc16.rbp)=0.60 v(xc16.rr)=0.35 v(xc16.rtn)=0.37
.nodeset v(xc16.rtp)=0.37 v(xc16.sn)=0.37 v(xc16.sp)=0.37 v(xc16.tail)={vdd-0.36} v(xc16.vbc)=0.78 v(xc16.vbcm)=0.37
.nodeset v(xc16.xn)=0.50 v(xc16.xp)=0.50
.nodeset v(xc31.cmg)=0.35 v(xc31.cms)=0.35 v(xc31.czn)=0.50 v(xc31.czp)=0.50 v(xc31.gn)={vdd-0.68} v(xc31.gp)={vdd-0.68}
.nodeset v(xc31.mn)=0.35 v(xc31.mp)=0.35 v(xc31.rbn)=0.60 v(xc31.rbp)=0.60 v(xc31.rr)=0.35 v(xc31.rtn)=0.37
.nodeset v(xc31.rtp)=0.37 v(xc31.sn)=0.37 v(xc31.sp)=0.37 v(xc31.tail)={vdd-0.36} v(xc31.vbc)=0.78 v(xc31.vbcm)=0.37
.nodeset v(xc31.xn)=0.50 v(xc31.xp)=0.50
.nodeset v(xcsw.cmg)=0.35 v(xcsw.cms)=0.35 v(xcsw.czn)=0.50 v(xcsw.czp)=0.50 v(xcsw.gn)={vdd-0.68} v(xcsw.gp)={vdd-0.68}
.nodeset v(xcsw.mn)=0.35 v(xcsw.mp)=0.35 v(xcsw.rbn)=0.60 v(xcsw.rbp)=0.60 v(xcsw.rr)=0.35 v(xcsw.rtn)=0.37
.nodeset v(xcsw.rtp)=0.37 v(xcsw.sn)=0.37 v(xcsw.sp)=0.37 v(xcsw.tail)={vdd-0.36} v(xcsw.vbc)=0.78 v(xcsw.vbcm)=0.37
.nodeset v(xcsw.xn)=0.50 v(xcsw.xp)=0.50
.nodeset v(xbc.a)=0.57 v(xbc.b1)=0.45 v(xbc.c0)=0.17 v(xbc.c1)=0.18 v(xbc.c2)=0.18 v(xbc.da)=0.34
.nodeset v(xbc.g)=0.61 v(xbc.nb)=0.43 v(xbc.pd)=0.45 v(xbc.r1)=0.22 v(xbc.r2)=0.15 v(xbc.r3)=0.07
.nodeset v(xbc.rc)=0.50 v(xbc.st)={vdd-0.02} v(xbc.t1)=0.75 v(xbc.tail)={vdd-0.3} v(xbc.x)=0.29
.nodeset v(xcst.cmg)=0.35 v(xcst.cms)=0.35 v(xcst.czn)=0.50 v(xcst.czp)=0.50 v(xcst.gn)={vdd-0.68} v(xcst.gp)={vdd-0.68}
.nodeset v(xcst.mn)=0.35 v(xcst.mp)=0.35 v(xcst.rbn)=0.60 v(xcst.rbp)=0.60 v(xcst.rr)=0.35 v(xcst.rtn)=0.37
.nodeset v(xcst.rtp)=0.37 v(xcst.sn)=0.37 v(xcst.sp)=0.37 v(xcst.tail)={vdd-0.36} v(xcst.vbc)=0.78 v(xcst.vbcm)=0.37
.nodeset v(xcst.xn)=0.50 v(xcst.xp)=0.50
.nodeset v(outpst)=0.6 v(outnst)=0.6 v(inpst)=0.3 v(innst)=0.3
.nodeset v(outp0)=0.6 v(outn0)=0.6 v(inp0)=0.3 v(inn0)=0.3 v(outp16)=0.6 v(outn16)=0.6 v(inp16)=0.3 v(inn16)=0.3
.nodeset v(outp31)=0.6 v(outn31)=0.6 v(inp31)=0.3 v(inn31)=0.3 v(outpsw)=0.6 v(outnsw)=0.6 v(inpsw)=0.3 v(innsw)=0.3

* A 1e12 Ohm shunt on every node helps the operating point converge with the bias cell, where
* gmin and source stepping fail. It is far above every impedance in the measured band.
.option rshunt=1e12

