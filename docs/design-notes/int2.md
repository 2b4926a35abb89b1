# INT2 and OTA2: design notes

The figures of this note are from the schematics, before INT2 was drawn. The drawn cells, their
sign-off and their figures on the extraction are in the INT2 layout note (docs/design-notes/
int2-layout.md), which also closes design review L8 (the tgate's on-resistance) by a run.

Files: `cells/ota2.spice` (ota2, its CM loop open at two ports, cms and cmi, that int2 joins;
until INT2 was drawn these were ota2_core's), `cells/int2net.spice` and `cells/int2.spice`
(int2 = int2net + ota2; until INT2 was drawn int2net was in cells/int2.spice), benches
`benches/pm2.sp` and `benches/int2_step.sp`,
configurations signoff/stiloop.toml (pm2) and benches/blocks.toml (int2_step). Every figure below is from the schematic
(the cells of those configurations), run from the project root with
`signoff sim signoff/stiloop.toml BENCH (pm2) or benches/blocks.toml BENCH (int2_step) --corner CORNER`.

## Figures

pm2 (OTA2 in INT2's phi2 network loaded by the comparator, cells/comp.spice, its strobe low as
in phi2, its outputs driving a dacdrv; nulling resistors 14 kOhm; runs of 2026-12-23,
`signoff sim signoff/stiloop.toml pm2 --corner CORNER --out build/l7/pm2_CORNER`):

| corner | pm_dm_deg | pm_cm_deg | ugb_mhz | cm_ugb_mhz | a0_db | idd_ua |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 89.9 | 79.0 | 5.74 | 2.87 | 56.6 | 30.5 |
| ss_1p08V_85C | 93.5 | 79.1 | 4.25 | 2.15 | 53.9 | 29.5 |
| ss_1p08V_m40C | 108.6 | 84.8 | 8.99 | 2.95 | 57.6 | 28.5 |
| ff_1p32V_m40C | 89.9 | 78.9 | 8.52 | 4.06 | 59.8 | 31.7 |

ugb_mhz and cm_ugb_mhz are the loop-gain crossovers (DM loop with feedback factor about 0.6).
idd_ua counts OTA2's supply pin and its 5 uA bias pin (with the bench's 10 MOhm shunt). Above
90 deg the nulling zero adds phase before the crossover. The steps that led here (failures 6 and
7 below): with the comparator in place of the two-NMOS stand-in and the first cut's 7 kOhm, pm2
read 77.0 / 81.6 / 86.4 / 74.9 deg DM and 72.3 / 73.0 / 76.6 / 71.4 deg CM at tt_1p20V_27C /
ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C (build/l10/pm2_CORNER), within 0.1 deg of the
stand-in's.

int2_step (4 cycles of rst, 16 cycles, x1 = +/-0.1 V differential, bs alternating; the
comparator strobed as clkgen strobes it; 14 kOhm nulling resistors; runs of 2026-12-23,
`signoff sim benches/blocks.toml int2_step --corner CORNER --out build/l7/int2_step_CORNER`):

| corner | gain_s2 | g_mv | step_bs0_mv | step_bs1_mv | settle_err_mv | cm_err_end_mv | cm_err_strobe_mv | cm_err_mv | x2_peak_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.4984 | 53.82 | 157.35 | -57.95 | 0.0029 | 2.91 | 24.0 | 28.2 | 131.1 |
| ss_1p08V_85C | 0.4979 | 53.73 | 157.09 | -57.88 | 0.0014 | 4.15 | 16.8 | 24.8 | 132.0 |
| ss_1p08V_m40C | 0.4985 | 53.78 | 157.31 | -57.86 | 0.0006 | 3.07 | 12.8 | 36.2 | 131.3 |
| ff_1p32V_m40C | 0.4988 | 53.91 | 157.61 | -58.05 | 0.0061 | 1.93 | 31.7 | 33.3 | 130.4 |

With the comparator and the first cut's 7 kOhm (build/l10/int2_step_CORNER) every figure but the
common-mode peaks was the same to the digits shown; cm_err_strobe_mv 22.2 / 15.2 / 10.9 / 30.4
and cm_err_mv 27.3 / 22.4 / 26.0 / 31.6 mV in the same corner order. With the stand-in (first
landing) cm_err_mv was 16.3 / 18.4 / 24.9 / 15.7 mV.

The ideal values are 0.5, 54 mV, +158 and -58 mV. The steps are differential (x2 = x2p - x2n).
g is a side's value: bs = 1 lowers x2 by 2g = 108 mV (one state unit a side). cm_err_end_mv is
read at the ends of phi2, where the comparator reads x2. cm_err_mv is the worst point of the
whole waveform from cycle 8 on: CM glitches at the phi2d edge, when C_s2 and C_r2 dump into the
summing nodes, and at the strobe's edges (the comparator's kickback, cm_err_strobe_mv over the
40 ns after each strobe rise; at tt_1p20V_27C the largest point, +27 mV with 7 kOhm, was at the
strobe's fall, read from a scratch copy of the run's deck). They are gone long before the end of
phi2 (see Open items).

