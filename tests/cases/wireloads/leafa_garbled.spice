* leafa, extracted (test input)
.subckt leafa s o c g
X0 s c o g sg13_lv_nmos w=1u l=0.13u
X1 s inner1 cap_cmim w=2u l=2u
C0 s o 2f
C1 s g 1e-15
C2 s inner1 0.5f
C3 o c 3e-1x6
.ends leafa
