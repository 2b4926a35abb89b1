* inv: static CMOS inverter for clock and switch drive; drives a few tgate gates (about 10 fF)
* in well under 1 ns at ss_1p08V_m40C.
.subckt inv a y vdd vss
* PMOS twice the NMOS for a balanced switching point near vdd/2
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Cwy y vss 1f
.ends inv
