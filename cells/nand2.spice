* nand2: static CMOS two-input NAND for clock and switch drive.
.subckt nand2 a b y vdd vss
* parallel PMOS at 1 um each, as the inverter's pull-up
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* series NMOS at twice the inverter's width, so that the stack pulls down as fast as it
XMNA y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNB n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Cwy y vss 1f
.ends nand2
