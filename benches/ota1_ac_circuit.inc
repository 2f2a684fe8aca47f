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
.subckt dcloop outp outn inp inn vbcm cms vcm sw=0
* differential: outputs fed back to the inputs below 1e-6 Hz through a 1e6 s low-pass
ediff fbraw 0 value={sw - (v(outp)-v(outn))}
rfb fbraw fb 1e6
cfb fb 0 1
eip ipd 0 fb 0 0.5
vacp ips ipd dc 0.3 ac 0.5
rinp ips inp 100
ein ind 0 fb 0 -0.5
vacn ins ind dc 0.3 ac 0.5 180
rinn ins inn 100
* output common mode: sense node driven to vbcm plus the common-mode error
ecm cmdrv 0 value={v(vbcm) + 4*(0.5*(v(outp)+v(outn)) - v(vcm))}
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

* A 1e12 Ohm shunt on every node helps the operating point converge with the bias cell, where
* gmin and source stepping fail. It is far above every impedance in the measured band.
.option rshunt=1e12

