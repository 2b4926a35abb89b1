# Review table

Each finding of the design review of the plan (R1-R10), each case of the second review of the
plan, the reviews of the landings (L, M), of the specification built (N1-N7) and of the plan
past it (P5), with the test or run that covers it and its result, or "open" with the reason. Figures
are from the schematic unless a row says otherwise; the section Runs names the commands that made
them.

| finding | what covers it | result |
|---|---|---|
| R1 early search windows cannot resolve their bits | controller bench (the RTL, rtl/stiloop_cal.sv, in Icarus, driven cycle by cycle by the loop model, model/loop.py; `signoff sim signoff/stiloop.toml ctrl`): five windows of 448 cycles after 16 of settling and a half-LSB threshold; 27 cases with the net offset at each trial point (0, +/-1, +/-2, +/-4, +/-8 nA) and 0.3 nA to either side of it, and 11 at and beyond both ends of the range, on the trim steps measured at tt_1p20V_27C, 0.1 nA rms of input noise a cycle; each case also checks every trial code against a reference search of the same bits. The cal bench (benches/cal.py, tb/cal_model.py): the RTL around the full model (model/modulator.py) on block runs at each corner and mismatch sample, 8 samples at each of the four corners, in CI | done. Controller bench (model/loop.py): failures 0, checks 677, unknown_outputs 0 over its 87 cases (commit d4f5312, and again in the clean-clone CI run of c605469); the trial-point cases end with -0.331 ... +0.703 nA (docs/design-notes/controller.md). Cal bench in the clean-clone CI run of c605469 (model with the controller's RTL, block runs with INT1 extracted): residual_na -0.60 ... +0.64 nA over the 32 samples of the four corners (limit 1.5, stretch 0.8), ready on cycle 2,324 in every run (limit 2,560) (docs/design-notes/calibration.md) |
| R2 offset-binary search into a two's-complement trim | trim port two's complement (t4 = -16 units) in cells/trim.spice; int1_packet reads each bit's step; controller drives {~ob[4], ob[3:0]} (rtl/stiloop_cal.sv); controller bench: five trim tables read code by code through the loop model (155 step checks), net offsets of -3 and +3 nA, and 32 cases that each need one of the codes -16 ... +15; planted fault cal_trim_msb_not_inverted (trim = ob, bit 4 not inverted); the cal bench with the measured trim table of each corner and sample | done: each bit's step at the four corners 0.990-0.999 nA a unit on the schematic (int1_packet), 1.025-1.049 nA on the extraction (the model's block runs, CI run of c605469), rising across the carry everywhere (but see M3 for its size); controller bench (commit d4f5312 and the CI run of c605469): every step of the 32 codes rises in the model, -3 nA ends at code +3 with -0.024 nA and +3 nA at code -3 with +0.015 nA; the planted fault is caught in the CI run of c605469 (faults 3 of 3; ctrl: 131 failures); the cal bench's searches end at negative codes (-4 ... -6) for the +5 nA of dark current, and at -10 ... -13 and +10 ... +13 for R7's +12 and -12 nA, at every corner and sample (calibration note) |
| R3 offset bench ran INT1 open loop | offset bench closes the whole loop (trim 00000) and reads I_FS mean(y) + C_int1 dv1 / (32 T_s) (benches/loop.py offset), in CI; one recorded run with 17 nA of dark current outside CI (benches/blocks.toml offset17, make records) | met in CI: 4.85-5.66 nA with 5 nA of dark current over the 32 samples of the four corners (.ci/run in a clean clone of d89df06, INT1 extracted); the 17 nA recorded run (`make records`: offset17, ss_1p08V_m40C, 2 mismatch samples, on commit 7371d56, schematic) reads 16.91 and 17.00 nA (offset_na; 15.37-15.45 with the nominal I_FS and C_int1, cap_scale 1.10) and fails the +/-15 nA row, as it must: done |
| R4 OTA1 noise sampled by the switched capacitors | benches/noise.sp prints each term: OTA noise on C_sw, OTA noise on the input capacitance, DAC1 and trim kT/C, from .noise and the measured C_sw at the corner's temperature; the model injects the same four terms from a seeded generator, the noise deck run again by each sndr, step and cal run at its own corner and sample | done: 0.044-0.062 pA/rtHz at the four corners, each term printed (noise, schematic estimate, CI run of c605469); the model's white 0.042-0.059 and capacitive 0.012-0.017 pA/rtHz, sndr 82.23 / 80.27 / 82.74 / 81.52 dB at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C (sndr, model, INT1 extracted, CI run of c605469); under mismatch the terms move by under 0.2% (docs/design-notes/model.md) |
| R5 trim phases against the 1 nA step | trim switching rule of the architecture (phi1 to one fixed reference, crossed for the -16 group; phi2 reference chosen by the bit); benches/int1_packet.sp at every corner: each bit's step, code 0, and the -16/+15 carry | done for the trim: each bit's step at the four corners 0.990-0.999 nA a unit (t4 -15.83 to -15.99 nA), code 0 within 0.010 nA of zero, -1 code at -0.996 nA (tt), so monotonic across the carry (int1_packet, schematic) |
| R6 reset shorted C_int1 and released in the cm window | rst holds the summing nodes at vcmi and the outputs at vcmo, lasts 4 cycles (benches/harness.py); cm bench from a supply ramp at every corner | cm at the four corners (.ci/run in a clean clone of d89df06, INT1 extracted): INT1 3.78 / 6.88 / 5.02 / 2.52 mV and INT2 3.14 / 4.52 / 3.33 / 2.09 mV at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C at the end of each phase (limit 20 mV); docs/plots/startup_tt.png from the same run |
| R7 trim step and reach move with the capacitor corners | cal runs with the net offset at both ends of +/-12 nA: the cal bench's r7_pos and r7_neg power-ups at every corner and sample, the project's row residual_r7 (+/-1.5 nA) at ff_1p32V_m40C with 8 samples | done: residual_r7_na +0.29 ... +0.32 nA at ff_1p32V_m40C over 8 samples (codes -13 and +13; code -16 reaches -14.9 ... -15.1 nA of input current there), -0.61 ... +0.78 nA at the other three corners (cal, model with the controller's RTL, block runs with INT1 extracted, the clean-clone CI run of c605469; docs/design-notes/calibration.md) |
| R8 INT1 swing headroom at ss_1p08V_m40C | the step bench prints x1_peak_mv (INT1's largest excursion a side from vcmo) at every corner | done: 173.7 / 180.9 / 142.8 / 201.3 mV at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C (step, .ci/run in a clean clone of d89df06, INT1 extracted), against the +/-0.25 V a side over which OTA1 keeps its gain (pm1 a0_swing_db) |
| R9 CI budget | each whole-loop bench prints cpu_seconds and run_seconds; CI's time recorded here | open: .ci/run in a clean clone of a621525 (the decision check of M1, main setting trtol 2) took 34.8 minutes on 8 cores, within 45, and 258 CPU-minutes, over 220 (110 minutes on 2 cores); the run of b99c80d (docs after a621525), every value the same, 41.3 minutes and 302 CPU-minutes (offset 137.2, step 94.2, cal 35.0): the same work's CPU moves by some 20% from run to run, as before. Every bench's CPU time in that run (whole-circuit benches and the block runs print cpu_seconds; the deck benches measured afterwards in the same clone with `/usr/bin/time signoff sim signoff/stiloop.toml BENCH -j 1`, four corners each): offset 114.8 CPU-minutes (32 runs, 191-248 s each); step 81.9 (chain 1,158 / 1,143 / 1,226 / 1,142 s and block runs 56 / 55 / 62 / 74 s at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C; the step at ss_1p08V_m40C, 1,297 s of wall time, is the critical path); cal 29.6 (32 runs: block runs 47-61 s, loop with the RTL 2.1-2.8 s); cm 12.0 (170-190 s a corner); sndr 3.6 (47-59 s a corner); flow 3.2 (189 s); power 3.0 (179 s); pm2 0.3 (19 s for four corners), pm1 0.2 (13 s), noise 0.1 (6 s); ctrl 17 s of wall time; signoff/int1.toml's spec rows 34 s and its faults 4 s of wall time, stiloop.toml's three faults 119 s; 149 tests 6 s. Earlier, before M1's change: 8c51f05 42.9 minutes and 261 CPU-minutes, 96e3ccc 46.5 and 284, c605469 55.6 and 347 (the step at ff_1p32V_m40C 2,379-3,088 s of CPU with 32 decision reruns); d89df06 58.8 and 241, 39fd2e2 55.8 and 225.1; signoff/pending ci_budget |
| R10 step margin at the fast corner | step bench at ff_1p32V_m40C; packet measured by int1_packet | met: 66.08 nA at ff_1p32V_m40C against 68 (step, .ci/run in a clean clone of d89df06, INT1 extracted); the packet there 350.1/350.6 fC against 351.6 (int1_packet, schematic, before the trim change, not rerun at ff) |
| L1 whole-circuit transients stop | benches/chain.py: chained pieces restarted from the last accepted state; piece, restart and decision-retry counts printed; a chain that cannot be completed gives no figure; restart check (make restart-check) | done: the step completes at the four corners and reads 59.55 nA at tt_1p20V_27C (57-63; .ci/run in a clean clone of d89df06, INT1 extracted); the restart check agrees within 0.0065 mV at every phase end of cycles 4-12, with the same bits (on the circuit as committed) (docs/design-notes/benches.md section 5) |
| L2 benches do not fit CI | fewer devices and time points | done: abstol 1e-10 ends the phi2 crawls that made the slow-hot and fast corners cost 3.9 s a simulated us; one dacdrv for both DACs and one trim selection node a bit (48 devices fewer); about 0.9-1.1 s a simulated us at every corner; CI within its time (R9); with INT1 extracted CI misses its time again (R9): fewer, wider fingers in the drawn cells (365 MOSFETs in the whole circuit against 447) are the fourth attempt; open (signoff/pending ci_budget) |
| L3 OTA1 common-mode loop has no stability run | benches/pm1.sp breaks OTA1's CMFB loop at cmc (two ports of cells/ota1.spice, joined in int1.spice), rst low, CMFB static in phi1 and in phi2, double injection; prints pm_cm_deg (worse phase) and ugb_cm_mhz; project row pm_ota1_cmfb (>= 55 deg) in signoff/stiloop.toml | met at the four corners (pm1, schematic): 60.8 / 68.4 / 74.4 / 55.7 deg at 9.7 / 8.1 / 13.7 / 12.1 MHz at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C, phi2 the worse phase everywhere (phi1 65.6 / 73.6 / 80.0 / 60.1 deg); only 0.7 deg of margin at ff_1p32V_m40C, no mend made; XM3c gates 0.78-0.85 pF (cmc_gate_ff), comment corrected from 0.4 pF; pm1 differential and noise figures unchanged (docs/design-notes/int1.md section 5) |
| L4 cm reads two instants a cycle | the cm bench prints the peak over every time point beside the row's figure; the glitch mended at its three causes: kickback dummies and 120 kOhm input resistors in the comparator (cells/comp.spice), rhigh in series with DAC2's and C_s2's bottom plates (cells/int2.spice), 24 kOhm rhigh in each reference line to both DACs (cells/stiloop.spice) | met at the four corners: peaks INT1 7.36 / 10.14 / 7.19 / 8.13 mV, INT2 12.56 / 12.69 / 12.29 / 13.00 mV at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C, from 16.68 / 38.59 / 40.03 / 8.25 and 29.20 / 24.41 / 34.25 / 35.36 mV on main's cells (cm bench, schematic with INT1's cells extracted, whole circuit, `signoff sim signoff/stiloop.toml cm` on 2026-12-23, build/a0_cm and build/main_cm; in the CI run of d89df06, INT1 extracted: INT1 8.26 / 11.37 / 7.37 / 8.74 mV, INT2 12.63 / 12.64 / 12.05 / 13.25 mV); end-of-phase errors unchanged within 0.3 mV; cost: comparator decision 0.56-2.30 ns (from 0.53-2.09), offset sigma 7.0 mV over 32 samples at ss_1p08V_85C (5.7 before, other draws), pm2 DM 101.7-108.6 deg, step 59.57 nA at tt_1p20V_27C; the CI run of ef595d0 read 10.1-25.7 / 24.7-35.6 mV before (docs/design-notes/cm-peak.md) |
| L5 clock lines carry no wire load | estimated line loads in stiloop.spice | done: each phase line 200 Ohm and 50 fF (60 fF for the delayed phases) in cells/stiloop.spice; clkgen_char with the same lines at the four corners: gaps 20.3-53.3 ns, phiXd delay 3.89-7.40 ns, edges at most 2.18 ns (docs/design-notes/comp-clkgen.md) |
| L6 rst releases the strobe asynchronously | release rst inside clkgen on a phase edge | done: a master-slave latch pair in clkgen releases the strobe at the start of a phi2 after a phi1 with rst low, and rst asserts at once through a NOR (phic during rst at most 0.43 mV at four corners); clkgen_char: first strobe 5.8-12.0 ns after the end of the first whole phi2; INT2's output at the first strobe -106.9 / -106.7 / -106.8 / -107.0 mV at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C (cm, first_strobe_x2_mv, .ci/run in a clean clone of d89df06, INT1 extracted): within 0.8 mV of one packet (107.6 mV, int2_step), which the review's test asks at least, and some 20 offset sigmas from a balanced decision; the same -106.9 / -106.7 / -106.8 / -107.0 mV in the clean-clone CI run of a621525, after the slave came to sample the master through an inverter of its own (a long time step over phi2's edge had flipped the master at ff_1p32V_m40C sample 5, docs/design-notes/comp-clkgen.md) |
| L7 OTA2 nulling resistor | Rz resized to 54 squares of rppd, about 14 kOhm (cells/ota2.spice); pm2 at the four corners; the planted Miller-cap fault's patch updated to the new context lines | pm2 DM margin 89.9 / 93.5 / 108.6 / 89.9 deg (was 77.0 / 81.6 / 86.4 / 74.9 with 7 kOhm and the comparator load), CM 79.0 / 79.1 / 84.8 / 78.9 deg, at tt / ss_85 / ss_m40 / ff (schematic); cost: INT2's fast CM glitches grow (int2_step cm_err_mv 26.0 -> 36.2 mV at ss_1p08V_m40C, 1-3 mV elsewhere; end-of-phase figures unchanged): mended since with the rest of the common-mode peak (L4); a 10 kOhm trial gave 80.7-95.0 deg and 30.2 mV; the fault still fails pm_ota2 (24.2 / 20.3 / -5.4 / 14.3 deg, pm2 on a patched copy) |
| L8 comments disagree with switch measurements | correct comments, list the R_on budget miss | done: the comments of cells/int1.spice (output reset about 11 kOhm at ss_1p08V_m40C, one unit 91 kOhm) and cells/int2.spice (2 x 91 kOhm, tau 91 ns, 0.1% in about 0.63 us) now give the tgate_char figures; the 5 kOhm budget miss is listed in signoff/pending (tgate_ron_budget); closed on the drawn INT2 by settling: C_s2's phi2 switches S2 and S4 made three units, and int2_settle (extracted INT2, b118def) reads every bottom plate within 0.1% in half a phase at the rows' four corners and the four crossings, 0.792 us of 0.977 at worst (ss_1p08V_m40C; 1.264 us with unit switches), the pending row removed (INT2 layout note) |
| L9 test switch in the product | model/ideal.py feedback argument | done: the argument is gone; tests/test_measure.py builds its own swapped-sign loop (swapped_sign_stream), which check_feedback and window_reading still refuse |
| L10 stand-in loads, unmeasured switch figures | pm2 and int2_step load INT2 with cells/comp.spice (strobe low in pm2's phi2; strobed as clkgen strobes it in int2_step, through 200 Ohm) and its dacdrv; tgate_char measures an open tgate's leakage and its injection into a summing node held by OTA1 in INT1's network | pm2 within 0.1 deg of the stand-in's (7 kOhm); int2_step: gains, steps and settling unchanged, but the comparator's kickback moves x2's common mode by 10.9-30.4 mV (cm_err_strobe_mv), cm_err_mv 22.4-31.6 mV (was 15.7-24.9) at 7 kOhm (docs/design-notes/int2.md failure 6); a unit tgate's leakage at ss_1p08V_85C was 12.2 pA into the summing node against 10 pA; mended by single NMOS switches (cells/nsw.spice) on the summing nodes: 0.001-0.023 pA at the four corners, injection into the held summing node -0.48 to -0.93 fC (budget 1 fC; tgate_char, docs/design-notes/comp-clkgen.md, last section) |
| Second review, case 1: the offset row read 9% low at the slow corners | benches/loop.py offset prints offset_na as the reading further from zero of two: nominal I_FS and C_int1, and both scaled by the corner's MIM capacitance per area (read from the kit's cap_carea in the run); tests/test_measure.py checks the choice in both orders and signs; the project's row offset_actual_capacitance holds offset_actual_na to the same limit | met in CI: offset_actual_na 4.85-5.14 nA over the 32 samples (.ci/run in a clean clone of d89df06, INT1 extracted) |
| M1 the decision check keeps a rerun only when it agrees with the expected bit | benches/chain.py and benches/loop.py: a flagged stretch is rerun once, three cycles from the cycle before it, on one fixed setting (TIGHT: trap, trtol 1, chgtol 1 fC) and what TIGHT gives is kept; a decision still against INT2's output there refuses its window; INT2's output is read at the comparator's gates 1 ns before the strobe (phic's rise through vdd/10, found on the waveform); each whole-circuit bench prints decision_retries, cycles_checked and cycles_refused; tests/test_chain.py. The agreement run (`make agreement`, benches/agreement.toml, outside CI): the step's stimulus to cycle 120, 16 unflagged cycles a corner drawn with default_rng(12), each rerun on TIGHT, 3 bits each, at tt_1p20V_27C and ff_1p32V_m40C | done. Agreement run on ed077b9 (extracted INT1, main setting trtol 2, chgtol 1 fC): 0 of 48 bits differ at either corner, largest x2 difference at a strobe 0.001 mV, 0 reruns and 0 refused in 116 cycles; the candidate trtol 3 differed in 2 of 48 at tt_1p20V_27C (cycles 19 and 31, -0.8 and -1.3 mV at the gates; listed misses of trtol 3, be0c9b1), so it is not the main setting (docs/design-notes/benches.md section 10). In the clean-clone CI run of a621525 (extracted INT1), reruns / cycles refused / cycles checked at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C: step 0/0/240 at each corner; offset 0/0/40 in each of the 8 samples of each corner; cm 0/0/28 at each corner; power 0/0/28 (tt). So no figure rests on a rerun; the step at ff_1p32V_m40C took 1,142 s of CPU (3,088 s with 32 reruns in the run of c605469) and is no longer the critical path. A first CI run of e05b72c failed one offset sample: the release latch in clkgen had flipped under a long time step and the first strobe came a cycle late; the check refused the run (mended in clkgen, docs/design-notes/comp-clkgen.md) |
| M2 the model's comparator hysteresis came from two comparators | benches/char_comp.sp: both thresholds on one instance (a set-up strobe of +60 mV, then the test; a set-up strobe of -60 mV, then the test, in each run of the search); `make comp-mc` (char_comp with 8 samples at tt_1p20V_27C, benches/blocks.toml); every cal and sndr run takes its sample's comparator from that one instance | done: 8 samples at tt_1p20V_27C read offsets -10.44 ... +13.19 mV and hysteresis -0.0625 ... +0.125 mV against the nominal run's -0.0625 mV (the search's step is 0.125 mV), where the two copies read -5.31 ... +9.56 mV (make comp-mc and the sndr runs of build/sndr_mc_tt, commit f69d03e, schematic comparator; docs/design-notes/model.md); in the clean-clone CI run of a621525 the cal bench's 32 samples read offsets -13.12 ... +13.19 mV and hysteresis -0.0625 ... +0.125 mV over the four corners |
| M3 the drawn trim breaks its DNL budget at the carry | trim steps and DNL at every code on the extracted INT1 at every corner | done: shields on both sides of each trim row's bottom-plate tracks and a 3.2 um gap in the lower one beside t4's track (docs/design-notes/layout.md, "The trim's DNL"). Row trim_dnl of signoff/int1.toml (benches/trim_dnl.sp, INT1's whole top cell extracted), in the clean-clone CI run of 9e0b393 (each row's TopVia1 wholly inside TopMetal1): largest |DNL| 0.020 / 0.026 / 0.014 / 0.015 LSB, carry -1 to 0 -0.001 / -0.003 / +0.000 / +0.001 LSB at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C (the first cut read carry -0.128 / -0.118 / - / -0.141 on the same bench). The model's block runs (char_int) read the carry +0.049 ... +0.070 on the trim as drawn, a bias of their reading (not mended); signoff/pending trim_dnl_carry removed |
| M4 OTA1's common-mode margin at ff rests on extraction parasitics | pm1 at the four corners and the crossings, schematic and extracted, aiming at 60 deg on the schematic | done: 4 x 387 fF MIM (Cp) from cmc to vss in cells/ota1.spice and the drawn ota1 (docs/design-notes/int1.md section 6). pm_cm_deg on the schematic 71.0 / 79.4 / 86.7 / 63.7 deg at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C and at the crossings ss_1p32V_m40C / ff_1p08V_85C / ss_1p08V_85C_bcs / ff_1p32V_m40C_wcs 82.7 / 67.6 / 74.8 / 67.3 deg (commit 6e0bb4f, docs/design-notes/int1.md section 6); extracted, in the clean-clone CI run of a621525: 74.8 / 81.8 / 85.9 / 67.8 deg (row pm_ota1_cmfb >= 55); pm_deg 84.6-87.3 deg, noise 0.044-0.062 pA/rtHz unchanged; cost: INT1's common-mode error just after rst grows (int1_packet cm_err 6.55 / 13.03 / 12.03 / 3.90 mV), the cm rows still read 1.77-6.86 mV in CI |
| M5 the step at ff is all capacitor corner | not a fault; its exposure is M1 | 66.08 nA at ff_1p32V_m40C in the clean-clone CI run of a621525 (cap_scale 0.908; no decision rerun), 60 / 0.908 within 0.9%; the model reads 66.12 nA there |
| M6 INT1's top cell is drawn but no check covers it | a configuration of kind analog listing int1's top cell, with a row on it; the wire loads written from the extraction by a committed generator; a planted top-cell fault | done: signoff/int1.toml lists int1 (cells/int1_drawn.spice, no wire loads); cells/int1.spice written by layout/wireloads.py (`make wireloads`, tests/test_wireloads.py); row trim_dnl on the top cell; planted fault int1_trim_sum_crossed. In the clean-clone CI run of a621525: SIGNOFF PASS for signoff/int1.toml, DRC 4 of 4 cells with no violation, LVS 4 of 4 match (int1 among them), pex 4 of 4, faults 2 of 2 (int1_trim_sum_crossed and trim_dummy_on_t0 caught by LVS). The landing CI of 20e129a had failed here: the two faults' layout builds, run side by side, deleted each other's file in the kit's PCell library; mended in layout/int1.py (tests/test_layout_build.py; docs/design-notes/layout.md, failure 7) |
| M7 the main job is silent and mislabels its plot | make demo showing the chain's cycle while it runs; the plot naming its source from the run | done: `make demo` tails the step bench's log and prints the block runs' and the chain's progress lines (piece, time and cycle reached) while the step runs; in a fresh clone with an empty HOME on be0c9b1 it printed 25 progress lines, read 59.53 nA and took 890 s of CPU. benches/plot_step.py (and the spectrum and calibration plots) name the cells that the run took from their extraction, read from the run's cells.spice: docs/plots/step_tt.png from the clean-clone CI run of a621525 reads "ota1, int1sc, trim extracted" |
| N1 the cm rows gate on the phase ends | benches/loop.py cm: the locked names int1_cm_err_mv and int2_cm_err_mv carry the largest error over every time point of cycles 16-32, the phase-end value printed beside (int*_cm_phase_end_mv); model/measure.py's peak_abs and cm_error with tests (tests/cases/cm_glitch.txt); the planted fault ref_line_r_removed (the top level's two reference-line resistors typed as rsil), which reruns cm at the four corners; DAC2's bottom-plate resistors removed was tried first and not caught (docs/design-notes/cm-rows.md) | met, in the CI run of bc0d893 (extracted, INT1, INT2 and the comparator drawn): INT1 7.68 / 10.95 / 7.75 / 6.33 mV and INT2 11.75 / 11.82 / 11.11 / 12.19 mV at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C (phase ends 3.61 / 6.80 / 4.98 / 1.46 and 3.09 / 4.49 / 3.31 / 2.02 mV); the planted fault caught in that run (cm_settle_int1 at 15.21 / 35.06 / 38.20 / 11.87 mV, missed at the two slow corners); by hand at the two slow corners on the same tree, INT1 35.06 and 38.30 mV |
| N2 the model's sample k is not the transistors' sample k | INT1 first in cells/stiloop.spice and in every block deck (char_int, int1_packet; trim_dnl keeps its own order, no mismatch), so that its devices draw the same numbers (docs/design-notes/model.md); `make offset-model` (benches/offset_model.py, with tests; the last step of `make test`) compares the model's own offset (cap_scale x trim_code0_na) with the offset row less 5 nA, sample by sample at every corner | met: 32 of 32 corner-samples within 0.05 nA in the CI run of bc0d893, the worst 0.046 nA (tt_1p20V_27C sample 7) and 0.031-0.043 at the other corners; the model reads 0.01-0.05 nA above the transistors throughout |
| N3 the noise row runs on a hand-copied INT1 network | benches/noise.sp instantiates the drawn ota1, int1sc and trim (extracted) held in phi2, and adds OTA1's wideband thermal noise folded by the switched capacitors (ota_folded_pa_rthz, benches/noisefold.py); each term printed at the four corners (docs/design-notes/noise.md) | met: in_pa_rthz 0.0537 / 0.0627 / 0.0499 / 0.0444 pA/rtHz against 0.3 (CI run of bc0d893), the folded term 0.0093 / 0.0111 / 0.0091 / 0.0074, 1.5-2% of the total |
| N4 the datasheet's block table quotes a superseded trim | every block figure of the datasheet regenerated from runs on the landed circuits, each naming its run: `make blocks` (four corners), tgate_char again on its operating-point aid, comp_char with 32 samples at ss_1p08V_85C, `make comp-mc` | done (2026-12-25; docs/datasheet.md, "Block figures"): on the extracted trim t0 1.013-1.028 nA, t4 -16.30 to -16.54 nA, code 0 +0.015 to +0.029 nA; INT1's packet 349.8-352.7 fC; the comparator's offset sigma 8.89 mV (3 sigma 26.7 against 30); tgate_char had failed its first operating point at ss_1p08V_m40C and now reaches it through optran |
| N5 hand-typed loads in pm1 and an untrue bs delay | layout/wireloads.py writes pm1.sp's loads in the run that writes cells/int1.spice (`make wireloads`, tests in tests/test_wireloads.py); flow/constraint.sdc's minimum input delay on bs and rst_n 1.5 ns (the earliest bs edge read in the step's waves, 9.5 ns, less 8 ns) with the flow rerun (docs/design-notes/pm1-loads-bs-delay.md) | done: pm1 at tt_1p20V_27C within 0.1 deg of the hand-typed loads (85.10 / 85.10 deg, cm 74.76 / 74.79); the flow routed with 0 violations, hold slack 0.338 / 0.084 ns slow / fast in the CI run of bc0d893; the 9.5 ns edge was read on the waves of a621525's run (INT1 alone extracted); on the step waves of the run of bc0d893 (INT2 and the comparator extracted too; read by a throwaway script, bs through vdd/2 against the clk source's edge midpoints) the earliest bs edge is 7.3 ns after the clock edge at ff_1p32V_m40C (10.3 at tt_1p20V_27C, 15.5 and 15.6 at the slow corners), so the 1.5 ns stays true with 5.8 ns of margin instead of 8 (docs/design-notes/pm1-loads-bs-delay.md) |
| N6 the search's worst residual lies between the tested offsets | the controller's search: triangular-weighted counts over 400 cycles and a final +/-1 code comparison, ready on cycle 2,500 (rtl/stiloop_cal.sv, model/search.py; docs/design-notes/controller.md); `make cal-sweep` (-14 to +15 nA in 0.05 nA steps at the four corners, recorded); the sweep's worst point (9.65 nA) kept in the cal bench as the project rows residual_swept and its stretch | met: the sweep's worst residual is the trim table's own best at every corner (-0.525 / +0.588 / +0.583 / -0.488 nA), within the 0.8 nA stretch at all 2,324 points (docs/design-notes/calibration.md); in the CI run of bc0d893 residual_swept -0.53 ... +0.59 nA, residual -0.50 ... +0.56 nA over the 32 samples, ready on cycle 2,500 |
| N7 make setup needs a Python that lets pip install into it | the Makefile makes build/venv with python3 -m venv and runs every Python step from it; .ci/run installs python3-venv when ensurepip is missing | met: the CI run of bc0d893 with /usr/bin first on PATH (the system's python3) and an empty HOME, green |
| P5 section 9 adds CI cost to a CI over its budget | each whole-circuit bench prints its CPU seconds per simulated cycle; `make cost` (40 cycles, before the new extraction entered CI); `make offset-extraction`, the recorded equivalence (docs/design-notes/benches.md sections 11 and 12) | measured, still over the budget (signoff/pending, ci_budget): CPU-s a simulated cycle before and after the new extraction: make cost 9.94 and 11.07 (INT2 and the comparator from schematics, then drawn; one machine, beside other runs); offset 4.3-5.6 in the run of a621525 (191-248 s for 44 cycles, INT1 alone extracted) and 4.71-6.33 in the run of bc0d893, step 4.7-5.0 (1,142-1,226 s for 244 cycles) and 5.20-5.57, cm 6.08-6.53 and power 6.28 in the run of bc0d893 (the cycle counts of a621525's are derived from its CPU seconds; it printed no figure a cycle); the equivalence holds (0.013 nA at worst over 8 samples at typical), but the offset's runs keep every drawn cell extracted (signoff holds a row to the extracted netlists); CI 326.7 CPU-minutes and 50.1 minutes on 8 cores (bc0d893), 245.8 and 38.8 (9e0b393; offset 3.69-4.72 CPU-s a cycle, step 4.01-4.32, cm 4.60-4.84, power 4.29) |

## Runs

The clean-clone run behind the README's results and the datasheet's figures: `.ci/run` in a
clean clone of commit 9e0b393 with an empty HOME and /usr/bin first on PATH, 2026-12-26: 204
tests passed, SIGNOFF PASS for signoff/comp.toml, int1.toml, int2.toml and stiloop.toml (26 of 26
rows met, faults 4 of 4; int1's 2 of 2 and comp's 1 of 1), 38.8 minutes on 8 cores and 245.8
CPU-minutes (offset 98.3, step 71.2); make offset-model after it: 32 of 32 within 0.05 nA, the
worst 0.046 nA. Its trim has each row's TopVia1 wholly inside TopMetal1 (tests/test_layout_vias.py);
against the run of bc0d893, below, the step and offset rows read the same to the digits printed,
the cm rows within 0.05 mV, the cal residuals within 0.02 nA, the trim's largest |DNL| within
0.001 LSB, and the model's SNDR moved by up to 1.6 dB (80.41-81.89 dB against 80.62-82.72).

The clean-clone run behind the N rows and P5: `.ci/run` in a clean clone of
commit bc0d893 with an empty HOME and /usr/bin first on PATH, 2026-12-25: 201 tests passed, SIGNOFF PASS for signoff/comp.toml, int1.toml, int2.toml and stiloop.toml (26 of 26 rows met, faults 4 of 4; int1's 2 of 2 and comp's 1 of 1), 50.1 minutes on 8 cores and 326.7 CPU-minutes, the machine otherwise idle; make offset-model after it: 32 of 32 within 0.05 nA. The same on commit 19a49e2 (docs, plots
and the plot scripts after bc0d893): green, every value of signoff/stiloop.toml's values.csv
equal to bc0d893's, 43.0 minutes and 271.5 CPU-minutes (offset 110.9, step's chains 74.1); the
two runs' CPU time differs by 17% on the same benches and values, with the machine otherwise idle
in both. Before it,
the same on commit 598d280 (the circuits the same) ran every row and failed only in
signoff/stiloop.toml's faults: the two planted faults on INT2's drawn cells rebuilt the GDS but
not the merged extraction that the benches simulate, and signoff refused the stale netlist as no
extraction of the patched cell (26 of 26 rows met, 51.4 minutes, 329.5 CPU-minutes; its figures
equal to bc0d893's  to the last digit). Fix: those faults build with `make extracted`; each was run by
hand on the patched tree first (pm_ota2 6.4-13.2 deg, sndr 50.9-53.3 dB: both caught). The runs
of a621525 and before, below, had INT1 alone drawn.

The clean-clone run behind the M rows and R9: `.ci/run` in a clean clone of commit
a621525 with an empty HOME, 2026-12-24: 149 tests passed, SIGNOFF PASS for signoff/int1.toml (DRC,
LVS and pex 4 of 4 cells, int1's top cell among them; spec 3 of 3 rows; faults 2 of 2) and for
signoff/stiloop.toml (25 of 25 rows met, faults 3 of 3), 34.8 minutes on 8 cores and 258
CPU-minutes, the machine otherwise idle (R9, M1-M7). The same on commit b99c80d (docs, plots and the pending text after a621525), the same day: green, SIGNOFF PASS for both, every value of both configurations' spec/values.csv equal to a621525's, 41.3 minutes and 302 CPU-minutes. A clean-clone run of e05b72c the same day
(before the clkgen and block-run mends) failed: at ff_1p32V_m40C sample 5 the offset run found no
strobe in cycle 4 and the cal run lost one char_ota figure (docs/design-notes/comp-clkgen.md and
calibration.md); 20 of its 25 rows passed. The landing CI of 20e129a failed in
signoff/int1.toml's faults (docs/design-notes/layout.md, failure 7). Before these: `.ci/run` in a
clean clone of commit c605469 with an empty HOME: 133 tests passed, SIGNOFF PASS for both, 55.6
minutes and 347 CPU-minutes (R1, R2, R4, R7). The same on commit 96e3ccc (docs, plot labels and a
test after c605469), the same day: green, SIGNOFF PASS for both, every value of its
spec/values.csv equal to c605469's, 46.5 minutes and 284 CPU-minutes; and on commit 8c51f05 (a
comment after it): green, SIGNOFF PASS for both, the same values, 42.9 minutes and 261
CPU-minutes. The cal tables of docs/design-notes/calibration.md are from `make cal` at each corner
on commit 157a3a0 (the same figures as the CI run of c605469 to the last digit where both printed
them).

Earlier runs:

All from the project root, schematic, on 2026-12-23:

- `signoff sim signoff/stiloop.toml pm1 pm2 noise --corner tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C`
  (earlier in the day; pm2 rerun at tt_1p20V_27C after DAC2's enables moved to the top level:
  76.9 / 72.3 deg, unchanged);
- `signoff run signoff/stiloop.toml` in the working tree (step and offset back in the
  configuration, before the decision check stepped back a cycle): 30.4 minutes on 8 cores, 168.5
  CPU-minutes, with little else on the machine; every step and offset run completed but
  ss_1p08V_85C sample 8 (docs/design-notes/benches.md section 8);
- `.ci/run` in a clean clone of commit ef595d0 (the circuit as committed) with an empty HOME:
  45 tests passed, SIGNOFF OPEN, 41.1 minutes and 227.5 CPU-minutes with the machine to itself
  (schematic: before INT1 was drawn);
- `.ci/run` in clean clones of commits 416ac63 (with the controller's bench and flow) and 39fd2e2
  (with the model's sndr bench and agreement too): green, 60.6 minutes and 220.0 CPU-minutes, and
  55.8 minutes and 225.1 CPU-minutes (the two overlapped for 20 minutes), the transistor
  figures unchanged;
- `.ci/run` in a clean clone of commit d89df06 (INT1 drawn and simulated from its extraction,
  the common-mode mend in) with an empty HOME: 48 tests passed, SIGNOFF PASS for int1.toml and
  SIGNOFF OPEN for stiloop.toml, 58.8 minutes and 241 CPU-minutes, the machine otherwise
  running little simulation; the figures of R3, R6, R8, R9, R10, L1, L4 (CI figures), L6 and
  the second review's case come from its logs;
- `.ci/run` in a clean clone of commit 3d2a852 with an empty HOME: 45 tests passed, SIGNOFF
  OPEN; 38.5 minutes and 220 CPU-minutes, with two other simulation jobs on the same 8 cores all
  the time (its step runs took 20.3-22.1 CPU-minutes, against 15.5-18.0 in the quieter run above,
  see R9);
- `signoff sim benches/blocks.toml restart --corner tt_1p20V_27C` (L1), clkgen_char at the four
  corners (L5, L6), int1_packet and int2_step at tt_1p20V_27C after the trim and DAC-drive
  changes; the solver trials of docs/design-notes/benches.md sections 3, 4, 6 and 8 on scratch
  copies of piece decks (not kept);
- block benches not rerun since the first landing: comp_char, tgate_char, and int1_packet and
  int2_step at the three corners other than tt_1p20V_27C.

Runs for L3, L7 and L10, from the worktree root, schematic, on 2026-12-23, one bench at one
corner at a time (CORNER each of tt_1p20V_27C, ss_1p08V_85C, ss_1p08V_m40C, ff_1p32V_m40C):

- `signoff sim signoff/stiloop.toml pm1 --corner CORNER --out build/l3/pm1_CORNER` and
  `signoff sim signoff/stiloop.toml noise --corner CORNER --out build/l3/noise_CORNER`;
  `signoff sim benches/blocks.toml int1_packet --corner tt_1p20V_27C --out build/l3/int1_packet_tt`
  (after the OTA1 port change; the other three corners not rerun);
- with the comparator load and the 7 kOhm nulling resistors:
  `signoff sim signoff/stiloop.toml pm2 --corner CORNER --out build/l10/pm2_CORNER` and
  `signoff sim benches/blocks.toml int2_step --corner CORNER --out build/l10/int2_step_CORNER`;
  `signoff sim benches/blocks.toml tgate_char --corner CORNER --out build/l10/tgate_CORNER`;
- with 14 kOhm: the same pm2 and int2_step commands into build/l7/; a 10 kOhm trial on a copy
  (build/l7/try10k: pm2 at the four corners, int2_step at ss_1p08V_m40C); the planted fault on a
  patched copy (build/l7/faultcopy, pm2 at the four corners). `signoff run signoff/stiloop.toml
  --only faults` was started and stopped after 10 minutes without a result (too long for this
  check), so the fault was checked on the copy instead.

Runs for L4, from the worktree root (main's cells from a copy of the repository outside it,
commit 4590699), schematic with INT1's cells extracted in the whole-circuit benches, on
2026-12-23, four corners each unless named: `signoff sim signoff/stiloop.toml cm` (build/a0_cm,
build/main_cm, and each mend alone in build/va_cm, build/vb_cm, build/vc_cm); `signoff sim
benches/blocks.toml int2_step comp_char` (build/a0_blocks, build/main_blocks, and the parts in
build/va_blocks, build/vb_blocks, build/a1_blocks, build/a2_blocks, build/b1_blocks,
build/b2_blocks); comp_char with 8 and 32 mismatch samples at ss_1p08V_85C (build/a0_compmc, build/main_compmc,
build/a0_compmc32, build/main_compmc32); pm2 (build/a0_pm2); step at tt_1p20V_27C (build/a0_step,
build/main_step); power at tt_1p20V_27C (build/a0_power); offset with 2 samples a corner
(build/a0_offA, build/a0_offB); int2_step, comp_char and pm2 at the four crossings
(build/a0_cross). Not rerun: pm1 and noise (no cell of theirs changed), the step at the other
three corners, the offset row's 8 samples a corner.

Runs for R1 and R2 (the controller; model, RTL in Icarus 13.0 with cocotb 2.1.0, no corners),
on 2026-12-23, each in a copy of commit d4f5312 made with `git archive`:
`signoff sim signoff/stiloop.toml ctrl --out build/ctrl` on the clean copy (failures 0, checks
677, unknown outputs 0, 18.6 s), and the same command on a copy with
tests/faults/cal_trim_msb_not_inverted.patch applied by `patch -p1` (failures 131, checks 677,
unknown outputs 0, 19 s). `signoff validate signoff/stiloop.toml` accepts the fault's entry (it
runs no check). The same bench with Debian 13's Icarus 12.0 (/usr/bin/iverilog and vvp first on
PATH, `python3 tb/run.py`, on the working tree of commit 7dcb035, whose RTL, bench and model are
those of d4f5312): failures 0, checks 677, unknown outputs 0.

Second review of the plan: the cases are entered in this table, the project's review table
(docs/); the case above held for the plan: a reading with nominal constants can pass a part of
up to 16.5 nA at the slow corners.
