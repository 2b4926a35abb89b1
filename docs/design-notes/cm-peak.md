# The output common modes' switching glitch (design review L4)

The cm rows read each integrator's output common mode against vcmo at the end of each phase of
cycles 16-32 and pass. Read over every time point of the same cycles (cm bench, int1_cm_peak_mv
and int2_cm_peak_mv), the clean-clone CI run of commit ef595d0 gave peaks of 10.1-25.7 mV (INT1)
and 24.7-35.6 mV (INT2) at the four corners, against the rows' 20 mV: glitches of a few to a few
tens of ns at the clock edges, gone long before each phase ends.

All runs below were made on 2026-12-23 on the cells named, schematic but for INT1's three drawn
cells (ota1, int1sc, trim), which the whole-circuit cm bench simulates extracted (their layout
keys in signoff/stiloop.toml). The "before" runs are of main's cells (commit 4590699) in a copy
of the repository outside it; run folders are under build/ of the working tree.

    signoff sim signoff/stiloop.toml cm --corner CORNERS --out build/X_cm        # whole circuit
    signoff sim benches/blocks.toml int2_step comp_char --corner CORNERS --out build/X_blocks

## Cause: three glitches, each its own

The cm bench's waveforms (cm.wave), split by where in the cycle the peak falls (main's cells):

| where in the cycle | what switches | INT1 peak, mV | INT2 peak, mV |
|---|---|---|---|
| 0-30 ns after either clock edge | the comparator's strobe (rise before phi1, fall at the end of phi1) | 4-9 | 14-35 |
| 30-200 ns after the mid-cycle edge | phi2d: DAC1's and DAC2's bottom plates swap reference, C_s2 dumps | 5-40 | 13-34 |

(Over tt_1p20V_27C, ss_1p08V_85C, ss_1p08V_m40C and ff_1p32V_m40C; the glitches recur every
cycle. At ff_1p32V_m40C the phi2d edge itself falls within 30 ns of the mid-cycle clock edge.)

1. **The comparator's kickback.** Each strobe edge kicks some 2-4 fC a side into the comparator's
   inputs (comp_char: 2.3-3.9 mV onto 1 pF) in the same direction on both: common mode. x2 is
   held in phi1 only by OTA2's common-mode loop (2-4 MHz), so it sits on x2 for tens of ns:
   INT2's peak in the 0-30 ns windows, 14-35 mV; int2_step's cm_err_strobe_mv 12.8-31.7 mV.
2. **DAC1's bottom-plate swap.** At phi2d one side of DAC1 (586 fF) rises 0.6 V to vrefp through a
   3 um PMOS switch and the other falls to vrefn through a 1 um NMOS switch. The two transfers of
   352 fC do not run at the same speed, so for about 15 ns the summing nodes take a common-mode
   charge: at ss_1p08V_m40C their common mode dips 39 mV and x1's 40 mV, every cycle. The mend
   that gives both sides one time constant, set by a resistor in each reference line, removes
   it (below).
3. **DAC2's bottom-plate swap** does the same on INT2's summing nodes (90 fF, the same switch
   pair): INT2's phi2d glitch, up to 37 mV in int2_step at ss_1p08V_m40C. C_s2's dump at the
   same edge moves each summing node by up to 0.12 V (their common mode by 28 mV; a scratch copy
   of int2_step at ss_1p08V_m40C, main's cells), but slowing it alone did not help (below).

The end-of-phase errors (what the rows read) did not move in any run below: 1.1-6.2 mV for INT1
and 2.0-4.5 mV for INT2.

## Attempt 1: the three mends together, and each alone

The three mends, each at its cause:

- (a) comparator (cells/comp.spice): a dummy copy of each input device with its drain and source on
  the strobe, so that each strobe edge takes out of the dummy the gate charge that it puts into
  the pair; and 120 kOhm of rhigh between x2 and each input gate, so that what is left meets on
  the gate node and reaches x2 spread over a few ns.
- (b) INT2 (cells/int2.spice): rhigh in series with C_s2's bottom plates (60 kOhm) and DAC2's
  (238 kOhm, at typical), so that both sides of DAC2 move with the same time constant (21 ns),
  whichever switch carries them.
- (c) top level (cells/stiloop.spice): rhigh of 24 kOhm in each reference line to both DACs, so
  that DAC1's two sides (and DAC2's) move with a time constant of 14 ns set by the line.

