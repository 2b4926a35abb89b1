# INT1 design notes (OTA1, trim, INT1)

Failures met while the block was designed, each with the run that showed it, its cause and its
fix. Every figure is from the schematic (cells/ota1.spice, cells/trim.spice, cells/int1.spice) unless it says extracted,
simulated with `signoff sim signoff/stiloop.toml BENCH (pm1, noise) or benches/blocks.toml BENCH (int1_packet) --corner CORNER` from the project root.

## 1. PMOS currents 46% high: bias mirror at the wrong Vds

- Run: `signoff sim signoff/stiloop.toml pm1 --corner tt_1p20V_27C`, first cut, schematic.
- Seen: tail 58 uA against 40 uA designed, top sources 13.9 uA against 10 uA; the DC stand-in
  at the outputs carried 9.3 uA a side of common-mode current (cascode branch 4.6 uA against
  the top source's 13.9 uA), more than the CMFB's whole share of the sinks.
- Cause: the NMOS mirror that feeds the PMOS reference diode sat at Vds = 0.78 V against its
  diode's 0.26 V. The sg13_lv NMOS has a low output resistance (gm/gds of 17-40 for L from 0.5
  to 4 um), so its current rose by about 46%.
- Fix: wide-swing cascoded mirrors. ib is sunk in a cascoded diode (XMBC0/XMB0), so the diode
  works at the folding sinks' Vds; the NMOS mirror that feeds the PMOS reference is cascoded in
  the same way; the PMOS reference diode is cascoded so that it works at the top sources' Vds.
  The NMOS cascode bias vcn comes from a resistor-fed stack (two rhigh resistors and a diode)
  that needs no other bias to start, so the cascoded loop cannot stay at zero current. The tail
  (Vds about 0.5 V) then still ran about 7% high: it has 15 units, not 16. Result: the stand-in's
  common-mode current is -0.27 uA (tt_1p20V_27C), -0.59 uA (ss_1p08V_85C and ss_1p08V_m40C) and
  +0.22 uA (ff_1p32V_m40C) a side, against the 5 uA cascode branch (pm1, cm_standin_ua).

## 2. A0 51 dB against 60 dB: NMOS output resistance

- Run: pm1 at tt_1p20V_27C, after fix 1, schematic: a0_db = 51.1 (L = 1u sinks, L = 0.5u
  cascodes, 10 uA cascode branch).
- Cause: the folding node's conductance is set by the NMOS sinks (gds 16 uS at 20 uA for L = 2u
  near Vds 0.2 V), and the NMOS cascode's gm/gds is only 20-40; the NMOS side's output resistance
  (gm4 ro4 ro_fold) is about 50 times lower than the PMOS side's. A folded cascode's gain here is
  (gm1/I1) (I1/I_sink) V_A,sink (gm4 ro4), independent of the current level.
- Fix: sinks L = 2u (same Vdsat, wider), NMOS cascodes L = 4u, cascode branch 5 uA (so that
  I1/I_sink = 0.8). Result (pm1): a0_db 59.7 / a0_swing_db 59.1 at tt_1p20V_27C; 61.2 / 60.6 at
  ss_1p08V_m40C (the corner the budget names); 62.6 / 62.7 at ff_1p32V_m40C; 57.3 / 51.4 at
  ss_1p08V_85C. Still open: 60 dB at every corner and at the swing edge when hot needs a gain
  boost of the NMOS cascodes (a PMOS-input auxiliary amplifier a side); the leak it leaves,
  C_sw/(A0 C_int1) = 0.99/(740 x 6.5) = 2e-4 a cycle at 57 dB, puts the NTF zero near 8 Hz,
  far below the 0.8-1.2 kHz band.

## 3. pm1 operating point: the CMFB control node rested on leakage

- Run: pm1 at ss_1p08V_m40C with rst low, schematic.
- Seen: cmc 51 mV below vbn, so the CMFB half of the sinks carried 2 uA instead of 10 uA and the
  stand-in carried 7.8 uA a side: the small-signal loop was taken at the wrong currents.
- Cause: the SC CMFB's control node has no DC path; in a static .op it sits where the off preset
  switch's leakage meets the gate leakage of the XM3c devices, which moves with temperature.
