* ota1: fully differential folded-cascode OTA of INT1, PMOS input pair, switched-capacitor CMFB.
* Ports: inp inn outp outn vcmo ib phi1 phi1b phi2 phi2b rst vdd vss cmc cmcg
*   inp/inn   summing nodes of INT1 (input common mode vcmi = 0.30 V; PMOS pair)
*   outp/outn x1p/x1n; outp - outn = A (inp - inn); output common mode held at vcmo by the CMFB
*   vcmo      output common-mode reference (vdd/2), also the CMFB refresh level
*   ib        5 uA into the pin, sunk in the NMOS diode XMB0 (vbn); every current mirrors from it
*   phi1/phi2 CMFB refresh clocks (+ complements); rst presets the CMFB control node to vbn
*   cmc/cmcg  the CMFB control node in two halves: cmc the sense and refresh caps and the preset
*             switch, cmcg the gates of the CMFB sinks XM3cp/XM3cn. The instance joins them
*             (int1.spice, noise.sp); benches/pm1.sp breaks the common-mode loop between them
* Currents (design): tail 40 uA (20 uA a side), folding sinks 25 uA a side, cascode branches
* 5 uA a side, three bias branches of about 5 uA: about 66 uA from vdd (69 uA measured at
* tt_1p20V_27C) plus the 5 uA of ib.
* Figures (schematic, with the fingers as drawn; benches/pm1.sp, int1_packet.sp; the design
* notes on INT1 and on its layout): PM 85-88 deg, UGB 2.1-3.3 MHz in INT1 with the 10 pF
* detector; common-mode loop PM 63.7-86.7 deg (worse phase, phi2; 67.6-85.9 on the extraction,
* where the row is judged; 54.6-75.5 before the load caps Cp), crossing 4.8-8.2 MHz; the
* specification's crossings 67.3-82.7 deg; A0 60.3 dB (tt), 61.8 dB
* (ss_1p08V_m40C, 61.1 dB at +/-0.25 V a side), 58.0 dB (ss_1p08V_85C); input noise
* 0.15-0.20 uV/rtHz at 1 kHz (noise.sp, before the fingers were widened).
* Unit sizes, so that every mirror ratio is a ratio of widths at one length:
*   NMOS unit 20u/2u at 5 uA (moderate inversion, Vdsat about 0.1 V; 2 um long because the
*   sg13_lv NMOS's output resistance is low);
*   PMOS unit 10u/1u at 2.5 uA (the PMOS carries about a third of the NMOS current density at
*   equal overdrive, so half the current keeps its Vdsat near 0.1 V too).
* Fingers (ng) as drawn (layout/int1.py), few and wide: Magic extracts each finger as a device
* of its own, and each is one more model evaluation in every simulation of the extracted cell
* (30 fingers of 5u in the tail, one finger a unit elsewhere, almost doubled the device load
* of every whole-circuit simulation on the extracted cells; docs/design-notes/layout.md).
* Each mirror's devices in fingers of one width, so that every ratio is a count of equal
* fingers (the kit's model gives the NMOS 14% more current a um at 10u fingers than at 5u, 16%
* more again at 20u): PMOS 10u, NMOS 20u at L = 2u, 40u at L = 4u. PMOS fingers no wider than
* 12.5u: above 15u the kit's PMOS model loses current density fast (20u: 17-26% less a um).
.subckt ota1 inp inn outp outn vcmo ib phi1 phi1b phi2 phi2b rst vdd vss cmc cmcg

* ---- bias ----
* Every NMOS mirror device works at the folding sinks' Vds (wide-swing cascoded mirrors), and
* the PMOS reference diode at the top sources' Vds, so the ratios hold without the CMFB.
* vcn (NMOS cascode gates): a resistor-fed stack that needs nothing else to start. About 5 uA
* from vdd through RX (rhigh, 136 kOhm) into a diode at the cascodes' density over RN (rhigh,
* 38 kOhm): the folding nodes sit at (vdd - Vgs) RN / (RX + RN), 0.15 V at 1.08 V and 0.2 V
* at 1.2 V, a ratio of like resistors, so the resistor corner drops out
XRX vdd vcn vss rhigh w=0.5u l=46u
XMB6 vcn vcn nrn vss sg13_lv_nmos w=80u l=4u ng=2
XRN nrn vss vss rhigh w=0.5u l=13u
* ib: cascoded diode, one NMOS unit under a cascode at XM4's density, so that its Vds equals
* the folding sinks' (about 0.2 V); the pin is vbn, the gate of every sink and the CMFB level
XMBC0 ib vcn nd0 vss sg13_lv_nmos w=80u l=4u ng=2
XMB0 nd0 ib vss vss sg13_lv_nmos w=20u l=2u ng=1
* 5 uA into the PMOS reference: one NMOS unit, cascoded like XMB0
XMB1 nd1 ib vss vss sg13_lv_nmos w=20u l=2u ng=1
XMB1C vbp vcn nd1 vss sg13_lv_nmos w=80u l=4u ng=2
* PMOS reference: two PMOS units (5 uA) under a cascode at XM5's density, so that its Vds equals
* the top sources' (0.15 V); vbp is the gate of the tail and the top sources
XMB2 nd2 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMB2C vbp vcp nd2 vdd sg13_lv_pmos w=20u l=0.5u ng=2
* vcp (PMOS cascode gates): 5 uA from one NMOS unit through RP (rppd, 30 kOhm) and a PMOS
* diode at the cascodes' density: top sources at Vds = 5 uA x 30 kOhm = 0.15 V
XRP vdd nrp vss rppd w=0.5u l=58u
XMB5 vcp vcp nrp vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMB3 vcp ib vss vss sg13_lv_nmos w=20u l=2u ng=1

