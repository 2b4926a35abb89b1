* clkgen: two-phase non-overlapping clock generator with delayed phases and the comparator strobe.
* Ports: clk     256 kHz, 50% duty (from the pin, through the bench's 200 Ohm, 5 ns edges)
*        rst     active high: phic held low (the phases keep running so the SC CMFB refreshes)
*        phi1 phi1b phi1d phi1db   phase 1 (clk high), its delayed copy, complements
*        phi2 phi2b phi2d phi2db   phase 2 (clk low), its delayed copy, complements
*        phic    comparator strobe: rises after phi2d falls (in the gap before phi1), falls
*                when phi1d falls; held low while rst is high and released on a phase edge
*                (see the strobe section), so that the first strobe follows a full phi2
*        vdd vss
* Structure: a cross-coupled NAND pair (n1 = clk & /phi2d, n2 = /clk & /phi1d) closes each
* phase's loop through the other phase's delayed output, so phi2 rises only after phi1d has
* fallen. In each loop: a slow stage (long-channel PMOS pull-up into a MIM capacitor) sets the
* non-overlap gap on the rising edge only; an rppd-MIM RC sets phiXd's delay (rppd and MIM
* move +/-10% over the corners, far less than a MOS delay); a buffer per output drives its
* 150 fF of switch gates and its clock line (200 Ohm, 50-60 fF; phic: 20 fF). No static current.
* Main figures (benches/clkgen_char.sp, schematic, signoff sim benches/blocks.toml clkgen_char,
* read at the lines' far end): non-overlap gap 20.3 / 32.3 / 53.3 / 43.8 ns and phiXd delay
* 3.89 / 5.05 / 6.74 / 7.40 ns at ff_1p32V_m40C / tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C;
* loaded edges at most 2.2 ns; 0.71-0.95 uA average.
.subckt clkgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db phic vdd vss
* input buffer: squares the 5 ns clock edges; inverters of cells/inv.spice
XIC1 clk ckb vdd vss inv
XIC2 ckb ck vdd vss inv
* non-overlap NANDs: phase 1 may start only when phi2d has fallen (phi2db high), and the other way
XN1 ck phi2db n1 vdd vss nand2
XN2 ckb phi1db n2 vdd vss nand2
*
* ---- phase 1 ----
* slow stage: PMOS 0.3u x 4u charges C1 (about 100 fF) through vdd/2 in about 20 ns at tt
* (the gap); the NMOS at 1u discharges it in under 1 ns, so the phase ends promptly
XMS1P s1 n1 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1
XMS1N s1 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* C1: 8u x 8u MIM, 97 fF (top plate on the slow node, bottom plate on vss)
XCS1 s1 vss cap_cmim w=8u l=8u
* restore sharp edges after the slow node: inverters of cells/inv.spice
XIS1A s1 s1b vdd vss inv
XIS1B s1b s1r vdd vss inv
* delay of phi1d: rppd 0.5u x 110u (about 57 kOhm) into C 8u x 8u (97 fF plus the inverter),
* RC about 6 ns, read at vdd/2: phi1d falls 3.9-7.5 ns after phi1 over the corners
XRD1 s1r rc1 vss rppd w=0.5u l=110u
XCD1 rc1 vss cap_cmim w=8u l=8u
XID1A rc1 d1b vdd vss inv
XID1B d1b d1r vdd vss inv
* output buffers: NMOS 2u, PMOS 4u (four unit inverters); 150 fF switches in about 1 ns at ss
XMB1P phi1 s1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB1N phi1 s1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1BP phi1b s1r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB1BN phi1b s1r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1DP phi1d d1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB1DN phi1d d1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB1DBP phi1db d1r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB1DBN phi1db d1r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
*
* ---- phase 2 (the same) ----
XMS2P s2 n2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1
XMS2N s2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCS2 s2 vss cap_cmim w=8u l=8u
XIS2A s2 s2b vdd vss inv
XIS2B s2b s2r vdd vss inv
XRD2 s2r rc2 vss rppd w=0.5u l=110u
XCD2 rc2 vss cap_cmim w=8u l=8u
XID2A rc2 d2b vdd vss inv
XID2B d2b d2r vdd vss inv
XMB2P phi2 s2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB2N phi2 s2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB2BP phi2b s2r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB2BN phi2b s2r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB2DP phi2d d2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB2DN phi2d d2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMB2DBP phi2db d2r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMB2DBN phi2db d2r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
*
* ---- strobe ----
* pc is high from n1 falling (phase 1 granted, so phi2d has fallen) until phi1d falls
* (phi1db high with n1 high); rst (through the release latches below) forces the strobe low;
* unit gates (20 fF load)
* n1 is delayed about 2 ns on its falling edge only (PMOS 0.3u x 2u into 14 fF), so that
* phic rises when phi2d has fully fallen, not at its mid-point; phic's fall (set by phi1db,
* n1 being high by then) is not delayed
XMCP x1 n1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMCN x1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCC x1 vss cap_cmim w=3u l=3u
XICD x1 n1d vdd vss inv
XNC1 n1d phi1db pc vdd vss nand2
XNC2 pc rsb phicb vdd vss nand2
XIPC phicb phic vdd vss inv
* strobe release (design review L6): rst reaches the strobe gate through a master-slave pair of
* tgate latches, the master open in phi1 and the slave in phi2, so that the strobe is released
* at the start of a phi2 only, after rst has been seen low through a phi1: the first strobe then
* follows a full phi2, in which INT2 has taken x1 and a DAC2 packet, never an INT2 just released
* and balanced (rst falling mid-phi1 used to release the strobe at once, with pc high). Each
* latch holds through the non-overlap gaps (its feedback tgate is on whenever its phase is low).
* rst asserts at once, whatever the latches hold (at power-up they hold either state): the
* slave's output stage is a NOR of its state and rst, so rsb falls as soon as rst rises, and
* the slave's feedback then stores the reset state; only the release waits for the phases.
XTM1 rst ma phi1 phi1b vdd vss tgate
XIM1 ma mab vdd vss inv
XIM2 mab maf vdd vss inv
XTM2 maf ma phi1b phi1 vdd vss tgate
* the slave samples the master through an inverter of its own (mao), outside the master's loop:
* at phi2's rising edge the slave's two tgates are both half on for a moment, and its input then
* meets rsb's pull-down. Sampled at mab, inside the loop, that dip (90 mV in a run with 0.05 ns
* steps) reached the master's feedback; at ff_1p32V_m40C, mismatch sample 5, a 2.5 ns time step
* over the edge landed the master in its other state and the first strobe came a cycle late
* (docs/design-notes/comp-clkgen.md). Now the dip stays on mao, which holds no state.
XIM3 ma mao vdd vss inv
XTS1 mao sa phi2 phi2b vdd vss tgate
XIS1 sa sab vdd vss inv
* rsb = NOR(sab, rst): series PMOS at twice the unit inverter's width each, so that the stack
* pulls up about as fast as one unit PMOS; parallel NMOS at the unit inverter's 0.5 um
XNRP1 nrs rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNRP2 rsb sab nrs vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNRN1 rsb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNRN2 rsb sab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XTS2 rsb sa phi2b phi2 vdd vss tgate
*
* estimated wire loads: each output runs to its buffer's pins only (the switch-gate lines are the
* bench's load), about 10 um of Metal2; the feedback lines phi1db/phi2db about 30 um
Cwphi1 phi1 vss 2f
Cwphi1b phi1b vss 2f
Cwphi1d phi1d vss 2f
Cwphi1db phi1db vss 4f
Cwphi2 phi2 vss 2f
Cwphi2b phi2b vss 2f
Cwphi2d phi2d vss 2f
Cwphi2db phi2db vss 4f
Cwphic phic vss 1f
Cwn1 n1 vss 1f
Cwn2 n2 vss 1f
Cwrsb rsb vss 1f
Cwmao mao vss 1f
.ends clkgen