Output swing: in a scratch DC sweep of OTA2 alone (a scratch deck, not committed), the gain
stays within 6 dB of its peak for outp between -0.36 V and +0.37 V around vcmo at ss_1p08V_85C,
and between -0.40 V and +0.40 V at ss_1p08V_m40C. The budget asks for +/-0.17 V.

## Design failures met and fixed

1. **Output CM 19-25 mV low (first topology).** Stage 1 had a resistive local CMFB (loads' gates
   on the mid-point of two resistors across its outputs), and the output CMFB set only the
   second stage's NMOS sinks through a diode-loaded error amplifier. Scratch DC run of OTA2 in
   unity feedback (a scratch deck, not committed): outputs at 0.575 V against 0.600 (tt), 0.521
   against 0.540 (ss_1p08V_m40C), 0.640 against 0.660 (ff_1p32V_m40C). Cause: that CM loop had
   the gain of the second stage alone (about 30 dB), against a systematic current mismatch of
   about 10 % between the PMOS and NMOS mirrors. Fix: the error amplifier's diode now sets the
   stage-1 PMOS loads, so the CM loop runs through both stages (DC loop gain 47-50 dB in pm2)
   and the Miller caps compensate it. The second stage's sinks are fixed mirrors.

2. **CM offset of 4-10 mV from unequal finger widths.** With a 4u-wide load against the 2u
   diode that sets it, the 1:2 ratio was off by tens of percent (sg13_lv PMOS threshold depends
   on the finger width). Same scratch run: outputs 9.7 mV high at tt. Fix: every ratio is a count
   of equal 2u fingers, and the second stage's PMOS runs at the loads' current density, so that
   stage 1's outputs sit at the loads' own Vsg. Left: 1.9-4.1 mV (int2_step cm_err_end_mv).