* ---- input stage ----
* tail: 15 PMOS units, 40 uA (not 16: at its larger Vds, about 0.5 V against the reference
* diode's 0.15 V, a unit carries about 7% more; 15 keeps the sinks' balance for the CMFB);
* wide so that it keeps saturation with 0.16 V across it
* (vdd 1.08 V, pair at |Vgs| about 0.6 V at ss -40 C); 15 fingers of 10u
XM0 ncs vbp vdd vdd sg13_lv_pmos w=150u l=1u ng=15
* input pair: 100u/0.5u at 20 uA, weak inversion (gm about 0.45 mS); 50 um^2 a device keeps the
* 1 kHz flicker noise near 0.1 uV/rtHz a device and the offset sigma near 0.6 mV; bulk tied to
* the common source (own n-well) to keep |Vgs| and the tail's headroom small; 8 fingers of
* 12.5u a side, ABBAABBA ABBAABBA about a centre tap (both centroids on it), a dummy at each end
XM1p fa inp ncs ncs sg13_lv_pmos w=100u l=0.5u ng=8
XM1n fb inn ncs ncs sg13_lv_pmos w=100u l=0.5u ng=8

* ---- folding sinks, 25 uA a side: 3 fixed units (15 uA) and 2 units on the CMFB control node
* (10 uA: CMFB gain, so that the common-mode error, the control step over its gm, stays small).
* L = 2u: the sg13_lv NMOS has gm/gds of only 20-30 at Vds 0.2 V, and the sinks set the gain;
* fingers of 20u (3 for XM3p/n, 2 for XM3cp/cn), common-centroid about a centre tap ----
XM3p fa ib vss vss sg13_lv_nmos w=60u l=2u ng=3
XM3n fb ib vss vss sg13_lv_nmos w=60u l=2u ng=3
XM3cp fa cmcg vss vss sg13_lv_nmos w=40u l=2u ng=2
XM3cn fb cmcg vss vss sg13_lv_nmos w=40u l=2u ng=2

