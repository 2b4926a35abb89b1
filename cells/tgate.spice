* tgate: CMOS transmission gate, the one switch of every switched-capacitor network in Stiloop.
* en high (enb low) joins a and b. Both devices at minimum length: the switched capacitors are at
* most 0.6 pF, so even the worst on-resistance (mid-rail at ss_1p08V_m40C, where Vth_n + Vth_p is
* close to vdd) settles them in far less than a phase; small gates keep the injected charge small.
* wn, wp, nf: a wider switch is the same device in nf fingers of 1u / 3u (one device in the
* simulation, where nf parallel copies would be nf times the model evaluations).
.subckt tgate a b en enb vdd vss wn=1u wp=3u nf=1
* NMOS: 1 um wide, about 1.7 kOhm at 0.2 V and 3 kOhm at 0.3 V (ss_1p08V_m40C), the levels of
* vcmi and vrefn; gate charge of 1u x 0.13u is about 1 fC, half of it to each side
XMN a en b vss sg13_lv_nmos w={wn} l=0.13u ng={nf}
* PMOS: 3 um wide, three times the NMOS for its lower mobility, about 2 kOhm at 0.8 V (vrefp)
XMP a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng={nf}
* estimated wire load of the two diffusion nodes
Cwa a vss 1f
Cwb b vss 1f
.ends tgate
