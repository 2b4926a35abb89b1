* nsw: NMOS pass switch, for nodes that stay at or below 0.36 V: the summing nodes and vcmi
* (0.30 V), vrefn (vdd/2 - 0.3 V, 0.24-0.36 V) and vtrimn (0.15 V). en high joins a and b.
* Why not a tgate there: at those levels the NMOS alone has 0.78 V or more of gate-source
* voltage at every corner, while the PMOS adds nothing but its n-well diode, whose leakage at 85 C
* (12 pA from one open tgate at ss_1p08V_85C, tgate_char) would flow into the summing node.
* w, nf: a wider switch is the same device in nf fingers (one device in the simulation).
.subckt nsw a b en vss w=1u nf=1
* 1 um at minimum length: about 1.7 kOhm at 0.2 V and 3 kOhm at 0.3 V at ss_1p08V_m40C (the
* tgate's NMOS); gate charge of 1u x 0.13u about 1 fC, half to each side on opening
XMN a en b vss sg13_lv_nmos w={w} l=0.13u ng={nf}
* estimated wire load of the two diffusion nodes
Cwa a vss 1f
Cwb b vss 1f
.ends nsw
