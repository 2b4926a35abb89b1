* trim: signed 5-bit charge-packet trim of INT1 (two's complement t4..t0: 1, 2, 4, 8, -16 units).
* Ports: sump sumn vtrimp vtrimn vcmi t4 t3 t2 t1 t0 phi1 phi1d phi1db phi2 phi2d phi2db vdd vss
* 31 unit caps a side, C_u = 13.02 fF (cap_cmim 2.893u x 2.893u, 1.5 fF/um^2 + 0.04 fF/um), as
* repeated instances in groups of 1, 2, 4, 8, 16. Code t adds t x 1 nA of positive input current
* at typical (1 nA = C_u x dV_trim x f_s = 13.02 fF x 0.3 V x 256 kHz); the step tracks the cap
* corner together with I_FS.
* Switching (every unit switches every cycle whatever its bit, so the clocked injection does not
* depend on the code):
*   top plates (PLUS, Metal3), one node a side: vcmi in phi1, the summing node in phi2;
*   one static selection node a bit, sel_k = (bit ? vtrimp : vtrimn);
*   bottom plates, p side: t0..t3 groups on vtrimn in phi1d and on sel_k in phi2d; n side on
*   sel_k in phi1d and on vtrimn in phi2d. The t4 group crossed: p side sel_4 then vtrimn, n side
*   vtrimn then sel_4.
*   A set bit moves its p side bottom plates by +0.3 V in phi2 (+C dV into sump) and its n side
*   by -0.3 V (t4 the other way round); a clear bit keeps both sides on vtrimn (no charge).
* The selection sel_k is static: two switches driven by the bit and its own inverter; it settles
* at power-up and never switches with the clocks. One node a bit serves both sides (the p side
* takes it in phi2d, the n side in phi1d), so each bit needs two static switches, not four.
* Switches: an NMOS switch (cells/nsw.spice, 1 um) wherever both sides stay at or below vcmi
* (the top plates at vcmi and the summing node, every bottom-plate switch to vtrimn = 0.15 V, and
* the selection's vtrimn side); the unit tgate (cells/tgate.spice) where a node may sit at
* vtrimp = 0.45 V (the selection's vtrimp side and each group's switch to its selection node),
* where an NMOS alone is close to off at ss_1p08V_m40C. The largest group (16 units, 208 fF)
* settles through them in a few ns, far inside a phase.
.subckt trim sump sumn vtrimp vtrimn vcmi t4 t3 t2 t1 t0 phi1 phi1d phi1db phi2 phi2d phi2db vdd vss
* top plates: one node a side, one switch pair a side; NMOS switches (cells/nsw.spice), both
* sides at vcmi (0.3 V), where a tgate's PMOS would only add its n-well leakage to the summing node;
* 0.7 um wide for the 1 fC injection budget, as DAC1's (cells/int1.spice)
XTT1p tp vcmi phi1 vss nsw w=0.7u
XTT2p tp sump phi2 vss nsw w=0.7u
XTT1n tn vcmi phi1 vss nsw w=0.7u
XTT2n tn sumn phi2 vss nsw w=0.7u
* ---- bit t0: 1 unit a side ----
* bit complement for the static selection
XIB0 t0 tb0 vdd vss inv
* sel0 = t0 ? vtrimp : vtrimn (static)
XSA0a sa0 vtrimp t0 tb0 vdd vss tgate
XSA0b sa0 vtrimn tb0 vss nsw
* bottom plates: p side vtrimn in phi1d, sa0 in phi2d; n side sa0 in phi1d, vtrimn in phi2d
XBP0a bp0 vtrimn phi1d vss nsw
XBP0b bp0 sa0 phi2d phi2db vdd vss tgate
XBN0a bn0 sa0 phi1d phi1db vdd vss tgate
XBN0b bn0 vtrimn phi2d vss nsw
* unit caps, 13.02 fF each, top plate on the summing side
XCP0_0 tp bp0 cap_cmim w=2.893u l=2.893u
XCN0_0 tn bn0 cap_cmim w=2.893u l=2.893u
* ---- bit t1: 2 units a side ----
* bit complement for the static selection
XIB1 t1 tb1 vdd vss inv
* sel1 = t1 ? vtrimp : vtrimn (static)
XSA1a sa1 vtrimp t1 tb1 vdd vss tgate
XSA1b sa1 vtrimn tb1 vss nsw
* bottom plates: p side vtrimn in phi1d, sa1 in phi2d; n side sa1 in phi1d, vtrimn in phi2d
XBP1a bp1 vtrimn phi1d vss nsw
XBP1b bp1 sa1 phi2d phi2db vdd vss tgate
XBN1a bn1 sa1 phi1d phi1db vdd vss tgate
XBN1b bn1 vtrimn phi2d vss nsw
* unit caps, 13.02 fF each, top plate on the summing side
XCP1_0 tp bp1 cap_cmim w=2.893u l=2.893u
XCP1_1 tp bp1 cap_cmim w=2.893u l=2.893u
XCN1_0 tn bn1 cap_cmim w=2.893u l=2.893u
XCN1_1 tn bn1 cap_cmim w=2.893u l=2.893u
* ---- bit t2: 4 units a side ----
* bit complement for the static selection
XIB2 t2 tb2 vdd vss inv
* sel2 = t2 ? vtrimp : vtrimn (static)
XSA2a sa2 vtrimp t2 tb2 vdd vss tgate
XSA2b sa2 vtrimn tb2 vss nsw
* bottom plates: p side vtrimn in phi1d, sa2 in phi2d; n side sa2 in phi1d, vtrimn in phi2d
XBP2a bp2 vtrimn phi1d vss nsw
XBP2b bp2 sa2 phi2d phi2db vdd vss tgate
XBN2a bn2 sa2 phi1d phi1db vdd vss tgate
XBN2b bn2 vtrimn phi2d vss nsw
* unit caps, 13.02 fF each, top plate on the summing side
XCP2_0 tp bp2 cap_cmim w=2.893u l=2.893u
XCP2_1 tp bp2 cap_cmim w=2.893u l=2.893u
XCP2_2 tp bp2 cap_cmim w=2.893u l=2.893u
XCP2_3 tp bp2 cap_cmim w=2.893u l=2.893u
XCN2_0 tn bn2 cap_cmim w=2.893u l=2.893u
XCN2_1 tn bn2 cap_cmim w=2.893u l=2.893u
XCN2_2 tn bn2 cap_cmim w=2.893u l=2.893u
XCN2_3 tn bn2 cap_cmim w=2.893u l=2.893u
* ---- bit t3: 8 units a side ----
* bit complement for the static selection
XIB3 t3 tb3 vdd vss inv
* sel3 = t3 ? vtrimp : vtrimn (static)
XSA3a sa3 vtrimp t3 tb3 vdd vss tgate
XSA3b sa3 vtrimn tb3 vss nsw
* bottom plates: p side vtrimn in phi1d, sa3 in phi2d; n side sa3 in phi1d, vtrimn in phi2d
XBP3a bp3 vtrimn phi1d vss nsw
XBP3b bp3 sa3 phi2d phi2db vdd vss tgate
XBN3a bn3 sa3 phi1d phi1db vdd vss tgate
XBN3b bn3 vtrimn phi2d vss nsw
* unit caps, 13.02 fF each, top plate on the summing side
XCP3_0 tp bp3 cap_cmim w=2.893u l=2.893u
XCP3_1 tp bp3 cap_cmim w=2.893u l=2.893u
XCP3_2 tp bp3 cap_cmim w=2.893u l=2.893u
XCP3_3 tp bp3 cap_cmim w=2.893u l=2.893u
XCP3_4 tp bp3 cap_cmim w=2.893u l=2.893u
XCP3_5 tp bp3 cap_cmim w=2.893u l=2.893u
XCP3_6 tp bp3 cap_cmim w=2.893u l=2.893u
XCP3_7 tp bp3 cap_cmim w=2.893u l=2.893u
XCN3_0 tn bn3 cap_cmim w=2.893u l=2.893u
XCN3_1 tn bn3 cap_cmim w=2.893u l=2.893u
XCN3_2 tn bn3 cap_cmim w=2.893u l=2.893u
XCN3_3 tn bn3 cap_cmim w=2.893u l=2.893u
XCN3_4 tn bn3 cap_cmim w=2.893u l=2.893u
XCN3_5 tn bn3 cap_cmim w=2.893u l=2.893u
XCN3_6 tn bn3 cap_cmim w=2.893u l=2.893u
XCN3_7 tn bn3 cap_cmim w=2.893u l=2.893u
* ---- bit t4: 16 units a side (crossed, -16) ----
* bit complement for the static selection
XIB4 t4 tb4 vdd vss inv
* sel4 = t4 ? vtrimp : vtrimn (static)
XSA4a sa4 vtrimp t4 tb4 vdd vss tgate
XSA4b sa4 vtrimn tb4 vss nsw
* bottom plates (crossed): p side sa4 in phi1d, vtrimn in phi2d; n side vtrimn in phi1d, sa4 in phi2d
XBP4a bp4 sa4 phi1d phi1db vdd vss tgate
XBP4b bp4 vtrimn phi2d vss nsw
XBN4a bn4 vtrimn phi1d vss nsw
XBN4b bn4 sa4 phi2d phi2db vdd vss tgate
* unit caps, 13.02 fF each, top plate on the summing side
XCP4_0 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_1 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_2 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_3 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_4 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_5 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_6 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_7 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_8 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_9 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_10 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_11 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_12 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_13 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_14 tp bp4 cap_cmim w=2.893u l=2.893u
XCP4_15 tp bp4 cap_cmim w=2.893u l=2.893u
XCN4_0 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_1 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_2 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_3 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_4 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_5 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_6 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_7 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_8 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_9 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_10 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_11 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_12 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_13 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_14 tn bn4 cap_cmim w=2.893u l=2.893u
XCN4_15 tn bn4 cap_cmim w=2.893u l=2.893u
* ---- estimated wire loads ----
* top-plate nodes: the array's Metal3 top-plate strap, about 80 um each
Cwtp tp vss 8f
Cwtn tn vss 8f
* bottom-plate nodes: Metal5 straps of each group, about 10-40 um
Cwbp0 bp0 vss 1f
Cwbn0 bn0 vss 1f
Cwbp1 bp1 vss 1f
Cwbn1 bn1 vss 1f
Cwbp2 bp2 vss 2f
Cwbn2 bn2 vss 2f
Cwbp3 bp3 vss 3f
Cwbn3 bn3 vss 3f
Cwbp4 bp4 vss 4f
Cwbn4 bn4 vss 4f
* selection nodes: about 50 um of Metal2 each, to both sides' groups
Cwsa0 sa0 vss 5f
Cwsa1 sa1 vss 5f
Cwsa2 sa2 vss 5f
Cwsa3 sa3 vss 5f
Cwsa4 sa4 vss 5f
.ends trim