* ---- cascodes: 5 uA a side ----
* NMOS cascode 80u/4u: weak inversion (low Vdsat for the output's low swing) and 4 um long for
* gm/gds near 40; its fold-node pole (gm about 0.12 mS on about 1 pF) stays near 20 MHz, far
* above the loop's 2-3 MHz crossing; 2 fingers of 40u, the output on the middle stripe
XM4p outn vcn fa vss sg13_lv_nmos w=80u l=4u ng=2
XM4n outp vcn fb vss sg13_lv_nmos w=80u l=4u ng=2
* PMOS cascode 20u/0.5u at 5 uA: Vdsat about 0.1 V; the PMOS side's resistance is about 50
* times the NMOS side's, so short devices suffice; 2 fingers of 10u, the output on the middle
* stripe
XM5p outn vcp pa vdd sg13_lv_pmos w=20u l=0.5u ng=2
XM5n outp vcp pb vdd sg13_lv_pmos w=20u l=0.5u ng=2
* top sources: 2 PMOS units, 5 uA, 2 fingers of 10u
XM6p pa vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XM6n pb vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* ---- switched-capacitor CMFB ----
* sense caps Cs 400 fF from each output to cmc (top plate, Metal3, on the high-impedance cmc;
* bottom plate on the low-impedance output): 0.8 pF against 0.79-0.86 pF of the XM3c gates
* (pm1 cmc_gate_ff at the four corners) and the 1.55 pF of Cp below: the output common mode
* reaches the sink gates at 0.8 / 3.2 in phi1 and 1.2 / 3.6 in phi2 with Cr joined
XCSp cmc outp cap_cmim w=16.28u l=16.28u
XCSn cmc outn cap_cmim w=16.28u l=16.28u
* load caps Cp 4 x 387 fF (1.55 pF) from cmc to vss (design review M4): the divider from the
* outputs' common mode to the sink gates, (Cs + Cr) / (Cs + Cr + Cg + Cp), falls from 0.58 to
* 0.33 in phi2 (0.48 to 0.25 in phi1), so the loop crosses at 8 MHz instead of 12 at
* ff_1p32V_m40C, below the fold nodes' lag (the sinks-to-fold-node phase falls by 20 deg from 4 to
* 10 MHz there): margin by design, not by cmc's wiring. The loop holds cmc at the sinks' gate
* voltage, so the refreshed output common mode and the charge that a switch leaves on cmc (it
* ends on Cs) are as without Cp; only the error just after rst releases cmc, before the refresh,
* grows (the sinks' imbalance over their gm, over the divider: int1_packet cm_err 13.0 mV
* against 8.6 at ss_1p08V_85C; the cm row, cycles 16-32, as before). A MIM as Cs and Cr, so the
* divider holds its ratio over the cap corners but for Cg; 16u squares: the four fit beside Cs
* and Cr in the caps' row
XCP1 cmc vss cap_cmim w=16u l=16u
XCP2 cmc vss cap_cmim w=16u l=16u
XCP3 cmc vss cap_cmim w=16u l=16u
XCP4 cmc vss cap_cmim w=16u l=16u
* refresh caps Cr 200 fF: charged to vcmo - vbn in phi1, shared with Cs in phi2; the error
* falls by about a fifth each cycle, and rst presets Cs so that little is left to refresh. 200 fF
* (not 100) halves the common-mode offset that the refresh switches' charge (about 0.5 fC)
* leaves on Cr
XCRp crtp crbp cap_cmim w=11.49u l=11.49u
XCRn crtn crbn cap_cmim w=11.49u l=11.49u
* each switch a transmission gate of the unit tgate's devices (cells/tgate.spice: NMOS 1u,
* PMOS 3u, both at minimum length), written out as devices because this cell is drawn
XT1pn crbp phi1 vcmo vss sg13_lv_nmos w=1u l=0.13u ng=1
XT1pp crbp phi1b vcmo vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT2pn crtp phi1 ib vss sg13_lv_nmos w=1u l=0.13u ng=1
XT2pp crtp phi1b ib vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT3pn crbp phi2 outp vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3pp crbp phi2b outp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT4pn crtp phi2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1
XT4pp crtp phi2b cmc vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT1nn crbn phi1 vcmo vss sg13_lv_nmos w=1u l=0.13u ng=1
XT1np crbn phi1b vcmo vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT2nn crtn phi1 ib vss sg13_lv_nmos w=1u l=0.13u ng=1
XT2np crtn phi1b ib vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT3nn crbn phi2 outn vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3np crbn phi2b outn vdd sg13_lv_pmos w=3u l=0.13u ng=1
XT4nn crtn phi2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1
XT4np crtn phi2b cmc vdd sg13_lv_pmos w=3u l=0.13u ng=1
* preset: rst ties cmc to vbn, with the outputs held at vcmo by INT1's reset switches, so Cs
* starts at vcmo - vbn (its steady-state charge); rstb from an inverter of the unit inv's devices
* (cells/inv.spice)
XIRp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIRn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT5n cmc rst ib vss sg13_lv_nmos w=1u l=0.13u ng=1
XT5p cmc rstb ib vdd sg13_lv_pmos w=3u l=0.13u ng=1
* No estimated wire loads: the cell is drawn (layout/int1.py), and the benches simulate its
* extracted netlist.
.ends ota1
