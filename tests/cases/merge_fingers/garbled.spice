* test input written for tests/test_merge_fingers.py: a transistor with no length
.subckt cell a b g vdd
X0 a g b vdd sg13_lv_pmos ad=2p pd=10u as=1p ps=5u w=4u pre_layout=0
.ends cell
