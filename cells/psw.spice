* psw: PMOS pass switch, for a node that stays at or above vrefp (vdd/2 + 0.3 V, 0.84-0.96 V).
* enb low joins a and b. At vrefp the PMOS alone has 0.8 V or more of gate drive at every corner
* and the NMOS of a tgate would be close to off; one device instead of two.
* w, nf: a wider switch is the same device in nf fingers (one device in the simulation).
.subckt psw a b enb vdd vss w=3u nf=1
* 3 um at minimum length: about 2 kOhm at 0.8 V (the tgate's PMOS)
XMP a enb b vdd sg13_lv_pmos w={w} l=0.13u ng={nf}
* estimated wire load of the two diffusion nodes
Cwa a vss 1f
Cwb b vss 1f
.ends psw
