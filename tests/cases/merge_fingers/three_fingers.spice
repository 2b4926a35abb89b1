* test input written for tests/test_merge_fingers.py: a cell as Magic extracts it, with a
* three-finger PMOS (the middle finger drawn the other way round), a one-finger NMOS on another
* gate, a finger of the same size on another bulk, a MIM capacitor and a wire capacitance
.subckt cell a b g h vdd vss
X0 a g b vdd sg13_lv_pmos ad=2p pd=10u as=1p ps=5u w=4u l=0.5u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=1p pd=5u as=3p ps=12u w=4u l=0.5u pre_layout=0
X2 a h b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X3 a g b vdd sg13_lv_pmos ad=0.5p pd=2u as=0.25p ps=1u w=4u l=0.5u pre_layout=0
X4 a g b vss sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X5 a vss cap_cmim l=10u w=10u
Cw0 a b 1.5e-15
.ends cell
