* First integrator switches and capacitors
.subckt sc1 vinp vinn s1p s1m y1p y1n y2p y2n vcm vcmi dinp dinn da1p da1n short p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* input gating
* Cin1 doubles as the DAC capacitor, so its input plate takes the input or vcm
* in p1d only. In p2d the DAC's reference switches drive it, and vcm and a
* reference are never tied together.
* en_in = p1d and not short, en_cm = p1d and short
xnin_p1 en_in p1db vdd_in vdd sg13_lv_pmos w=2u l=0.13u $ series pull-up, 4x the pull-down for a balanced edge
xnin_p2 vdd_in short vdd vdd sg13_lv_pmos w=2u l=0.13u $ same as xnin_p1
xnin_n1 en_in p1db vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum logic
xnin_n2 en_in short vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum logic
xiin_p en_in_b en_in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ drives the TG PMOS gates, about 60 fF
xiin_n en_in_b en_in vss vss sg13_lv_nmos w=4u l=0.13u $ same load as xiin_p
xiin2_p en_in_buf en_in_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ drives the TG NMOS gates, about 30 fF, edge under 0.5 ns
xiin2_n en_in_buf en_in_b vss vss sg13_lv_nmos w=4u l=0.13u $ same load as xiin2_p

xncm_p1 en_cm_b p1d vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand, parallel pull-ups
xncm_p2 en_cm_b short vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as xncm_p1
xncm_n1 en_cm_b p1d ncm_mid vss sg13_lv_nmos w=1u l=0.13u $ series pull-down, twice the minimum
xncm_n2 ncm_mid short vss vss sg13_lv_nmos w=1u l=0.13u $ same as xncm_n1
xicm_p en_cm en_cm_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ drives the vcm TG NMOS gates
xicm_n en_cm en_cm_b vss vss sg13_lv_nmos w=4u l=0.13u $ same load as xicm_p
xicm2_p en_cm_bb en_cm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ drives the vcm TG PMOS gates
xicm2_n en_cm_bb en_cm vss vss sg13_lv_nmos w=4u l=0.13u $ same load as xicm2_p

* positive path: vinp charges Cin1 into s1m, which integrates onto y1p
xtin_pn vinp en_in_buf dinp vss sg13_lv_nmos w=10u l=0.13u ng=2 $ the plate comes from a reference, so 0.1 % in p1d at slow_cold needs Ron x Cin1 near 4 ns
xtin_pp vinp en_in_b dinp vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ twice the NMOS for the weaker PMOS
xtcm_pn vcm en_cm dinp vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as the input TG, the plate swings the same
xtcm_pp vcm en_cm_bb dinp vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ as the input TG
* capacitors from 0.6 pF units, 20 x 20 um, so the ratios hold in the common-centroid array
xcin_p_1 top_p dinp cap_cmim w=20u l=20u $ Cin1 2.4 pF for kT/C, the input and 0.2 of the DAC gain
xcin_p_2 top_p dinp cap_cmim w=20u l=20u $ unit 2
xcin_p_3 top_p dinp cap_cmim w=20u l=20u $ unit 3
xcin_p_4 top_p dinp cap_cmim w=20u l=20u $ unit 4
xcdac_p top_p da1p cap_cmim w=20u l=20u $ Cdac1 0.6 pF, the other 0.05 of the DAC gain
* resonator Cg samples y2n, so y1 gets -g y2
xtg1_pn y2n p1d ag_p vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, it charges 8 fF
xtg1_pp y2n p1db ag_p vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum, it charges 8 fF
xtg2_pn vcm p2d ag_p vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, it charges 8 fF
xtg2_pp vcm p2db ag_p vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum, it charges 8 fF
xcg_p top_p ag_p cap_cmim w=2.3u l=2.3u $ 8.3 fF, g = Cg / Ci1 = 6.9e-4
* bottom-plate switches, opened first
xsb1_p top_p p1 vcmi vss sg13_lv_nmos w=4u l=0.13u $ at 0.3 V the NMOS has 0.78 V of drive at 1.08 V, about 150 ohm
xsb2_p top_p p2 s1m vss sg13_lv_nmos w=4u l=0.13u $ as xsb1_p, small against the OTA
xci_p_1 s1m y1p cap_cmim w=20u l=20u $ Ci1 12 pF, a1 = 0.2 with Cin1
xci_p_2 s1m y1p cap_cmim w=20u l=20u $ unit 2
xci_p_3 s1m y1p cap_cmim w=20u l=20u $ unit 3
xci_p_4 s1m y1p cap_cmim w=20u l=20u $ unit 4
xci_p_5 s1m y1p cap_cmim w=20u l=20u $ unit 5
xci_p_6 s1m y1p cap_cmim w=20u l=20u $ unit 6
xci_p_7 s1m y1p cap_cmim w=20u l=20u $ unit 7
xci_p_8 s1m y1p cap_cmim w=20u l=20u $ unit 8
xci_p_9 s1m y1p cap_cmim w=20u l=20u $ unit 9
xci_p_10 s1m y1p cap_cmim w=20u l=20u $ unit 10
xci_p_11 s1m y1p cap_cmim w=20u l=20u $ unit 11
xci_p_12 s1m y1p cap_cmim w=20u l=20u $ unit 12
xci_p_13 s1m y1p cap_cmim w=20u l=20u $ unit 13
xci_p_14 s1m y1p cap_cmim w=20u l=20u $ unit 14
xci_p_15 s1m y1p cap_cmim w=20u l=20u $ unit 15
xci_p_16 s1m y1p cap_cmim w=20u l=20u $ unit 16
xci_p_17 s1m y1p cap_cmim w=20u l=20u $ unit 17
xci_p_18 s1m y1p cap_cmim w=20u l=20u $ unit 18
xci_p_19 s1m y1p cap_cmim w=20u l=20u $ unit 19
xci_p_20 s1m y1p cap_cmim w=20u l=20u $ unit 20

