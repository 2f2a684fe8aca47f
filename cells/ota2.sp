* ota2: folded-cascode OTA of the second integrator, PMOS input, switched-capacitor CMFB

* Core amplifier and its bias. The CMFB drives ctrl and refreshes against vcmref.
.subckt ota2_core inp inn outp outn ctrl vcmref ib vdd vss

* bias from the 5 uA drawn out of ib
* The NMOS cascode gate sits I R above the sink gate, with rppd as in the bias cell, so
* the fold nodes stay between 0.18 and 0.20 V at every corner. A weak diode let them rise
* to 0.27 V at fast_hot, and the cascodes left saturation with an output at 0.35 V.
xpdiode ib ib vdd vdd sg13_lv_pmos w=20u l=1u ng=2 $ 2 units, 5 uA reference
xpbn vbnc ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ 1 unit, 2.5 uA
xrnc vbnc vbn vss rppd w=0.5u l=100u $ 52 kohm, cascode gate 0.13 V above the sinks
xndiode vbn vbn vss vss sg13_lv_nmos w=5u l=4u ng=2 $ NMOS unit, replica of the sinks
xnbpc vbpc vbn vss vss sg13_lv_nmos w=5u l=4u ng=2 $ NMOS unit, 2.5 uA
xpbpc vbpc vbpc vdd vdd sg13_lv_pmos w=10u l=3u ng=2 $ sets the top source Vsd near 0.13 V at the 0.85 V output
xpbcm vcmref ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ 1 unit, 2.5 uA
xncmref vcmref vcmref vss vss sg13_lv_nmos w=2.5u l=2u $ half of a CMFB sink, same density

* input pair and tail
xptail tail ib vdd vdd sg13_lv_pmos w=60u l=1u ng=6 $ 6 units, 15 uA
xpinp foldn inp tail tail sg13_lv_pmos w=32u l=0.8u ng=4 $ weak inversion for gm, long for ro
xpinn foldp inn tail tail sg13_lv_pmos w=32u l=0.8u ng=4 $ matches xpinp

* fold sinks, three units fixed and one under the CMFB
xnsinkp foldp vbn vss vss sg13_lv_nmos w=15u l=4u ng=6 $ 3 units, 7.5 uA, long for ro, wide for a low Vdsat
xnsinkn foldn vbn vss vss sg13_lv_nmos w=15u l=4u ng=6 $ matches xnsinkp
xncmp foldp ctrl vss vss sg13_lv_nmos w=2.5u l=2u $ 2.5 uA with ctrl at vcmref, so the output branch balances at vcm
xncmn foldn ctrl vss vss sg13_lv_nmos w=2.5u l=2u $ matches xncmp

* cascodes
xncasp outp vbnc foldp vss sg13_lv_nmos w=12u l=2u ng=3 $ 2.5 uA, wide to stay saturated at a 0.35 V output
xncasn outn vbnc foldn vss sg13_lv_nmos w=12u l=2u ng=3 $ matches xncasp
xpcasp outp vbpc srcp vdd sg13_lv_pmos w=24u l=0.4u ng=6 $ 4 um fingers, wide for a low Vsat at the 0.85 V output
xpcasn outn vbpc srcn vdd sg13_lv_pmos w=24u l=0.4u ng=6 $ matches xpcasp

* top sources
xptopp srcp ib vdd vdd sg13_lv_pmos w=10u l=1u $ 1 unit, 2.5 uA, low in current for Vsat and ro at the top of the swing
xptopn srcn ib vdd vdd sg13_lv_pmos w=10u l=1u $ matches xptopp
.ends ota2_core

* Switched-capacitor CMFB. The C2 pair is refreshed in p2 and shares with C1 in p1, so the
* charge-transfer phase sees only C1 on the outputs.
.subckt ota2_cmfb outp outn ctrl vcm vcmref p1 p1b p2 p2b vdd vss

* sense capacitors
xc1p outp ctrl cap_cmim w=5.1u l=5.1u $ 40 fF, a tenth of the output load
xc1n outn ctrl cap_cmim w=5.1u l=5.1u $ matches xc1p
cbc1p ctrl vss 4f $ bottom plate, 10 % estimate
cbc1n ctrl vss 4f $ bottom plate, 10 % estimate

* refresh capacitors
xc2p topp botp cap_cmim w=3.6u l=3.6u $ 20 fF, half of C1
xc2n topn botn cap_cmim w=3.6u l=3.6u $ matches xc2p
cbc2p botp vss 2f $ bottom plate, 10 % estimate
cbc2n botn vss 2f $ bottom plate, 10 % estimate

* p2, refresh to vcm and vcmref
xnrp1 vcm p2 topp vss sg13_lv_nmos w=0.3u l=0.13u $ small, 20 fF settles in a few ns
xprp1 vcm p2b topp vdd sg13_lv_pmos w=0.6u l=0.13u $ PMOS half of the gate at 0.6 V
xnrn1 vcm p2 topn vss sg13_lv_nmos w=0.3u l=0.13u $ matches xnrp1
xprn1 vcm p2b topn vdd sg13_lv_pmos w=0.6u l=0.13u $ matches xprp1
xnrp2 vcmref p2 botp vss sg13_lv_nmos w=0.3u l=0.13u $ NMOS alone at about 0.4 V
xnrn2 vcmref p2 botn vss sg13_lv_nmos w=0.3u l=0.13u $ matches xnrp2

* p1, share with the sense capacitors
xnsp1 outp p1 topp vss sg13_lv_nmos w=0.3u l=0.13u $ small, light on the outputs
xpsp1 outp p1b topp vdd sg13_lv_pmos w=0.6u l=0.13u $ PMOS half for the 0.8 V output
xnsn1 outn p1 topn vss sg13_lv_nmos w=0.3u l=0.13u $ matches xnsp1
xpsn1 outn p1b topn vdd sg13_lv_pmos w=0.6u l=0.13u $ matches xpsp1
xnsp2 ctrl p1 botp vss sg13_lv_nmos w=0.3u l=0.13u $ NMOS alone at about 0.4 V
xnsn2 ctrl p1 botn vss sg13_lv_nmos w=0.3u l=0.13u $ matches xnsp2
.ends ota2_cmfb

.subckt ota2 inp inn outp outn vcm ib p1 p1b p2 p2b vdd vss
xcore inp inn outp outn ctrl vcmref ib vdd vss ota2_core
xcmfb outp outn ctrl vcm vcmref p1 p1b p2 p2b vdd vss ota2_cmfb
.ends ota2
