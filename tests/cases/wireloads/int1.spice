* int1, extracted flat (test input)
.subckt int1 inp x1p phi1 vdd vss
X0 inp phi1 mid vss sg13_lv_nmos w=1u l=0.13u
X1 x1p mid vdd vdd sg13_lv_pmos w=1u l=0.13u
X2 inp xa_inner1 cap_cmim w=2u l=2u
C0 inp mid 2.4e-15
C1 inp vss 1.5e-15
C2 inp xa_inner1 0.7e-15
C3 inp x1p 0.3e-15
C4 mid phi1 0.3e-15
C5 mid x1p 1.0e-15
C6 x1p vss 2.5e-15
C7 phi1 x1p 0.05e-15
C8 phi1 vss 1.0e-15
.ends int1