* negative path, the mirror image
xtin_nn vinn en_in_buf dinn vss sg13_lv_nmos w=10u l=0.13u ng=2 $ same as xtin_pn
xtin_np vinn en_in_b dinn vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ same as xtin_pp
xtcm_nn vcm en_cm dinn vss sg13_lv_nmos w=10u l=0.13u ng=2 $ same as xtcm_pn
xtcm_np vcm en_cm_bb dinn vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ same as xtcm_pp
xcin_n_1 top_n dinn cap_cmim w=20u l=20u $ same as xcin_p_1
xcin_n_2 top_n dinn cap_cmim w=20u l=20u $ unit 2
xcin_n_3 top_n dinn cap_cmim w=20u l=20u $ unit 3
xcin_n_4 top_n dinn cap_cmim w=20u l=20u $ unit 4
xcdac_n top_n da1n cap_cmim w=20u l=20u $ same as xcdac_p
xtg1_nn y2p p1d ag_n vss sg13_lv_nmos w=0.3u l=0.13u $ same as xtg1_pn
xtg1_np y2p p1db ag_n vdd sg13_lv_pmos w=0.6u l=0.13u $ same as xtg1_pp
xtg2_nn vcm p2d ag_n vss sg13_lv_nmos w=0.3u l=0.13u $ same as xtg2_pn
xtg2_np vcm p2db ag_n vdd sg13_lv_pmos w=0.6u l=0.13u $ same as xtg2_pp
xcg_n top_n ag_n cap_cmim w=2.3u l=2.3u $ same as xcg_p
xsb1_n top_n p1 vcmi vss sg13_lv_nmos w=4u l=0.13u $ same as xsb1_p
xsb2_n top_n p2 s1p vss sg13_lv_nmos w=4u l=0.13u $ same as xsb2_p
xci_n_1 s1p y1n cap_cmim w=20u l=20u $ same as xci_p_1
xci_n_2 s1p y1n cap_cmim w=20u l=20u $ unit 2
xci_n_3 s1p y1n cap_cmim w=20u l=20u $ unit 3
xci_n_4 s1p y1n cap_cmim w=20u l=20u $ unit 4
xci_n_5 s1p y1n cap_cmim w=20u l=20u $ unit 5
xci_n_6 s1p y1n cap_cmim w=20u l=20u $ unit 6
xci_n_7 s1p y1n cap_cmim w=20u l=20u $ unit 7
xci_n_8 s1p y1n cap_cmim w=20u l=20u $ unit 8
xci_n_9 s1p y1n cap_cmim w=20u l=20u $ unit 9
xci_n_10 s1p y1n cap_cmim w=20u l=20u $ unit 10
xci_n_11 s1p y1n cap_cmim w=20u l=20u $ unit 11
xci_n_12 s1p y1n cap_cmim w=20u l=20u $ unit 12
xci_n_13 s1p y1n cap_cmim w=20u l=20u $ unit 13
xci_n_14 s1p y1n cap_cmim w=20u l=20u $ unit 14
xci_n_15 s1p y1n cap_cmim w=20u l=20u $ unit 15
xci_n_16 s1p y1n cap_cmim w=20u l=20u $ unit 16
xci_n_17 s1p y1n cap_cmim w=20u l=20u $ unit 17
xci_n_18 s1p y1n cap_cmim w=20u l=20u $ unit 18
xci_n_19 s1p y1n cap_cmim w=20u l=20u $ unit 19
xci_n_20 s1p y1n cap_cmim w=20u l=20u $ unit 20

.ends sc1
