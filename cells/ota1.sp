* First integrator OTA, two-stage class A/AB with five-bit offset trim

.subckt ota1 inp inn outp outn vcm ib p1 p1b p2 p2b t0 t1 t2 t3 t4 vdd vss

* tail bias
xmbias ib ib vdd vdd sg13_lv_pmos w=7u l=2u ng=2 $ takes the bias cell's 5 uA at 7/8 of a tail unit, so every branch runs at 1.14 times it
xmtail tail ib vdd vdd sg13_lv_pmos w=160u l=2u ng=40 $ 23x, 114 uA, slews Cc at 29 V/us

* input pair
xm1 xp inp tail tail sg13_lv_pmos w=370u l=0.7u ng=74 $ area of 260/1 for flicker, deeper weak inversion gives 1.15 pF of gate
xm2 xn inn tail tail sg13_lv_pmos w=370u l=0.7u ng=74 $ same as xm1

* cross-coupled load
* M3b is 0.95 of M3a. With the loads' own gds the differential load stays positive at every corner.
xm3ap xp xp vss vss sg13_lv_nmos w=8u l=3u ng=2 $ diode, long and narrow for flicker at gm/Id near 8
xm3bp xp xn vss vss sg13_lv_nmos w=7.6u l=3u ng=2 $ cancels most of the diode gm
xm3an xn xn vss vss sg13_lv_nmos w=8u l=3u ng=2 $ same as xm3ap
xm3bn xn xp vss vss sg13_lv_nmos w=7.6u l=3u ng=2 $ same as xm3bp

* offset trim
xtrim xp xn ib t0 t1 t2 t3 t4 vdd vss ota1_trim

* class AB output, side p
* xm5 and xm7 are shorter than the loads so that the first-stage outputs stay light. Their
* current therefore rises faster over the corners than the bias current.
xm5p sp xp vss vss sg13_lv_nmos w=5.7u l=1u ng=2 $ pull-down, 54 uA at tt
xm9p outp vbc sp vss sg13_lv_nmos w=32u l=0.5u ng=8 $ cascode for output resistance, gain
xm7p mp xp vss vss sg13_lv_nmos w=3.4u l=1u ng=2 $ 30 uA, drives the side n pull-up
xm10p gn vbc mp vss sg13_lv_nmos w=16u l=0.5u ng=4 $ xm9's current density, so xm7 sees the same vds as xm5
* xm8 runs at gm/Id near 6 for less noise gm. Its larger vsg pushes xm10 out of saturation at
* slow_cold, so xm7 loses its cascode there. The mirror is 0.85 um long because its pole at gp and gn
* sets the margin in p1; the shorter channel gave 2 to 4 degrees over 1 um.
xm8p gp gp vdd vdd sg13_lv_pmos w=5.1u l=0.85u ng=2 $ mirror diode
xm6p outp gp vdd vdd sg13_lv_pmos w=10.2u l=0.85u ng=4 $ 2x xm8 in equal fingers, a low ratio for the mirror's noise

* class AB output, side n
xm5n sn xn vss vss sg13_lv_nmos w=5.7u l=1u ng=2 $ same as xm5p
xm9n outn vbc sn vss sg13_lv_nmos w=32u l=0.5u ng=8 $ same as xm9p
xm7n mn xn vss vss sg13_lv_nmos w=3.4u l=1u ng=2 $ same as xm7p
xm10n gp vbc mn vss sg13_lv_nmos w=16u l=0.5u ng=4 $ same as xm10p
xm8n gn gn vdd vdd sg13_lv_pmos w=5.1u l=0.85u ng=2 $ same as xm8p
xm6n outn gn vdd vdd sg13_lv_pmos w=10.2u l=0.85u ng=4 $ same as xm6p

* output cascode gate
* The replica runs at xm9's current density, so the pull-down drains sit at the rppd drop, which
* follows vdsat because the bias cell's current scales with its own rppd.
xmrs vbc ib vdd vdd sg13_lv_pmos w=3.5u l=2u ng=1 $ 2.5 uA, one finger of xmbias
xmr9 vbc vbc rr vss sg13_lv_nmos w=1.6u l=0.5u ng=1 $ replica of xm9 at its current density
xrr rr vss vss rppd w=0.5u l=280u $ about 145 kOhm, puts the pull-down drains near 0.37 V

* Miller compensation
* Rz was set for the fastest 0.1% settling of a full-scale step and the p1 margin, not for the
* widest UGBW. A larger Rz puts the zero below the loop crossover and leaves a slow doublet tail,
* so Rz falls when Cc grows (with 3.95 pF, 10 um settled in 84 ns at slow_cold and 8.5 um in 75 ns).
xrzp xp czp vss rppd w=1u l=8.5u $ about 2.2 kOhm nulling resistor
xccp czp outp cap_cmim w=51.3u l=51.3u $ 3.95 pF against the pair's higher gm, sampled noise against slew
xrzn xn czn vss rppd w=1u l=8.5u $ same as xrzp
xccn czn outn cap_cmim w=51.3u l=51.3u $ same as xccp

* common-mode control
* xrcm splits the sense node from the gate line so that the stability bench can break the
* common-mode loop there. With the gate load its time constant is a few ps.
xmcp sp cmg vss vss sg13_lv_nmos w=4u l=1u ng=2 $ takes up the xm6 - xm5 excess
xmcn sn cmg vss vss sg13_lv_nmos w=4u l=1u ng=2 $ same as xmcp
xrcm cms cmg vss rppd w=1u l=1u $ loop-break point, about 300 Ohm