- Fix: the pm1 and noise benches hold rst high for the analysis, so that the preset switch sets
  cmc = vbn, the state that the preset and the refresh give it in operation. The preset switch
  only loads the common-mode node, so the differential loop is unchanged; cmc_minus_vbn_mv is
  printed. A common-mode loop test at the output break was tried and removed: the CMFB's sense
  caps sit on the OTA side of the break, so that test did not break the CMFB loop (it read 0.01);
  section 5 breaks it at cmc instead.

## 4. Output common mode 45 mV off during rst at ss_1p08V_m40C

- Run: `signoff sim benches/blocks.toml int1_packet --corner ss_1p08V_m40C` (code 00000), with
  one kit tgate a side from x1p/x1n to vcmo, schematic.
- Seen: during rst the outputs' common mode sat 45 mV below vcmo; after release it took 12 cycles
  to come within 12 mV and ended 10 mV low (cm_err_mv 41 over cycles 5-22).
- Cause: vcmo = 0.54 V is in the tgate's dead zone at that corner (91 kOhm, tgate_char), and OTA1's
  common-mode current during rst (-0.6 uA, fix 1's residue) flows through it; the CMFB's sense
  caps were then preset to the wrong charge. The remaining 10 mV came from the refresh switches'
  charge (about 0.5 fC) on a 100 fF refresh cap and from a CMFB gain set by 5 uA of sink.
- Fix: eight tgates in parallel a side on the outputs' reset (about 11 kOhm at the dead zone);
  Cs 400 fF and Cr 200 fF; the CMFB half of the sinks 10 uA (2 units of 5). Result: see the
  int1_packet table below.

## 5. OTA1's common-mode loop had no stability run (design review of the first landing, L3)

- Seen (by reading): pm1 held rst high, so the CMFB control node cmc sat on the preset switch
  and no run measured the common-mode loop that the SC CMFB closes through its sense caps; the
  comment beside the sense caps put the XM3c gates at 0.4 pF.
- Run: `signoff sim signoff/stiloop.toml pm1 --corner CORNER` at the four corners, schematic,
  with the loop broken at cmc: OTA1's CMFB control node is now two ports of cells/ota1.spice
  (cmc, the sense and refresh caps and the preset switch; cmcg, the gates of XM3cp/XM3cn),
  joined by the instance in cells/int1.spice and benches/noise.sp and by a test source in
  benches/pm1.sp. Double injection as for the differential loop, rst low, the CMFB static in
  phi1 (sense caps only) and in phi2 (refresh caps joined in parallel), INT1's network of the
  differential runs, cmc's sense side held at vbn by a 1e12 H stand-in.
- Result: met at every corner, the worse phase is phi2 (more of the output common mode reaches
  the sink gates: 1.2 pF of sense and refresh caps against 0.8 pF of gates, 0.8 against 0.8 in
  phi1): pm_cm_deg 60.8 / 68.4 / 74.4 / 55.7 deg at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C
  / ff_1p32V_m40C (project row pm_ota1_cmfb, at least 55). The margin at ff_1p32V_m40C is 0.7 deg:
  the fold nodes' pole (near 20 MHz, XM4's gm on about 1 pF) sits just above the 12.1 MHz
  crossing. No mend was made (the row is met); with the extracted wiring on cmc and the fold
  nodes the margin will move, and a kit capacitor from cmc to vss (lowering the divider and the
  crossing) is the first lever if it falls short. The XM3c gates measure 0.78-0.85 pF
  (cmc_gate_ff), not 0.4; the comment in cells/ota1.spice is corrected. The differential pm1 row
  and the noise row are unchanged (no device changed), and int1_packet at tt_1p20V_27C, rerun
  after the port change, gave the same figures as before it (packets 349.63 / 350.32 fC, code0
  -0.008 nA, cm_err 4.79 mV).

## 6. OTA1's common-mode margin at ff rested on cmc's wiring (design review M4)

- Run: `signoff sim signoff/stiloop.toml pm1 --corner tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C
  --schematic -j 3` and `signoff sim benches/crossings.toml pm1 --corner
  ss_1p32V_m40C,ff_1p08V_85C,ss_1p08V_85C_bcs,ff_1p32V_m40C_wcs -j 3` (schematic; the crossings
  configuration has no layouts), commit d56c64c.