The rhigh values were read from the kit's model in a scratch operating-point run at each corner:
37 squares 53-88 kOhm, 74 squares 105-175 kOhm, 147 squares 208-347 kOhm, 14.7 squares 21-35
kOhm (ff_1p32V_m40C to ss_1p08V_m40C).

Whole circuit, cm bench (cm_peak_mv, every time point of cycles 16-32; cm_err_mv, the rows'
reading at the end of each phase), INT1 / INT2 in mV:

| cells | run | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| main | build/main_cm | 16.68 / 29.20 | 38.59 / 24.41 | 40.03 / 34.25 | 8.25 / 35.36 |
| main + (a) | build/va_cm | 16.65 / 22.38 | 38.45 / 22.47 | 39.82 / 33.55 | 8.27 / 22.45 |
| main + (b) | build/vb_cm | 16.87 / 29.19 | 38.29 / 24.41 | 39.56 / 20.73 | 8.09 / 35.35 |
| main + (c) | build/vc_cm | 7.46 / 29.19 | 9.72 / 24.40 | 7.24 / 20.72 | 8.04 / 35.35 |
| (a) + (b) + (c), kept | build/a0_cm | **7.36 / 12.56** | **10.14 / 12.69** | **7.19 / 12.29** | **8.13 / 13.00** |
| end-of-phase, kept | build/a0_cm | 2.82 / 3.10 | 6.18 / 4.48 | 4.29 / 3.30 | 1.42 / 2.04 |
| end-of-phase, main | build/main_cm | 2.82 / 3.11 | 5.99 / 4.49 | 4.30 / 3.30 | 1.12 / 2.06 |

INT1's "before" peaks at the slow corners (38.6 and 40.0 mV) are larger than the 22.5 and 25.7 mV
of the CI run of ef595d0: that run simulated INT1 as schematic, these the extracted cells.

INT2 alone (int2_step: references and vcmo through 100 Ohm, so the line resistors of (c) are not
in it), cm_err_mv over the whole waveform from cycle 8 / cm_err_strobe_mv, mV:

| cells | run | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| main | build/main_blocks | 28.2 / 24.0 | 25.6 / 16.8 | 37.1 / 12.8 | 33.3 / 31.7 |
| main + (a) | build/va_blocks | 21.6 / 7.4 | 25.1 / 8.3 | 36.1 / 6.5 | 20.9 / 6.8 |
| main + (a), dummies only | build/a1_blocks | | | | 21.2 / 21.2 |
| main + (a), resistors only | build/a2_blocks | | | | 26.4 / 13.4 |
| main + (b) | build/vb_blocks | 28.2 / 24.1 | 23.5 / 16.9 | 20.0 / 12.8 | 33.4 / 31.7 |
| (a) + (b) without DAC2's resistors | build/b1_blocks | 28.6 / 7.4 | 30.2 / 8.3 | 38.2 / 6.5 | 27.8 / 6.8 |
| (a) + (b) without C_s2's resistors | build/b2_blocks | 9.1 / 7.4 | 9.3 / 8.3 | 6.5 / 6.5 | 9.4 / 6.8 |
| (a) + (b), kept | build/a0_blocks | 7.6 / 7.3 | 8.3 / 8.3 | 6.5 / 6.5 | 7.4 / 6.8 |

What each does:

- (a) takes the strobe glitches off x2 (INT2 in the edge windows 5-13 mV, from 14-35); the
  dummies and the resistors each do only part of it (21.2 and 13.4 mV at ff_1p32V_m40C in
  int2_step, 6.8 mV together). It does nothing for INT1.
