* three fingers of one device (the middle one drawn the other way round), a neighbour on another gate,
* a resistor and a wiring capacitor, as Magic writes them
.subckt pair a b g h vdd
X0 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=5u l=0.7u pre_layout=0
X1 vdd g a vdd sg13_lv_pmos ad=2p pd=6u as=5p ps=10u w=5u l=0.7u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=3p pd=5u as=1p ps=3u w=5u l=0.7u pre_layout=0
X3 b h vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.7u pre_layout=0
X4 a b rppd l=10u w=0.5u b=0
C0 a b 1.5e-15
.ends
