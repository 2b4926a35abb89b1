* tgate: CMOS transmission gate, the one switch of every switched-capacitor network in Stiloop.
* en high (enb low) joins a and b. Both devices at minimum length: the switched capacitors are at
* most 0.6 pF, so even the worst on-resistance (mid-rail at ss_1p08V_m40C, where Vth_n + Vth_p is
* close to vdd) settles them in far less than a phase; small gates keep the injected charge small.
.subckt tgate a b en enb vdd vss
* NMOS: 1 um wide, about 1.7 kOhm at 0.2 V and 3 kOhm at 0.3 V (ss_1p08V_m40C), the levels of
* vcmi and vrefn; gate charge of 1u x 0.13u is about 1 fC, half of it to each side
XMN a en b vss sg13_lv_nmos w=1u l=0.13u ng=1
* PMOS: 3 um wide, three times the NMOS for its lower mobility, about 2 kOhm at 0.8 V (vrefp)
XMP a enb b vdd sg13_lv_pmos w=3u l=0.13u ng=1
* estimated wire load of the two diffusion nodes
Cwa a vss 1f
Cwb b vss 1f
.ends tgate