- (c) takes INT1's phi2d glitch from 5-40 mV to 4-10 mV, and INT2's phi2d glitch from 13-34 to
  5-10 mV (DAC2's edges slow with the lines too).
- (b) mends INT2's phi2d glitch in INT2 itself, where the references are stiff: in int2_step
  DAC2's resistors take it from 36.1 to 6.5 mV at ss_1p08V_m40C; C_s2's resistors without
  DAC2's make it worse (38.2 mV), and beside DAC2's they take off 0.9-2.0 mV (9.1 / 9.3 / 9.4 to
  7.6 / 8.3 / 7.4 mV at tt_1p20V_27C / ss_1p08V_85C / ff_1p32V_m40C; 6.5 mV at ss_1p08V_m40C
  either way). In the whole circuit (c) already does most of it: INT2's phi2d window reads
  8.2 / 10.0 / 9.0 / 5.4 mV with (c) alone and 8.5 / 7.3 / 7.3 / 3.8 mV with all three. Kept, so
  that INT2 holds its common mode on its own bench, where its references are stiff.

All three are kept. Peaks with them: INT1 7.19-10.14 mV, INT2 12.29-13.00 mV, within 20 mV at the
four corners; the end-of-phase figures moved by at most 0.3 mV. The mend met at the first
attempt; no second was needed.

## What they cost

- Comparator (comp_char, build/a0_blocks against build/main_blocks): 1 mV decided in 0.90 /
  1.62 / 2.30 / 0.56 ns at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C, from 0.85
  / 1.51 / 2.09 / 0.53 ns (budget 10 ns); kickback onto 1 kOhm and 1 pF at most 1.24 mV a side,
  from 3.88; supply current 0.009-0.042 uA, from 0.009-0.035. Offset at ss_1p08V_85C over 32
  mismatch samples: sigma 6.96 mV, -14.0 to 11.0 mV (build/a0_compmc32), against 5.68 mV, -8.8 to
  11.2 mV for main's cell (build/main_compmc32); over 8 samples 6.37 against 5.14 mV
  (build/a0_compmc, build/main_compmc). The added devices change the draws, so the samples are
  not the same parts. 3 sigma is 21 mV against the 30 mV budget. The rise, about 4 mV in
  quadrature, fits a dynamic offset: a dummy's channel charge need not match its pair device's,
  and with the gate node behind 120 kOhm that difference sits on the gates while the latch
  decides. The loop divides the comparator's offset by both integrators' gains. The dummies
  load the strobe with 15-16 fF each while phic is low, 5.5 fF while high (scratch AC run).
- pm2 (build/a0_pm2; INT2's phi2 network with the comparator): DM 102.3 / 101.7 / 108.6 / 104.0
  deg, CM 79.1 / 79.2 / 85.0 / 79.1 deg at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C /
  ff_1p32V_m40C, against 89.9 / 93.5 / 108.6 / 89.9 and 79.0 / 79.1 / 84.8 / 78.9 deg before
  (README); DM crossover 5.2-10.7 MHz.
- int2_step: gain_s2, g, the steps, settle_err_mv (under 1 uV) and the end-of-phase error are
  the same to the digits printed. C_s2's worst-case settling time constant grows from 91 to
  about 135 ns (0.1% in about 0.95 us of the 1.95 us phase).
- Step at tt_1p20V_27C (`signoff sim signoff/stiloop.toml step --corner tt_1p20V_27C`):
  59.5722 nA with the mends (build/a0_step: 24 pieces, 1 restart, 1405 s of CPU for the 956 us,
  1.47 s a simulated us), 59.5723 nA on main's cells (build/main_step: 35 pieces, 12 restarts,
  1452 s), both within 60 +/- 3 nA, both with other runs sharing the machine. The mends do not
  slow the solver; INT1's largest swing a side (x1_peak_mv) reads 157.1 mV, from 172.2.
- Power at tt_1p20V_27C (build/a0_power): 0.1259 mW (0.126 in the CI run of ef595d0).
- Offset row, 2 mismatch samples a corner (`signoff sim signoff/stiloop.toml offset --samples 2`,
  build/a0_offA and build/a0_offB): offset_na 4.75-4.97 / 4.72-4.98 / 4.74-4.98 / 5.30-5.51 nA
  at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C with 5 nA of dark current
  (+/-15 nA), against 4.86-5.06 / 4.86-5.06 / 4.82-5.08 / 5.39-5.64 nA over 8 samples in the CI
  run of ef595d0 (INT1 as schematic there).
- Crossings (benches/crossings.toml, build/a0_cross): int2_step's whole-waveform peak 6.4-10.5 mV
  (23.5-33.4 before), pm2 93.4-114.8 deg DM and 72.7-86.4 deg CM, comp_char 1 mV decided in
  0.52-1.66 ns (docs/design-notes/crossings.md).
- noise: the noise bench simulates OTA1 and INT1's network alone, which none of the three mends
  touches; not rerun. The comparator's input resistors add about 0.45-0.5 mV rms of kT/C on its
  gate nodes, referred to the comparator's input, where the loop divides it as it divides the
  comparator's offset.
- pm1: INT1's cells are unchanged; not rerun.
