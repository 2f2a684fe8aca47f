* Second-order one-bit modulator, top level
.subckt modulator vinp vinn clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 short q qb p2 vdd vss

* logic inputs, two inverters each so the pins keep the logic's polarity
xb1p_s sb short vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n_s sb short vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p_s sh sb vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2n_s sh sb vss vss sg13_lv_nmos w=1u l=0.13u
xb1p_0 tb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n_0 tb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p_0 t0 tb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n_0 t0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p_1 tb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n_1 tb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p_1 t1 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n_1 t1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p_2 tb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n_2 tb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p_2 t2 tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n_2 t2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p_3 tb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n_3 tb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p_3 t3 tb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n_3 t3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p_4 tb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n_4 tb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p_4 t4 tb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n_4 t4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* the OTAs' input common mode is the negative reference
xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clockgen
xbias vrefp vrefn vcm ib1 ib2 vdd vss bias
xint1 vinp vinn y1p y1n y2p y2n vcm vrefn ib1 din1p din1n da1p da1n sh t0 t1 t2 t3 t4
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1
xint2 y1p y1n y2p y2n vcm vrefn ib2 da2p da2n p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2
xcmp y2p y2n p2 q qb vdd vss comparator
xdac q qb p1d p1db p2d p2db vrefp vrefn vcm din1p din1n da1p da1n da2p da2n vdd vss dac

* wire load estimates of the long runs
cw_vcm vcm vss 100f
cw_vcmi vrefn vss 100f
cw_q q vss 20f
cw_qb qb vss 20f
* wire load estimates of the pins: the input and reference runs from the chip's analog
* front end, the clock and logic lines from the digital block
cw_inp vinp vss 200f
cw_inn vinn vss 200f
cw_vrefp vrefp vss 100f
cw_clk clk vss 50f
cw_short short vss 10f
cw_t0 trim0 vss 10f
cw_t1 trim1 vss 10f
cw_t2 trim2 vss 10f
cw_t3 trim3 vss 10f
cw_t4 trim4 vss 10f
.ends modulator
