# The cm rows read the largest error at every time point (design review N1)

The locked rows cm_settle_int1 and cm_settle_int2 ask for each integrator's output common mode
"largest error from cycle 16 to 32 after power-up". benches/loop.py cm printed the locked figures
int1_cm_err_mv and int2_cm_err_mv from the 32 phase-end instants of those cycles (30 ns before
each clock edge) and the every-point maximum beside them under int*_cm_peak_mv, which gated
nothing: a glitch that settled by each phase end (the first cut's 25-40 mV, design review L4)
would have passed.

## The change

- model/measure.py: `peak_abs` (the largest |v| over every time point of an interval, its two
  ends interpolated; an empty or reversed interval, one outside the waveform, or a value that is
  not finite is refused) and `cm_error` (the common-mode error (vp + vn)/2 - vref: that largest
  value from ta to tb, and the largest at the given phase ends, which must lie inside).
- benches/loop.py cm: int*_cm_err_mv (the locked names) now carry the largest error over every
  time point of cycles 16-32; the phase-end value is printed beside as int*_cm_phase_end_mv;
  int*_cm_peak_mv is gone (it was the same figure).
- Tests (tests/test_measure.py, case tests/cases/cm_glitch.txt, typed in by hand): a -30 mV
  glitch between two phase ends wins over +1.5 mV at the ends and over +100 / -150 mV outside the
  window; the window's ends interpolated (50.25 mV halfway from +100 to +0.5 mV); the larger
  magnitude wins in both orders and either sign; empty, reversed and out-of-waveform windows, no
  or outside phase ends, a nan in the file or handed in, and a missing file all fail.

## Runs (2026-12-24, this tree, INT1's three cells extracted, the rest schematic)

    signoff sim signoff/stiloop.toml cm --corner tt_1p20V_27C --out build/n1_cm

tt_1p20V_27C: int1_cm_err_mv 8.03, int1_cm_phase_end_mv 3.73, int2_cm_err_mv 12.58,
int2_cm_phase_end_mv 3.14 (4 pieces, 0 restarts, no decision retry, 201 s of CPU). The same values
as the CI run of a621525 printed at typical (peaks 8.03 / 12.58, phase ends 3.73 / 3.14). The
other three corners were not run here; in that CI run the peaks, now the rows' figures, were
11.07 / 12.57 (ss_1p08V_85C), 7.84 / 12.03 (ss_1p08V_m40C) and 8.84 / 13.18 mV (ff_1p32V_m40C),
all within the rows' 20 mV.

## The planted fault: a first try that the row does not catch, and the fault kept

First try (failure): DAC2's bottom-plate resistors removed (both rhigh lines of cells/int2.spice
retyped as rsil, about 1.0 kOhm for 238 kOhm at typical; a scratch operating-point run of the
kit's resistors at 27 C read 147 squares of rsil as 869-1,146 Ohm over the resistor corners), in
a scratch copy of the tree, the same command there: int2_cm_err_mv 12.85 mV against 12.58 mV
unpatched at tt_1p20V_27C (int1 8.03 / 8.03; phase ends 3.14 / 3.14 mV). Not caught. Cause: in
the whole circuit the 24 kOhm reference-line resistors of the top level slow DAC2's edges with
DAC1's, so that both sides of DAC2 already move with about one time constant; the runs of
docs/design-notes/cm-peak.md (attempt 1) show the same: INT2's phi2d window read 8.2 / 10.0 /
9.0 / 5.4 mV with the line resistors alone and 8.5 / 7.3 / 7.3 / 3.8 mV with all three mends;
DAC2's resistors matter on INT2's own bench (int2_step), where the references are stiff. INT2's
peak of 12.0-13.2 mV lies mostly outside the phi2d window, where that fault does not reach.

Fix: the fault kept in signoff/stiloop.toml is the slip that brings the first cut's glitch back
in the whole circuit: the two reference-line resistors retyped as rsil (tests/faults/
ref_line_r_removed.patch; 103-131 Ohm for 18-30 kOhm in the same scratch run), which must fail
cm_settle_int1. Its effect was not simulated on this tree (the CI run of the lead is its first);
the evidence is the three runs without these resistors in cm-peak.md (main, main + (a), main +
(b)): INT1 16.7-16.9 / 38.3-38.6 / 39.6-40.0 / 8.1-8.3 mV at tt_1p20V_27C / ss_1p08V_85C /
ss_1p08V_m40C / ff_1p32V_m40C, extracted INT1, so that the row should fail at the two slow
corners and pass at the other two. The fault reruns cm at the four corners (about 12 CPU-minutes
by the cm bench's 12.0 CPU-minutes in the run of a621525).

## The planted fault run (2026-12-25)

Failure met: the patch no longer applied ("Hunk #1 FAILED" in `patch --dry-run`, `git apply
--check` refused it). Cause: it was cut before INT1 moved to the first place in
cells/stiloop.spice (design review N2), and its context held the old XI1 lines. The controller's
planted fault (cal_trim_msb_not_inverted) had drifted the same way behind the final comparison's
lines of design review N6 (it applied only with fuzz). Fix: both patches re-cut on the landed
files (commit eacd521), both checked with `git apply --check`, with the five other planted
patches.

Run, on the working tree of commit eacd521 with the two patches applied by hand and reverted
after (not signoff's faults check, whose clean pass reruns every row first):
`signoff sim signoff/stiloop.toml cm --corner ss_1p08V_85C,ss_1p08V_m40C -j 2` (INT1, INT2 and
the comparator extracted): int1_cm_err_mv 35.06 and 38.30 mV against the row's 20 (phase ends
6.80 and 4.99 mV), int2_cm_err_mv 11.86 and 11.14 mV; cm_settle_int1 missed at both corners, so
the fault is caught. The other two corners were not run here. `signoff sim signoff/stiloop.toml
ctrl` with the controller's patch: 131 failures in 677 checks, ctrl_bench missed.
