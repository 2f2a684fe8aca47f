First OTA noise in the first integrator's charge-transfer phase, trim code 16

* Every figure here is an estimate from .noise on the static p2 network, because ngspice has no
* periodic noise analysis and its devices are silent in transient.
* inband_noise_uvrms is the OTA's own noise referred to its input from 20 Hz to 25 kHz, flicker and
* thermal. sampled_noise_v2 is the OTA's wideband thermal noise at the outputs, integrated to 10 times
* the closed-loop bandwidth, referred to the modulator input through beta and the gain
* (Cin1 + Cdac1 + Cg)/Cin1, and divided by OSR = 100 for its in-band share. Only those capacitors
* are reset every p1 and carry the sampled error into Ci1. Ci1, Cp and the summing node's wiring keep
* their charge, so Cp narrows the noise bandwidth through beta and adds no gain.
* The series source vn does not see the pair's gate capacitance Cp, while the devices' own noise
* moves the summing node and does. Beta for the devices is therefore taken from the vn transfer
* with Cp, the pair's gate capacitance at the operating point, added to the summing node.
* The input pair's gate-current noise into the summing-node capacitors is an artefact of a static
* run, so it is left out of both figures. Flicker noise does not fold and is left out of the second.
* Bench resistors are noiseless (noisy=0), so the OTA, the bias cell and the rppd resistors count.

vdd vdd 0 {vdd}
vss vss 0 0

* references and bias cell
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 10 noisy=0
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 10 noisy=0
xbias vrefp vrefn vcm ib ib2 vdd vss bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u

* static clocks in p2, trim code 16
vhi hi 0 {vdd}
rp1 p1 0 1k noisy=0
rp1b p1b hi 1k noisy=0
rp2 p2 hi 1k noisy=0
rp2b p2b 0 1k noisy=0
rlo lo 0 1k noisy=0
rhi hi2 hi 1k noisy=0

xdut ip in op on vcm ib p1 p1b p2 p2b lo lo lo lo hi2 vdd vss ota1

* input side of Cin1, Cdac1 and Cg, driven by the DAC and vcm switches in p2
vside sidesrc 0 0.6
rside sidesrc side 200 noisy=0
cbside side 0 0.3p

* Ci1, top plate on the summing node
xcip snn op cap_cmim w=89.4u l=89.4u
cbcip op 0 1.2p
xcin snp on cap_cmim w=89.4u l=89.4u
cbcin on 0 1.2p

* Cin1, Cdac1 and Cg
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

* dc loops through 1e12 H chokes
edf fbr 0 on op 1
rfb fbr fb 1e6 noisy=0
cfb fb 0 1
esp dcp 0 value={0.3 + 0.5*v(fb)}
lsp dcp snp 1e12
esn dcn 0 value={0.3 - 0.5*v(fb)}
lsn dcn snn 1e12
* common-mode gain of 1, as the circuit's refresh and sense capacitors settle to
ecm cmd 0 value={v(xdut.vbcm) + 0.5*(v(op)+v(on)) - v(vcm)}
lcm cmd xdut.cms 1e12

* noise input in series with the OTA's inp pin
vn ip snp dc 0 ac 1
vz in snn dc 0

* A 1e12 Ohm shunt on every node helps the operating point converge with the bias cell, where
* gmin and source stepping fail. It is far above every impedance in the measured band.
.option rshunt=1e12

* Starting guesses for the operating point. At slow_cold gmin and source stepping fail on the
* OTA with its bias cell without them; they are the converged values of one run, supply-relative
* where a node follows the supply.
.nodeset v(xbias.a)=0.57 v(xbias.b1)=0.45 v(xbias.c0)=0.17 v(xbias.c1)=0.18 v(xbias.c2)=0.18 v(xbias.da)=0.34
.nodeset v(xbias.g)=0.61 v(xbias.nb)=0.43 v(xbias.pd)=0.45 v(xbias.r1)=0.22 v(xbias.r2)=0.15 v(xbias.r3)=0.07
.nodeset v(xbias.rc)=0.50 v(xbias.st)={vdd-0.02} v(xbias.t1)=0.75 v(xbias.tail)={vdd-0.3} v(xbias.x)=0.29
.nodeset v(xdut.cmg)=0.35 v(xdut.cms)=0.35 v(xdut.czn)=0.50 v(xdut.czp)=0.50 v(xdut.gn)={vdd-0.68} v(xdut.gp)={vdd-0.68}
.nodeset v(xdut.mn)=0.35 v(xdut.mp)=0.35 v(xdut.rbn)=0.60 v(xdut.rbp)=0.60 v(xdut.rr)=0.35 v(xdut.rtn)=0.37
.nodeset v(xdut.rtp)=0.37 v(xdut.sn)=0.37 v(xdut.sp)=0.37 v(xdut.tail)={vdd-0.36} v(xdut.vbc)=0.78 v(xdut.vbcm)=0.37
.nodeset v(xdut.xn)=0.50 v(xdut.xp)=0.50