3. **pm2 found no operating point at ss_1p08V_m40C.** Newton and both stepping methods failed,
   and ngspice's transient operating point left the CM-break copy in a wrong state (outputs
   near 0.33 V, sense node at vdd), so the CM crossover measure failed
   (`signoff sim signoff/stiloop.toml pm2 --corner ss_1p08V_m40C`). Cause: an OTA whose inputs
   follow its outputs at DC (through the bench's DC path across C_int2) also has an all-off
   state, and the 1 GH loop-break inductor hid the right one from the solver. In INT2 itself
   rst holds the summing nodes at vcmo, which rules that state out. Fix (bench only): 10 MOhm
   from each summing node to vcmo holds the OTA's input CM as rst does, 100 MOhm across each
   C_int2 closes the DC loop, and a .nodeset puts the loop nodes at vdd/2. These move the loop
   gain at the crossover by under 0.2 %.

4. **A0 50.0 dB at ss_1p08V_85C (limit of the budget).** sg13_lv NMOS at L = 1u have an early
   voltage near 1 V (gm/gds about 24 at 2.5 uA, 85 C), while the PMOS reach about 150. Fix: every
   NMOS in the signal path at L = 2u (pair and sinks, with the bias mirrors to match) and the CM
   sense resistors at 2 MOhm: 53.9 dB at ss_1p08V_85C, 56.6-59.8 elsewhere. Longer PMOS did not
   help (with less W/L they leave weak inversion and lose gm).

5. **CM phase margin 64 deg at tt.** It came with a wide error-amplifier pair (8u/0.5u) and
   50 fF sense caps, after the PMOS were lengthened. About 9 deg was lost at the g3 diode pole,
   8 deg in the sense network (the rhigh's own capacitance against 50 fF) and 14 deg in stage 1.
   Fix: the error-amplifier pair at 2u/1u (CM crossover near half the DM one), smaller load and
   diode devices, and 100 fF across each sense resistor: 71.4-76.6 deg.

6. **The comparator's kickback moves x2's common mode by 11-32 mV (design review of the first
   landing, L10).** The stand-in (two NMOS gates at vss) hid it. Run: int2_step with
   cells/comp.spice at the four corners (build/l10). When the strobe rises, the StrongARM's
   drains fall from vdd and pull both inputs down (-22 mV at tt_1p20V_27C); when it falls, the
   precharge pushes them up (+27 mV, 12 ns before phi1d ends). Both are common mode: x2's
   difference does not move (settle_err_mv unchanged, at most 6 uV), the decision is taken on
   the difference, and the error is back under 4 mV by the end of each phase (cm_err_end_mv).
   Cause: in phi1 x2's common mode is held only by OTA2's CM loop (2-4 MHz): C_int2 ends on a
   summing node with nothing else on it, so the nanosecond charge sits on x2's wire and the
   comparator's gates. Mended later with the rest of the common-mode peak (design review L4,
   docs/design-notes/cm-peak.md): kickback dummies and 120 kOhm input resistors in the comparator,
   and rhigh in series with DAC2's and C_s2's bottom plates; int2_step's cm_err_strobe_mv is now
   6.5-8.3 mV and cm_err_mv 6.5-8.3 mV at the four corners.
   The run at ss_1p08V_m40C first found no operating point with the comparator (Newton, its
   steppings and ngspice's transient start failed: at t = 0 both phases are low, so the C_s2
   and C_r2 top plates float between open switches). Fix (bench only): `.option rshunt=1e12`
   (1 TOhm from every node, at most 1 pA) and a .nodeset of the comparator's latch; the tt
   figures moved by under 0.3 uV.

7. **OTA2's nulling zero was in the right half-plane (design review of the first landing, L7).**
   Rz = 28 squares of rppd, about 7 kOhm, against 1/gm5 of about 9-10 kOhm. Runs (pm2 at the four
   corners, comparator load): 7 kOhm (as cut) 74.9-86.4 deg DM; 10 kOhm (38 squares, a trial on a
   copy, build/l7/try10k) 80.7 / 82.0 / 86.2 / 95.0 deg (ff / tt / ss_85 / ss_m40) and int2_step's
   cm_err_mv 30.2 mV at ss_1p08V_m40C; 14 kOhm (54 squares, kept) 89.9-108.6 deg. Cost of the
   larger Rz: OTA2's output impedance at high frequency rises with it, and the fast CM glitches on
   x2 (the phi2d dump and the comparator's kickback) grow: cm_err_mv 26.0 -> 30.2 -> 36.2 mV at
   ss_1p08V_m40C for 7 / 10 / 14 kOhm, 1-3 mV more at the other corners; the end-of-phase figures
   (cm_err_end_mv, what the locked cm rows read) do not move. pm2 at ss_1p08V_m40C with 14 kOhm
   left the op command in the all-off state (outputs 0.33 V; the ac's own point was right): pm2
   now has the same rshunt aid as int2_step, and Newton converges.

## Open items

- Output CM glitches (design review L4): mended (docs/design-notes/cm-peak.md); int2_step's
  whole-waveform peak is 6.5-8.3 mV at the four corners (25.6-37.1 mV before), the whole
  circuit's (cm bench) 12.3-13.0 mV.
- The comparator loads pm2 and int2_step (failure 6).
- pm2 leaves the OTA's input gates (about 20 fF) off the network side of the DM break (1-2 % of
  the 1.6 pF on each summing node), and the error amplifier's gate off the sense node of the CM
  break (a few fF against 2 x 100 fF).
- Run time: pm2 about 5 s and int2_step about 45 s a corner (on one thread, with the comparator).
