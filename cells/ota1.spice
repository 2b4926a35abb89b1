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
* Figures (schematic; benches/pm1.sp, noise.sp, int1_packet.sp; docs/design-notes/int1.md):
*   PM 85-88 deg, UGB 2.1-3.3 MHz in INT1 with the 10 pF detector; common-mode loop PM
*   55.7-74.4 deg (worse phase, phi2; 55.7 at ff_1p32V_m40C), crossing 8.1-13.7 MHz; A0 59.7 dB (tt), 61.2 dB
*   (ss_1p08V_m40C, 60.6 dB at +/-0.25 V a side), 57.3 dB (ss_1p08V_85C); input noise
*   0.15-0.20 uV/rtHz at 1 kHz.
* Unit devices so that every mirror ratio is a count of equal fingers:
*   NMOS unit w=20u l=2u ng=2 at 5 uA (moderate inversion, Vdsat about 0.1 V; 2 um long
*   because the sg13_lv NMOS's output resistance is low);
*   PMOS unit w=10u l=1u ng=2 at 2.5 uA (the PMOS carries about a third of the NMOS current
*   density at equal overdrive, so half the current keeps its Vdsat near 0.1 V too).
.subckt ota1 inp inn outp outn vcmo ib phi1 phi1b phi2 phi2b rst vdd vss cmc cmcg

* ---- bias ----
* Every NMOS mirror device works at the folding sinks' Vds (wide-swing cascoded mirrors), and
* the PMOS reference diode at the top sources' Vds, so the ratios hold without the CMFB.
* vcn (NMOS cascode gates): a resistor-fed stack that needs nothing else to start. About 5 uA
* from vdd through RX (rhigh, 136 kOhm) into a diode at the cascodes' density over RN (rhigh,
* 38 kOhm): the folding nodes sit at (vdd - Vgs) RN / (RX + RN), 0.15 V at 1.08 V and 0.2 V
* at 1.2 V, a ratio of like resistors, so the resistor corner drops out
XRX vdd vcn vss rhigh w=0.5u l=46u
XMB6 vcn vcn nrn vss sg13_lv_nmos w=80u l=4u ng=4
XRN nrn vss vss rhigh w=0.5u l=13u
* ib: cascoded diode, one NMOS unit under a cascode at XM4's density, so that its Vds equals
* the folding sinks' (about 0.2 V); the pin is vbn, the gate of every sink and the CMFB level
XMBC0 ib vcn nd0 vss sg13_lv_nmos w=80u l=4u ng=4
XMB0 nd0 ib vss vss sg13_lv_nmos w=20u l=2u ng=2
* 5 uA into the PMOS reference: one NMOS unit, cascoded like XMB0
XMB1 nd1 ib vss vss sg13_lv_nmos w=20u l=2u ng=2
XMB1C vbp vcn nd1 vss sg13_lv_nmos w=80u l=4u ng=4
* PMOS reference: two PMOS units (5 uA) under a cascode at XM5's density, so that its Vds equals
* the top sources' (0.15 V); vbp is the gate of the tail and the top sources
XMB2 nd2 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XMB2C vbp vcp nd2 vdd sg13_lv_pmos w=20u l=0.5u ng=4
* vcp (PMOS cascode gates): 5 uA from one NMOS unit through RP (rppd, 30 kOhm) and a PMOS
* diode at the cascodes' density: top sources at Vds = 5 uA x 30 kOhm = 0.15 V
XRP vdd nrp vss rppd w=0.5u l=58u
XMB5 vcp vcp nrp vdd sg13_lv_pmos w=20u l=0.5u ng=4
XMB3 vcp ib vss vss sg13_lv_nmos w=20u l=2u ng=2

* ---- input stage ----
* tail: 15 PMOS units, 40 uA (not 16: at its larger Vds, about 0.5 V against the reference
* diode's 0.15 V, a unit carries about 7% more; 15 keeps the sinks' balance for the CMFB);
* wide so that it keeps saturation with 0.16 V across it
* (vdd 1.08 V, pair at |Vgs| about 0.6 V at ss -40 C)
XM0 ncs vbp vdd vdd sg13_lv_pmos w=150u l=1u ng=30
* input pair: 100u/0.5u at 20 uA, weak inversion (gm about 0.45 mS); 50 um^2 a device keeps the
* 1 kHz flicker noise near 0.1 uV/rtHz a device and the offset sigma near 0.6 mV; bulk tied to
* the common source (own n-well) to keep |Vgs| and the tail's headroom small
XM1p fa inp ncs ncs sg13_lv_pmos w=100u l=0.5u ng=10
XM1n fb inn ncs ncs sg13_lv_pmos w=100u l=0.5u ng=10

* ---- folding sinks, 25 uA a side: 3 fixed units (15 uA) and 2 units on the CMFB control node
* (10 uA: CMFB gain, so that the common-mode error, the control step over its gm, stays small).
* L = 2u: the sg13_lv NMOS has gm/gds of only 20-30 at Vds 0.2 V, and the sinks set the gain ----
XM3p fa ib vss vss sg13_lv_nmos w=60u l=2u ng=6
XM3n fb ib vss vss sg13_lv_nmos w=60u l=2u ng=6
XM3cp fa cmcg vss vss sg13_lv_nmos w=40u l=2u ng=4
XM3cn fb cmcg vss vss sg13_lv_nmos w=40u l=2u ng=4

* ---- cascodes: 5 uA a side ----
* NMOS cascode 80u/4u: weak inversion (low Vdsat for the output's low swing) and 4 um long for
* gm/gds near 40; its fold-node pole (gm about 0.12 mS on about 1 pF) stays near 20 MHz, far
* above the loop's 2-3 MHz crossing
XM4p outn vcn fa vss sg13_lv_nmos w=80u l=4u ng=4
XM4n outp vcn fb vss sg13_lv_nmos w=80u l=4u ng=4
* PMOS cascode 20u/0.5u at 5 uA: Vdsat about 0.1 V; the PMOS side's resistance is about 50
* times the NMOS side's, so short devices suffice
XM5p outn vcp pa vdd sg13_lv_pmos w=20u l=0.5u ng=4
XM5n outp vcp pb vdd sg13_lv_pmos w=20u l=0.5u ng=4
* top sources: 2 PMOS units, 5 uA
XM6p pa vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XM6n pb vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* ---- switched-capacitor CMFB ----
* sense caps Cs 400 fF from each output to cmc (top plate, Metal3, on the high-impedance cmc;
* bottom plate on the low-impedance output): 0.8 pF against 0.78-0.85 pF of the XM3c gates
* (pm1 cmc_gate_ff at the four corners), so the output common mode reaches the sink gates
* about halved in phi1 (0.8 / 1.6) and at 1.2 / 2.0 in phi2 with Cr joined; the common-mode
* loop crosses at 8-14 MHz with 55.7-74.4 deg in the worse phase, phi2 (pm1 pm_cm_deg)
XCSp cmc outp cap_cmim w=16.28u l=16.28u
XCSn cmc outn cap_cmim w=16.28u l=16.28u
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