.control
set num_threads=1
op
let ci1 = 12p
let cin1 = 2.4p
let cdac1 = 0.6p
let cg = 8.3f
let osr = 100
let cp = @n.xdut.xm1.nsg13_lv_pmos[cgg]

* closed-loop gain, beta and bandwidth
ac dec 40 1e3 1e10
let hm = mag(v(op) - v(on))
let beta = 1/(hm[0] + op1.cp/op1.ci1)
let hcut = hm[0]/sqrt(2)
let fcl_hz = -1
meas ac fcl_hz when hm=hcut fall=1
let fmax = 10*fcl_hz
let cl_bw_mhz = fcl_hz/1e6
let noise_gain = (op1.cin1 + op1.cdac1 + op1.cg)/op1.cin1
let cp_pf = op1.cp*1e12
set fstop = "$&fmax"

* in band at the OTA input
noise v(op,on) vn dec 50 20 25e3 1
setplot noise2
let to_input = ac1.beta
let gate = 0
foreach dev xm1 xm2
  let gate = gate + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_igig^2
end
let pair_flicker = 0
let pair_thermal = 0
foreach dev xm1 xm2
  let pair_flicker = pair_flicker + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_flicker^2
  let pair_thermal = pair_thermal + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_idid^2
end
let load_flicker = 0
let load_thermal = 0
foreach dev xm3ap xm3bp xm3an xm3bn
  let load_flicker = load_flicker + onoise_total_n.xdut.{$dev}.nsg13_lv_nmos_flicker^2
  let load_thermal = load_thermal + onoise_total_n.xdut.{$dev}.nsg13_lv_nmos_idid^2
end
let trim = 0
foreach dev xtrim.xb0.xsrc xtrim.xb1.xsrc xtrim.xb2.xsrc xtrim.xb3.xsrc xtrim.xb4.xsrc
  let trim = trim + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_flicker^2 + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_idid^2
end
let class_ab = 0
foreach dev xm5p xm5n xm7p xm7n xm9p xm9n xm10p xm10n xmcp xmcn
  let class_ab = class_ab + onoise_total_n.xdut.{$dev}.nsg13_lv_nmos_flicker^2 + onoise_total_n.xdut.{$dev}.nsg13_lv_nmos_idid^2
end
foreach dev xm6p xm6n xm8p xm8n
  let class_ab = class_ab + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_flicker^2 + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_idid^2
end
let inband_noise_uvrms = sqrt(onoise_total^2 - gate)*to_input*1e6
let gate_current_noise_uvrms = sqrt(gate)*to_input*1e6
let pair_flicker_uvrms = sqrt(pair_flicker)*to_input*1e6
let pair_thermal_uvrms = sqrt(pair_thermal)*to_input*1e6
let load_flicker_uvrms = sqrt(load_flicker)*to_input*1e6
let load_thermal_uvrms = sqrt(load_thermal)*to_input*1e6
let trim_uvrms = sqrt(trim)*to_input*1e6
let class_ab_uvrms = sqrt(class_ab)*to_input*1e6

* wideband thermal at the outputs, device by device
* A MOSFET's total vector is not the sum of its parts, so the thermal parts are summed here.
setplot ac1
noise v(op,on) vn dec 20 20 $fstop 1
setplot noise4
let pair = 0
foreach dev xm1 xm2
  foreach part idid ididedge rgate rdrain rsource rbulk rwell rjund rjuns ibd ibs
    let pair = pair + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_{$part}^2
  end
end
let load = 0
foreach dev xm3ap xm3bp xm3an xm3bn
  foreach part idid ididedge rgate rdrain rsource rbulk rwell rjund rjuns ibd ibs igs igd igig
    let load = load + onoise_total_n.xdut.{$dev}.nsg13_lv_nmos_{$part}^2
  end