* CMFB reference gate voltage
* xmcp carries the small difference between the xm6 and xm5 currents, which grows about threefold
* from slow_cold to fast_hot, so a fixed reference left the output common mode 26 mV low and 31 mV
* high. Replicas of xm7 with its cascode and mirror, and of xm5, all on the first-stage outputs,
* leave a scaled copy of that difference in the diode, so vbcm follows what xmcp needs. They stay off
* gp and gn, where the mirror pole sets the margin, and run at four times the length of the devices
* they copy, which cuts their current from about 53 to 21 uA at tt.
xm7ra mr xp vss vss sg13_lv_nmos w=1.7u l=4u ng=1 $ one finger of xm7p at four times its length, about a sixth of its current
xm7rb mr xn vss vss sg13_lv_nmos w=1.7u l=4u ng=1 $ same as xm7ra, on xn
xm10r rm vbc mr vss sg13_lv_nmos w=16u l=0.5u ng=4 $ as xm10, so the replicas see xm7's vds
xm8r rm rm vdd vdd sg13_lv_pmos w=5.1u l=0.85u ng=2 $ as xm8
xm6r rcm rm vdd vdd sg13_lv_pmos w=5.1u l=0.85u ng=2 $ half of xm6
xrcmr rcm vbcm vss rppd w=0.5u l=21u $ about 11 kOhm, puts xm6r's drain near vcm as xm6 sees it
xm5ra vbcm xp vss vss sg13_lv_nmos w=1.525u l=4u ng=1 $ a quarter of xm5p's width, about a twelfth of its current
xm5rb vbcm xn vss vss sg13_lv_nmos w=1.525u l=4u ng=1 $ same as xm5ra, on xn
xmcb vbcm vbcm vss vss sg13_lv_nmos w=2.2u l=4u ng=1 $ vbcm, the gate level xmcp needs at vcm, at the replicas' length

* CMFB sense capacitors
xcsp cms outp cap_cmim w=11.5u l=11.5u $ 0.2 pF, twice the refresh caps
xcsn cms outn cap_cmim w=11.5u l=11.5u $ same as xcsp

* CMFB refresh capacitors
* They sit on vcm and vbcm in p2 and join the sense caps in p1, so the charge-transfer phase
* carries only the sense capacitors.
xcrp rtp rbp cap_cmim w=8.1u l=8.1u $ 0.1 pF, a third of the error each cycle
xcrn rtn rbn cap_cmim w=8.1u l=8.1u $ same as xcrp
xs1p rbp p1 outp vss sg13_lv_nmos w=1u l=0.13u $ transmission gate, outputs swing 0.35 to 0.85 V
xs1pb rbp p1b outp vdd sg13_lv_pmos w=2u l=0.13u
xs1n rbn p1 outn vss sg13_lv_nmos w=1u l=0.13u
xs1nb rbn p1b outn vdd sg13_lv_pmos w=2u l=0.13u
xs2p rtp p1 cms vss sg13_lv_nmos w=1u l=0.13u $ NMOS alone, cms sits near 0.35 V
xs2n rtn p1 cms vss sg13_lv_nmos w=1u l=0.13u
xs3p rbp p2 vcm vss sg13_lv_nmos w=1u l=0.13u $ transmission gate at 0.6 V
xs3pb rbp p2b vcm vdd sg13_lv_pmos w=2u l=0.13u
xs3n rbn p2 vcm vss sg13_lv_nmos w=1u l=0.13u
xs3nb rbn p2b vcm vdd sg13_lv_pmos w=2u l=0.13u
xs4p rtp p2 vbcm vss sg13_lv_nmos w=1u l=0.13u $ NMOS alone at 0.35 V
xs4n rtn p2 vbcm vss sg13_lv_nmos w=1u l=0.13u

.ends ota1

* Five-bit trim. A high bit steers its current into xn, the side that a positive input raises,
* so code 31 acts as a positive input and code 0 as a negative one.
.subckt ota1_trim xp xn vbp t0 t1 t2 t3 t4 vdd vss
xb0 xp xn vbp t0 vdd vss ota1_trim_bit n=1 wsw=0.5u
xb1 xp xn vbp t1 vdd vss ota1_trim_bit n=2 wsw=0.5u
xb2 xp xn vbp t2 vdd vss ota1_trim_bit n=4 wsw=0.5u
xb3 xp xn vbp t3 vdd vss ota1_trim_bit n=8 wsw=1u
xb4 xp xn vbp t4 vdd vss ota1_trim_bit n=16 wsw=2u
.ends ota1_trim

* One binary-weighted bit: n unit sources on the tail's gate, a PMOS steering pair and an inverter
.subckt ota1_trim_bit xp xn vbp t vdd vss n=1 wsw=0.5u
xsrc d vbp vdd vdd sg13_lv_pmos w={n*1.62u} l=4u ng={n} $ about 0.57 uA a unit, long for flicker, sized for the span at slow_cold
xon xn tb d vdd sg13_lv_pmos w={wsw} l=0.13u $ on when the bit is high
xoff xp t d vdd sg13_lv_pmos w={wsw} l=0.13u $ on when the bit is low
xinvp tb t vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ bit complement
xinvn tb t vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ota1_trim_bit