- Seen: pm_cm_deg 59.2 / 66.4 / 75.5 / 54.6 deg at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C /
  ff_1p32V_m40C on the schematic, crossing 12.2 MHz at ff_1p32V_m40C; at the crossings 69.0 /
  56.5 / 63.2 / 56.3 deg at ss_1p32V_m40C / ff_1p08V_85C / ss_1p08V_85C_bcs / ff_1p32V_m40C_wcs.
  The extraction read 57.2 deg at ff_1p32V_m40C (the CI run of c605469) only because cmc's
  wiring (68 fF) lowered the crossing to 10.8 MHz.
- Cause: the loop crossed on a steep stretch of its phase. At ff_1p32V_m40C (a scratch copy of
  the pm1 deck that also writes its node voltages) the loop's phase falls from -85 deg at 2.5 MHz
  to -121 deg at 10 MHz and then flattens (-130 deg at 25 MHz); of it, the path from the sink
  gates to the fold nodes falls by about 20 deg from 4 to 10 MHz with a peak of about 6% in its
  magnitude near 4 MHz, while the fold node to the output stays near -80 to -86 deg. Scratch
  runs that each added 0.8 pF of MIM to one bias node moved ff_1p32V_m40C's margin by +1.9 deg
  (vbp to vdd), -2.2 deg (vcp to vdd) and +3.2 deg (vcn to vss, which follows the fold nodes'
  common mode by 30% above 1 MHz): no bias node alone is the lag, and its source was not
  pinned down further.
- Fix: the crossing moved below that stretch by design. Load caps Cp, four MIM of 16u square
  (387 fF each, 1.55 pF) from cmc to vss, lower the divider from the outputs' common mode to the
  sink gates from 1.2 / 2.06 pF to 1.2 / 3.61 pF in phi2 (0.8 / 1.66 to 0.8 / 3.21 in phi1);
  the crossing at ff_1p32V_m40C falls from 12.2 to 8.2 MHz. Scratch runs (schematic,
  ff_1p32V_m40C) chose the size: Cp of 0.40 / 0.80 / 1.20 pF (one cap) and 1.60 pF (four) gave
  56.6 / 58.9 / 61.4 / 64.1 deg; halving the CMFB's share of the sinks (one unit of five instead of two, the
  sink split) gave 62.3 deg but halves the sinks' gm on cmc, so the common-mode error that a
  current imbalance leaves after each refresh (the imbalance over that gm) doubles; Cp leaves
  that steady error as it was. The differential loop does not see cmc (pm_deg the same to the
  last digit printed).
- Cost: Cp divides the control node's swing, so just after rst releases cmc, before the refresh
  has moved the charge, the output common mode carries the imbalance over gm times the inverse
  of the divider (about 4 instead of 2): int1_packet's cm_err_mv, the largest error over cycles
  5-22 (the first just after release), reads 6.55 / 13.03 mV at tt_1p20V_27C / ss_1p08V_85C
  against 4.85 / 8.57 mV at d56c64c (`signoff sim benches/blocks.toml int1_packet --corner
  tt_1p20V_27C,ss_1p08V_85C -j 2`, schematic, run in an archive copy of that commit). The
  whole-circuit cm row (cycles 16-32) reads as before (below): the refresh has moved the excess
  out by then.
- Result (commit 6e0bb4f):

| run | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| pm_cm_deg, schematic (before: 59.2 / 66.4 / 75.5 / 54.6) | 71.0 | 79.4 | 86.7 | 63.7 |
| pm_cm_p1_deg, schematic | 79.2 | 86.9 | 95.9 | 71.7 |
| ugb_cm_mhz, schematic | 6.18 | 4.76 | 7.08 | 8.19 |
| pm_cm_deg, extracted (before: 61.9 / 68.2 / 76.7 / 57.2, CI run of c605469) | 74.6 | 81.6 | 85.9 | 67.6 |
| ugb_cm_mhz, extracted | 5.46 | 4.14 | 5.87 | 7.35 |
| pm_deg, schematic / extracted | 85.3 / 85.1 | 85.9 / 85.6 | 87.5 / 87.2 | 84.8 / 84.6 |
| cmc_gate_ff, schematic / extracted | 813 / 879 | 789 / 850 | 804 / 870 | 859 / 932 |

  Schematic rows from the first command above; extracted rows from `signoff run
  signoff/int1.toml -j 3` (SIGNOFF PASS; pm1 with OTA1, int1sc and trim extracted) and the same
  figures from `signoff sim signoff/stiloop.toml pm1 --corner (the four) -j 3` (row
  pm_ota1_cmfb met, 67.6 deg at worst). The worse phase is still phi2. With Cp the extracted
  wiring on cmc (85 fF) is 2.6% of the node's 3.3 pF in phi1, and the extraction reads 2.2-3.9
  deg above the schematic (0.8 deg below it at ss_1p08V_m40C).

  Crossings (second command above, schematic):

