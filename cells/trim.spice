* trim: signed 5-bit charge-packet trim of INT1 (two's complement t4..t0: 1, 2, 4, 8, -16 units).
* Ports: sump sumn vtrimp vtrimn vcmi t4 t3 t2 t1 t0 phi1 phi1d phi1db phi2 phi2d phi2db vdd vss
* 31 unit caps a side, C_u = 13.03 fF (cap_cmim 2.895u x 2.895u, 1.5 fF/um^2 + 0.04 fF/um; the
* 2.893u of 13.02 fF is off the kit's 5 nm drawing grid, 2.895u is 0.1% more), as
* repeated instances in groups of 1, 2, 4, 8, 16. Code t adds t x 1 nA of positive input current
* at typical (1 nA = C_u x dV_trim x f_s = 13.03 fF x 0.3 V x 256 kHz); the step tracks the cap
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
* Switches, written out as the devices of the project's unit switches because this cell is
* drawn (layout/int1.py): an NMOS switch (cells/nsw.spice, 1 um) wherever both sides stay at or
* below vcmi
* (the top plates at vcmi and the summing node, every bottom-plate switch to vtrimn = 0.15 V, and
* the selection's vtrimn side); the unit tgate (cells/tgate.spice) where a node may sit at
* vtrimp = 0.45 V (the selection's vtrimp side and each group's switch to its selection node),
* where an NMOS alone is close to off at ss_1p08V_m40C. The largest group (16 units, 208 fF)
* settles through them in a few ns, far inside a phase.
.subckt trim sump sumn vtrimp vtrimn vcmi t4 t3 t2 t1 t0 phi1 phi1d phi1db phi2 phi2d phi2db vdd vss
* top plates: one node a side, one switch pair a side; NMOS switches (cells/nsw.spice), both
* sides at vcmi (0.3 V), where a tgate's PMOS would only add its n-well leakage to the summing node;
* 0.7 um wide for the 1 fC injection budget, as DAC1's (cells/int1.spice)
XTT1p tp phi1 vcmi vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XTT2p tp phi2 sump vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XTT1n tn phi1 vcmi vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XTT2n tn phi2 sumn vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* ---- bit t0: 1 unit a side ----
* bit complement for the static selection
XIB0p tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIB0n tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* sel0 = t0 ? vtrimp : vtrimn (static)
XSA0an sa0 t0 vtrimp vss sg13_lv_nmos w=1u l=0.13u ng=1
XSA0ap sa0 tb0 vtrimp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XSA0b sa0 tb0 vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* bottom plates: p side vtrimn in phi1d, sa0 in phi2d; n side sa0 in phi1d, vtrimn in phi2d
XBP0a bp0 phi1d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP0bn bp0 phi2d sa0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP0bp bp0 phi2db sa0 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN0an bn0 phi1d sa0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN0ap bn0 phi1db sa0 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN0b bn0 phi2d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* unit caps, 13.03 fF each, top plate on the summing side
XCP0_0 tp bp0 cap_cmim w=2.895u l=2.895u
XCN0_0 tn bn0 cap_cmim w=2.895u l=2.895u
* ---- bit t1: 2 units a side ----
* bit complement for the static selection
XIB1p tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIB1n tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* sel1 = t1 ? vtrimp : vtrimn (static)
XSA1an sa1 t1 vtrimp vss sg13_lv_nmos w=1u l=0.13u ng=1
XSA1ap sa1 tb1 vtrimp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XSA1b sa1 tb1 vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* bottom plates: p side vtrimn in phi1d, sa1 in phi2d; n side sa1 in phi1d, vtrimn in phi2d
XBP1a bp1 phi1d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP1bn bp1 phi2d sa1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP1bp bp1 phi2db sa1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN1an bn1 phi1d sa1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN1ap bn1 phi1db sa1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN1b bn1 phi2d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* unit caps, 13.03 fF each, top plate on the summing side
XCP1_0 tp bp1 cap_cmim w=2.895u l=2.895u
XCP1_1 tp bp1 cap_cmim w=2.895u l=2.895u
XCN1_0 tn bn1 cap_cmim w=2.895u l=2.895u
XCN1_1 tn bn1 cap_cmim w=2.895u l=2.895u
* ---- bit t2: 4 units a side ----
* bit complement for the static selection
XIB2p tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIB2n tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* sel2 = t2 ? vtrimp : vtrimn (static)
XSA2an sa2 t2 vtrimp vss sg13_lv_nmos w=1u l=0.13u ng=1
XSA2ap sa2 tb2 vtrimp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XSA2b sa2 tb2 vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* bottom plates: p side vtrimn in phi1d, sa2 in phi2d; n side sa2 in phi1d, vtrimn in phi2d
XBP2a bp2 phi1d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP2bn bp2 phi2d sa2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP2bp bp2 phi2db sa2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN2an bn2 phi1d sa2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN2ap bn2 phi1db sa2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN2b bn2 phi2d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* unit caps, 13.03 fF each, top plate on the summing side
XCP2_0 tp bp2 cap_cmim w=2.895u l=2.895u
XCP2_1 tp bp2 cap_cmim w=2.895u l=2.895u
XCP2_2 tp bp2 cap_cmim w=2.895u l=2.895u
XCP2_3 tp bp2 cap_cmim w=2.895u l=2.895u
XCN2_0 tn bn2 cap_cmim w=2.895u l=2.895u
XCN2_1 tn bn2 cap_cmim w=2.895u l=2.895u
XCN2_2 tn bn2 cap_cmim w=2.895u l=2.895u
XCN2_3 tn bn2 cap_cmim w=2.895u l=2.895u
* ---- bit t3: 8 units a side ----
* bit complement for the static selection
XIB3p tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIB3n tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* sel3 = t3 ? vtrimp : vtrimn (static)
XSA3an sa3 t3 vtrimp vss sg13_lv_nmos w=1u l=0.13u ng=1
XSA3ap sa3 tb3 vtrimp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XSA3b sa3 tb3 vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* bottom plates: p side vtrimn in phi1d, sa3 in phi2d; n side sa3 in phi1d, vtrimn in phi2d
XBP3a bp3 phi1d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP3bn bp3 phi2d sa3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP3bp bp3 phi2db sa3 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN3an bn3 phi1d sa3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN3ap bn3 phi1db sa3 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBN3b bn3 phi2d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* unit caps, 13.03 fF each, top plate on the summing side
XCP3_0 tp bp3 cap_cmim w=2.895u l=2.895u
XCP3_1 tp bp3 cap_cmim w=2.895u l=2.895u
XCP3_2 tp bp3 cap_cmim w=2.895u l=2.895u
XCP3_3 tp bp3 cap_cmim w=2.895u l=2.895u
XCP3_4 tp bp3 cap_cmim w=2.895u l=2.895u
XCP3_5 tp bp3 cap_cmim w=2.895u l=2.895u
XCP3_6 tp bp3 cap_cmim w=2.895u l=2.895u
XCP3_7 tp bp3 cap_cmim w=2.895u l=2.895u
XCN3_0 tn bn3 cap_cmim w=2.895u l=2.895u
XCN3_1 tn bn3 cap_cmim w=2.895u l=2.895u
XCN3_2 tn bn3 cap_cmim w=2.895u l=2.895u
XCN3_3 tn bn3 cap_cmim w=2.895u l=2.895u
XCN3_4 tn bn3 cap_cmim w=2.895u l=2.895u
XCN3_5 tn bn3 cap_cmim w=2.895u l=2.895u
XCN3_6 tn bn3 cap_cmim w=2.895u l=2.895u
XCN3_7 tn bn3 cap_cmim w=2.895u l=2.895u
* ---- bit t4: 16 units a side (crossed, -16) ----
* bit complement for the static selection
XIB4p tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIB4n tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* sel4 = t4 ? vtrimp : vtrimn (static)
XSA4an sa4 t4 vtrimp vss sg13_lv_nmos w=1u l=0.13u ng=1
XSA4ap sa4 tb4 vtrimp vdd sg13_lv_pmos w=3u l=0.13u ng=1
XSA4b sa4 tb4 vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
* bottom plates (crossed): p side sa4 in phi1d, vtrimn in phi2d; n side vtrimn in phi1d, sa4 in
* phi2d
XBP4an bp4 phi1d sa4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBP4ap bp4 phi1db sa4 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XBP4b bp4 phi2d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN4a bn4 phi1d vtrimn vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN4bn bn4 phi2d sa4 vss sg13_lv_nmos w=1u l=0.13u ng=1
XBN4bp bn4 phi2db sa4 vdd sg13_lv_pmos w=3u l=0.13u ng=1
* unit caps, 13.03 fF each, top plate on the summing side
XCP4_0 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_1 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_2 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_3 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_4 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_5 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_6 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_7 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_8 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_9 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_10 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_11 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_12 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_13 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_14 tp bp4 cap_cmim w=2.895u l=2.895u
XCP4_15 tp bp4 cap_cmim w=2.895u l=2.895u
XCN4_0 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_1 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_2 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_3 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_4 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_5 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_6 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_7 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_8 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_9 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_10 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_11 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_12 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_13 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_14 tn bn4 cap_cmim w=2.895u l=2.895u
XCN4_15 tn bn4 cap_cmim w=2.895u l=2.895u
* No estimated wire loads: the cell is drawn (layout/int1.py), and the benches simulate its
* extracted netlist.
.ends trim