end
let class_ab = 0
foreach dev xm5p xm5n xm7p xm7n xm9p xm9n xm10p xm10n xmcp xmcn
  foreach part idid ididedge rgate rdrain rsource rbulk rwell rjund rjuns ibd ibs igs igd igig
    let class_ab = class_ab + onoise_total_n.xdut.{$dev}.nsg13_lv_nmos_{$part}^2
  end
end
foreach dev xm6p xm6n xm8p xm8n
  foreach part idid ididedge rgate rdrain rsource rbulk rwell rjund rjuns ibd ibs igs igd igig
    let class_ab = class_ab + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_{$part}^2
  end
end
let nulling = 0
foreach dev xrzp xrzn
  let nulling = nulling + "onoise_total_n.xdut.{$dev}.nr1_body thermal noise"^2
  let nulling = nulling + "onoise_total_n.xdut.{$dev}.nr1_end 1 resistance thermal noise"^2
  let nulling = nulling + "onoise_total_n.xdut.{$dev}.nr1_end 2 resistance thermal noise"^2
end
let trim = 0
foreach bit xb0 xb1 xb2 xb3 xb4
  foreach dev xsrc xon xoff xinvp
    foreach part idid ididedge rgate rdrain rsource rbulk rwell rjund rjuns ibd ibs igs igd igig
      let trim = trim + onoise_total_n.xdut.xtrim.{$bit}.{$dev}.nsg13_lv_pmos_{$part}^2
    end
  end
end
let other = 0
foreach dev xmbias xmtail xmrs xm8r xm6r xs1pb xs1nb xs3pb xs3nb
  foreach part idid ididedge rgate rdrain rsource rbulk rwell rjund rjuns ibd ibs igs igd igig
    let other = other + onoise_total_n.xdut.{$dev}.nsg13_lv_pmos_{$part}^2
  end
end
foreach dev xmr9 xmcb xm7ra xm7rb xm10r xm5ra xm5rb xs1p xs1n xs2p xs2n xs3p xs3n xs4p xs4n
  foreach part idid ididedge rgate rdrain rsource rbulk rwell rjund rjuns ibd ibs igs igd igig
    let other = other + onoise_total_n.xdut.{$dev}.nsg13_lv_nmos_{$part}^2
  end
end
foreach dev xrr xrcm xrcmr
  let other = other + "onoise_total_n.xdut.{$dev}.nr1_body thermal noise"^2
end

* refer to the modulator input and keep the in-band share
let to_modulator = ac1.beta^2 * ac1.noise_gain^2 / op1.osr
let sampled_noise_v2 = (pair + load + class_ab + nulling + trim + other) * to_modulator
let sampled_pair_v2 = pair * to_modulator
let sampled_load_v2 = load * to_modulator
let sampled_class_ab_v2 = class_ab * to_modulator
let sampled_nulling_v2 = nulling * to_modulator
let sampled_trim_v2 = trim * to_modulator
let sampled_other_v2 = other * to_modulator

if ac1.fcl_hz > 0
  echo "beta = $&ac1.beta"
  echo "noise_gain = $&ac1.noise_gain"
  echo "cp_pf = $&ac1.cp_pf"
  echo "cl_bw_mhz = $&ac1.cl_bw_mhz"
  echo "inband_noise_uvrms = $&noise2.inband_noise_uvrms"
  echo "pair_flicker_uvrms = $&noise2.pair_flicker_uvrms"
  echo "pair_thermal_uvrms = $&noise2.pair_thermal_uvrms"
  echo "load_flicker_uvrms = $&noise2.load_flicker_uvrms"
  echo "load_thermal_uvrms = $&noise2.load_thermal_uvrms"
  echo "trim_uvrms = $&noise2.trim_uvrms"
  echo "class_ab_uvrms = $&noise2.class_ab_uvrms"
  echo "gate_current_noise_uvrms = $&noise2.gate_current_noise_uvrms"
  echo "sampled_noise_v2 = $&sampled_noise_v2"
  echo "sampled_pair_v2 = $&sampled_pair_v2"
  echo "sampled_load_v2 = $&sampled_load_v2"
  echo "sampled_class_ab_v2 = $&sampled_class_ab_v2"
  echo "sampled_nulling_v2 = $&sampled_nulling_v2"
  echo "sampled_trim_v2 = $&sampled_trim_v2"
  echo "sampled_other_v2 = $&sampled_other_v2"
else
  echo "ota1_noise: the closed-loop bandwidth was not found, no figures printed"
end
.endc
.end