| corner | pm_deg | pm_cm_deg (before) | ugb_cm_mhz | a0_db |
|---|---|---|---|---|
| ss_1p32V_m40C | 85.4 | 82.7 (69.0) | 6.67 | 62.7 |
| ff_1p08V_85C | 85.1 | 67.6 (56.5) | 5.69 | 58.5 |
| ss_1p08V_85C_bcs | 85.6 | 74.8 (63.2) | 5.40 | 57.9 |
| ff_1p32V_m40C_wcs | 85.0 | 67.3 (56.3) | 7.44 | 63.2 |

  Other rows, commit 6e0bb4f: noise at tt_1p20V_27C (`signoff sim signoff/stiloop.toml noise
  --corner tt_1p20V_27C`, OTA1 extracted) in_pa_rthz 0.0529, vn_ota 0.172 uV/rtHz (0.0529 with
  `--schematic`); the whole-circuit cm bench (`signoff sim signoff/stiloop.toml cm --corner
  ff_1p32V_m40C --out build/m4_cm`, INT1's three cells extracted, the rest schematic):
  int1_cm_err_mv 2.01 (CI run of c605469: 2.52), int1_cm_peak_mv 8.47 (8.74), int2 2.08 / 13.25
  (2.09 / 13.25), 216 CPU-s; and at ss_1p08V_85C, the row's worst corner in CI (the same command,
  `--out build/m4_cm_ss85`): 6.85 (6.88), peak 11.16 (11.37), int2 4.52 / 12.59 (4.52 / 12.64).
  int1_packet at the four corners (`signoff sim benches/blocks.toml int1_packet -j 2 --corner
  tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C`, schematic): packets 349.84 / 350.19,
  349.55 / 349.61, 350.83 / 349.55, 349.26 / 351.68 fC; trim t0 steps 0.9955 / 0.9913 / 0.9936
  / 1.0004 nA, t4 -15.925 / -15.858 / -15.898 / -16.002 nA (at tt and ss_1p08V_85C within
  0.0001 nA of d56c64c's); cm_err_mv 6.55 / 13.03 / 12.03 / 3.90, sum_cm_err_mv 6.05 / 10.93 /
  6.80 / 4.76; OTA1 69.3 / 66.6 / 63.9 / 73.1 uA (at tt and ss_1p08V_85C the same as
  d56c64c's). Not run: the step, offset, power, sndr and cal benches, and the cm bench at
  tt_1p20V_27C and ss_1p08V_m40C.

## Figures (schematic)

Commands, from the project root:

    signoff sim signoff/stiloop.toml pm1 --corner CORNER --out build/l3/pm1_CORNER
    signoff sim signoff/stiloop.toml noise --corner CORNER
    signoff sim benches/blocks.toml int1_packet -j 2 --corner tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C

pm1 (locked row pm1.pm_deg >= 55):

| corner | pm_deg | ugb_mhz | a0_db | a0_swing_db | cm_standin_ua | supply_ua |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 85.4 | 2.57 | 59.7 | 59.1 | -0.27 | 73.7 |
| ss_1p08V_85C | 86.0 | 2.13 | 57.3 | 51.4 | -0.59 | 71.1 |
| ss_1p08V_m40C | 87.6 | 3.25 | 61.2 | 60.6 | -0.59 | 68.9 |
| ff_1p32V_m40C | 84.9 | 3.26 | 62.6 | 62.7 | +0.22 | 77.4 |

supply_ua is the bench's whole vdd current: OTA1 plus the 5 uA of ib from the bench source.

pm1, common-mode loop broken at cmc (project row pm1.pm_cm_deg >= 55; section 5), rerun on
2026-12-23 with the bench of that section (the differential figures above came out the same);
before the load caps Cp (section 6 has the figures with them):

| corner | pm_cm_p1_deg | ugb_cm_p1_mhz | pm_cm_p2_deg | ugb_cm_p2_mhz | pm_cm_deg | cm_dc_db | cmc_gate_ff |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 65.6 | 8.71 | 60.8 | 9.71 | 60.8 | 41.3 | 808 |
| ss_1p08V_85C | 73.6 | 7.18 | 68.4 | 8.05 | 68.4 | 25.5 | 785 |
| ss_1p08V_m40C | 80.0 | 13.43 | 74.4 | 13.71 | 74.4 | 38.7 | 803 |
| ff_1p32V_m40C | 60.1 | 10.89 | 55.7 | 12.12 | 55.7 | 42.1 | 854 |

cm_dc_db is the voltage-test loop gain at 1 Hz in phi1; cmc_gate_ff the gate capacitance of the
two CMFB sinks at 100 kHz.

noise (locked row noise.in_pa_rthz <= 0.3; an estimate, see the bench's header):

| corner | in_pa_rthz | ota_capacitive | ota_sampled | ktc_dac | ktc_trim | vn_ota_uv_rthz | C_sw (fF) |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.053 | 0.015 | 0.022 | 0.035 | 0.029 | 0.173 | 989 |
| ss_1p08V_85C | 0.062 | 0.018 | 0.028 | 0.040 | 0.033 | 0.199 | 1087 |
| ss_1p08V_m40C | 0.049 | 0.013 | 0.021 | 0.033 | 0.027 | 0.150 | 1086 |
| ff_1p32V_m40C | 0.044 | 0.013 | 0.017 | 0.029 | 0.025 | 0.151 | 892 |

Terms in pA/rtHz at 1 kHz, differential input current. OTA1's 0.15-0.20 uV/rtHz is well inside
the 0.5 uV/rtHz budget (input pair 100u/0.5u, sinks 2u long).
(The noise deck on INT1's drawn cells with OTA1's folded wideband term, design review N3: the
design note on the noise estimate.)

int1_packet:

| corner | packet_p_fc | packet_n_fc | code0_na | t0 | t1 | t2 | t3 | t4 | cm_err_mv | sum_cm_err_mv | ota1_idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 349.9 | 350.0 | -0.006 | 0.994 | 1.988 | 3.976 | 7.953 | -15.907 | 4.9 | 4.2 | 68.7 |
| ss_1p08V_85C | 349.5 | 349.6 | -0.010 | 0.990 | 1.979 | 3.959 | 7.918 | -15.834 | 8.6 | 6.6 | 66.0 |
| ss_1p08V_m40C | 350.5 | 350.0 | -0.006 | 0.992 | 1.985 | 3.969 | 7.939 | -15.876 | 11.0 | 3.1 | 63.8 |
| ff_1p32V_m40C | 350.1 | 350.6 | -0.003 | 0.999 | 1.998 | 3.995 | 7.992 | -15.986 | 3.5 | 4.6 | 72.3 |

The table is from the trim with two static selection nodes a bit. With one node a bit and one
dacdrv at the top level (benches.md section 7), int1_packet was rerun at tt_1p20V_27C only
(`signoff sim benches/blocks.toml int1_packet --corner tt_1p20V_27C`, schematic): packets
349.6 / 350.3 fC, code0 -0.008 nA, steps 0.994 / 1.988 / 3.975 / 7.951 / -15.904 nA, cm_err
4.8 mV, sum_cm_err 4.2 mV, OTA1 68.7 uA; the other three corners were not rerun.

Steps (t0..t4) in nA. Packets and steps are read with the nominal C_int1 (6.5 pF), so they are
the ratios to C_int1 that the loop sees; in absolute charge they move with the cap corner
(0.9x / 1.1x) as I_FS does. The packet is 0.4% under 351.6 fC and the steps 0.6% under their
weights (finite A0 and the summing nodes' parasitics); the -1 code (11111) reads -0.996 nA at
tt_1p20V_27C, so the DNL at the -16/+15 carry is 0.004 LSB (schematic). On the extraction the
drawn trim first read that carry at -0.12 to -0.14 LSB; as drawn now it reads -0.003 to +0.001 LSB
and its largest |DNL| over the codes 0.014-0.026 LSB at the four corners (row trim_dnl of
signoff/int1.toml on INT1's extracted top cell, clean-clone CI run of 9e0b393; design note on
INT1's layout, section "The trim's DNL"). cm_err_mv is the largest error over
cycles 5-22, the first just after rst release; at ss_1p08V_m40C the output common mode is
-7.3 mV during rst, -14.0 mV at the first phi1 after release (the reset switches' charge), and
-4.9 mV from cycle 16 on (cycle 16 from the first edge in the whole-circuit cm row).
