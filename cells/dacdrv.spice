* dacdrv: reference-select drive of a double-swap DAC. Each DAC side has one capacitor whose
* bottom plate goes to reference A in phi1d when bs = 1 and in phi2d when bs = 0 (ea), and to
* reference B otherwise (eb):
*   ea = phi1d & bs  | phi2d & bsb        eb = phi1d & bsb | phi2d & bs
* ea and eb are never high together, since phi1d and phi2d never are and bs is settled before
* phi1d rises (the comparator decides in the non-overlap gap). eab and ebb are the complements.
.subckt dacdrv bs bsb phi1d phi2d ea eab eb ebb vdd vss
XNA1 phi1d bs  na1 vdd vss nand2
XNA2 phi2d bsb na2 vdd vss nand2
XNA  na1 na2 ea vdd vss nand2
XIA  ea eab vdd vss inv
XNB1 phi1d bsb nb1 vdd vss nand2
XNB2 phi2d bs  nb2 vdd vss nand2
XNB  nb1 nb2 eb vdd vss nand2
XIB  eb ebb vdd vss inv
* estimated wire loads: each enable runs to the two sides' switches, about 20 um of Metal2
Cwea ea vss 3f
Cweab eab vss 3f
Cweb eb vss 3f
Cwebb ebb vss 3f
.ends dacdrv
