* leafb, extracted (test input)
.subckt leafb i o p g
X0 o i p g sg13_lv_pmos w=1u l=0.13u
C0 i o 1e-15
C1 o g 2e-15
.ends leafb
