# Power-up calibration on the model (the cal bench)

The calibration rows (residual_after_cal, ready_cycle and the stretch residual) and design review
R7's runs: the controller's RTL (rtl/stiloop_cal.sv) searching the trim code against the
modulator's model (model/modulator.py) at every corner and mismatch sample, the model's
parameters taken from block runs that each run makes at its own corner and sample. Figures here
are model figures: the loop is the model, its parameters come from ngspice runs of the blocks
with INT1's three drawn cells (ota1, int1sc, trim) extracted and the rest schematic, as
signoff/stiloop.toml simulates every row.

## What one run does (benches/cal.py)

1. The block runs of benches/blockchar.py through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so that
   each carries the run's corner and mismatch sample: char_int (INT1 into INT2, 18.5 cycles: the
   input's gain c, DAC1's packet, the trim's code-0 current and five steps, INT2's sampling
   gain, packet and offset), char_ota (each OTA's DC gain over its output level, in a DC
   feedback loop that absorbs the sample's offset), char_comp (one comparator's threshold after a
   1 and after a 0: its offset and hysteresis, design review M2) and noise (the noise bench's
   four terms). A block run that fails, or a fit that is not the linear integrator, ends the
   bench with no figure (docs/design-notes/model.md).
2. The controller in Icarus, driven cycle by cycle through cocotb by model.Modulator on those
   parameters (tb/cal_model.py): at each falling edge the trim word, ready and mod_rst are read,
   the model runs the cycle at that code and its bit goes to bs, which the controller samples at
   the next rising edge; while mod_rst is high the model is held at zero with bs at 0. From the
   reset to ready, then 16 cycles and a window of 4,096 cycles at the code held, with no light on
   the detector. Three power-ups, each with its own noise seed:
   - dark5: 5 nA of dark current, as the offset row's detector: the locked rows;
   - r7_pos and r7_neg: the net offset (dark current plus the modulator's own, c times the trim's
     code-0 current) placed at +12 and -12 nA of input current, the design target before trim of
     design review R7.
3. The residual: the window's charge-balanced reading, I_FS (mean(y) + (x1_end - x1_start) / N)
   with nominal I_FS and C_int1 (model/loop.py window_na, the offset row's formula), and the same
   times c (at the corner's capacitance); residual_na is the one further from zero, as the offset
   row reads (benches/loop.py offset, offset_na). residual_static_na beside it: the dark current
   plus c times the trim's current at the code held, from the block runs' table, with no loop.
   The window's 4,096 cycles leave about 0.02 nA of the model's noise (0.05-0.06 pA/rtHz over
   31 Hz) and 0.02 nA of x1's quantisation.

Prints residual_na and ready_cycle (the locked rows), residual_r7_na (the worse of r7_pos and
r7_neg; the project's row residual_r7 holds it to the specification's +/-1.5 nA at
ff_1p32V_m40C, where the capacitor corner leaves the trim the least reach), each power-up's code,
the model's parameters, and the CPU seconds of the block runs and of the loop. Writes
cal_trace.json (each cycle's trim word and bit of dark5) for docs/plots/cal_trace_*.png
(benches/plot_cal.py). Tests of the readings: tests/test_cal.py (known answers, both signs, the
window's place, and a power-up without ready, with a moved code or a short window refused).

## Results

`make cal CORNER=...` (`signoff sim signoff/stiloop.toml cal --corner CORNER -j 4 --out
build/cal_CORNER`, 8 mismatch samples a corner) on commit 157a3a0, 2026-12-24; model on block runs
with INT1 extracted. Per sample: the trim's code-0 current (the modulator's own offset, nominal
full scale), the comparator's offset and hysteresis, dark5's code and residual_na, its static
residual, R7's two codes, residual_r7_na, ready, CPU seconds (block runs + loop; 4 to 8 runs
side by side with another job on the 8 cores).

tt_1p20V_27C (c = 1.0092-1.0098):

| sample | code 0, nA | comp offset / hyst, mV | code | residual_na | static, nA | R7 codes (+12 / -12 nA) | residual_r7_na | ready | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.137 | -1.06 / +0.000 | -5 | -0.198 | -0.198 | -11 / 12 | +0.672 | 2324 | 75 + 2.5 |
| 2 | +0.059 | +1.00 / -0.062 | -5 | -0.009 | -0.009 | -11 / 12 | +0.664 | 2324 | 66 + 2.4 |
| 3 | +0.008 | -10.44 / +0.000 | -5 | -0.076 | -0.076 | -12 / 12 | +0.482 | 2324 | 66 + 2.5 |
| 4 | -0.119 | +7.56 / +0.000 | -5 | -0.169 | -0.169 | -11 / 12 | +0.683 | 2324 | 61 + 2.3 |
| 5 | +0.001 | +13.19 / +0.125 | -5 | -0.100 | -0.100 | -12 / 12 | +0.476 | 2324 | 54 + 2.6 |
| 6 | -0.094 | -8.31 / +0.000 | -5 | -0.147 | -0.147 | -11 / 12 | +0.688 | 2324 | 64 + 2.7 |
| 7 | +0.031 | -4.94 / +0.000 | -5 | -0.020 | -0.021 | -12 / 12 | +0.493 | 2324 | 58 + 3.0 |
| 8 | +0.027 | -5.69 / +0.000 | -5 | -0.051 | -0.051 | -11 / 12 | +0.658 | 2324 | 61 + 3.6 |

ss_1p08V_85C (c = 1.1106-1.1112):

| sample | code 0, nA | comp offset / hyst, mV | code | residual_na | static, nA | R7 codes | residual_r7_na | ready | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.128 | -1.56 / +0.000 | -4 | +0.426 | +0.425 | -11 / 11 | +0.536 | 2324 | 67 + 3.8 |
| 2 | +0.056 | +3.44 / +0.000 | -4 | +0.625 | +0.623 | -11 / 11 | +0.527 | 2324 | 66 + 3.6 |
| 3 | +0.005 | -13.12 / +0.062 | -5 | -0.568 | -0.566 | -10 / 11 | +0.730 | 2324 | 68 + 3.1 |
| 4 | -0.117 | +6.06 / +0.000 | -4 | +0.454 | +0.452 | -11 / 11 | +0.536 | 2324 | 64 + 3.5 |
| 5 | -0.004 | +12.81 / +0.000 | -5 | -0.597 | -0.596 | -11 / 11 | +0.521 | 2324 | 70 + 2.4 |
| 6 | -0.100 | -8.56 / +0.000 | -4 | +0.482 | +0.480 | -10 / 11 | +0.769 | 2324 | 69 + 3.3 |
| 7 | +0.029 | -4.44 / +0.000 | -5 | -0.507 | -0.506 | -10 / 11 | +0.765 | 2324 | 66 + 2.7 |
| 8 | +0.030 | -7.31 / +0.000 | -4 | +0.583 | +0.581 | -10 / 11 | +0.744 | 2324 | 58 + 3.9 |

ss_1p08V_m40C (c = 1.108):

| sample | code 0, nA | comp offset / hyst, mV | code | residual_na | static, nA | R7 codes | residual_r7_na | ready | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.138 | -1.44 / +0.000 | -4 | +0.422 | +0.421 | -11 / 11 | +0.537 | 2324 | 67 + 3.0 |
| 2 | +0.061 | +2.56 / +0.000 | -4 | +0.636 | +0.635 | -11 / 11 | +0.527 | 2324 | 70 + 3.5 |
| 3 | +0.010 | -12.44 / +0.000 | -4 | +0.571 | +0.570 | -11 / 10 | -0.615 | 2324 | 70 + 3.6 |
| 4 | -0.114 | +6.69 / +0.000 | -4 | +0.463 | +0.462 | -11 / 11 | +0.537 | 2324 | 70 + 2.8 |
| 5 | +0.006 | +11.69 / +0.000 | -4 | +0.541 | +0.540 | -11 / 11 | +0.521 | 2324 | 89 + 4.1 |
| 6 | -0.087 | -7.81 / +0.000 | -4 | +0.504 | +0.503 | -10 / 11 | +0.783 | 2324 | 89 + 3.4 |
| 7 | +0.034 | -4.19 / +0.000 | -4 | +0.629 | +0.628 | -11 / 11 | +0.539 | 2324 | 76 + 3.5 |
| 8 | +0.019 | -6.62 / -0.062 | -4 | +0.579 | +0.577 | -11 / 10 | -0.609 | 2324 | 75 + 3.6 |

ff_1p32V_m40C (c = 0.908):

| sample | code 0, nA | comp offset / hyst, mV | code | residual_na | static, nA | R7 codes | residual_r7_na | ready | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.149 | -1.19 / +0.000 | -5 | +0.324 | +0.294 | -13 / 13 | +0.306 | 2324 | 73 + 3.3 |
| 2 | +0.063 | -1.88 / +0.062 | -5 | +0.527 | +0.479 | -13 / 13 | +0.296 | 2324 | 63 + 2.5 |
| 3 | +0.011 | -8.62 / -0.062 | -6 | -0.584 | -0.530 | -13 / 13 | +0.295 | 2324 | 68 + 2.3 |
| 4 | -0.121 | +9.00 / +0.062 | -5 | +0.361 | +0.328 | -13 / 13 | +0.307 | 2324 | 68 + 3.6 |
| 5 | +0.006 | +13.19 / +0.000 | -5 | +0.438 | +0.398 | -13 / 13 | +0.295 | 2324 | 66 + 2.5 |
| 6 | -0.087 | -9.44 / +0.000 | -5 | +0.393 | +0.356 | -13 / 13 | +0.317 | 2324 | 78 + 3.2 |
| 7 | +0.033 | -4.81 / +0.000 | -5 | +0.514 | +0.466 | -13 / 13 | +0.307 | 2324 | 72 + 2.7 |
| 8 | +0.020 | -4.25 / +0.062 | -6 | -0.574 | -0.521 | -13 / 13 | +0.303 | 2324 | 79 + 2.5 |

- residual_after_cal: -0.60 ... +0.64 nA over the 32 samples (limit +/-1.5 nA), so the stretch
  (+/-0.8 nA) is met too in these runs; ready on cycle 2,324 in every power-up (limit 2,560).
- R7: with the net offset at +12 and -12 nA the search ends at codes -10 ... -13 and +10 ... +13
  and leaves -0.62 ... +0.78 nA (residual_r7_na); at ff_1p32V_m40C, where a step is 0.95 nA of
  input current (c = 0.908 times the extracted 1.04-1.05 nA a unit), +0.30 ... +0.32 nA. Reach
  there: code -16 reads -16.44 ... -16.61 nA (nominal full scale), -14.9 ... -15.1 nA of input
  current, so +12 nA leaves about 3 nA to spare.
- The residual's spread is the trim's quantisation: dark5 ends within half a step of zero plus
  the decision's spread (controller note: about 0.35-0.95 nA above balance reads high). The
  window reading at the corner's capacitance agrees with the static figure within 0.004 nA in
  all 96 power-ups; the figure takes the nominal reading where it is further from zero (at
  ff_1p32V_m40C, 1 / c = 1.10 times the input-referred residual).
- The modulator's own offset in the block runs, -0.149 ... +0.063 nA over the 32 samples, is of
  the size that the transistor offset bench reads under mismatch (offset_na 4.85-5.14 nA with 5
  nA of dark current at three corners, 5.39-5.66 nA nominal-read at ff_1p32V_m40C, the CI run of
  d89df06; those are other draws of the same seeds on the whole loop, not compared sample by
  sample): the model's trim table carries each sample's own code-0 current.
- Cost: 54-89 s of CPU a run for the block runs (char_int most of it), 2.3-4.1 s for the loop;
  32 runs about 38 CPU-minutes.

The datasheet's calibration trace, docs/plots/cal_trace_tt_1p20V_27C.png, is drawn by
benches/plot_cal.py from a cal run's cal_trace.json (the run it names in its title).

## Failures, with cause and fix

1. **A mismatch sample stopped the block runs.** Run: the first cal run at ff_1p32V_m40C with 8
   samples (`signoff sim signoff/stiloop.toml cal --corner ff_1p32V_m40C --out build/cal_ff`,
   commit b6c778a): sample 5 ended with "ota1_gain_db: 7 values printed, expected 8"
   (char_ota), the other seven met both rows. Cause: char_ota held OTA1's outputs with sources
   and its inputs at 0.30 V, so a sample's input offset times the gain drove the outputs into
   the holding sources, and one level's AC analysis gave no figure. Fix: OTA1 in a DC feedback
   loop with a level shift (docs/design-notes/model.md, the section on the block runs under
   mismatch); all 32 samples then ran (tables above).

2. **The same sample lost the same figure again, and the cause was the log, not the deck.** Run:
   the clean-clone CI run of e05b72c (cal at ff_1p32V_m40C, sample 5) ended with
   "ota1_gain_db: 7 values printed, expected 8". Read from that run's run_char_ota.log: all
   eight levels had run, and the fourth line read "ota1_gain_db = 63.1Note: Starting source
   stepping": ngspice wrote its note to standard error, unbuffered, into the middle of an echo
   line still waiting in standard output's buffer, both going to one file, and the garbled line
   was (rightly) no figure. The first failure above may have had this cause too; its log was not
   kept. Fix: benches/blockchar.py run_ngspice writes the two streams to separate files
   (run_*.log and run_*.err) and reads the figures from standard output only, with errors looked
   for in both (tests/test_blockchar.py, a deck that writes to standard error between two
   figures).

## Planted circuit fault on a model figure

tests/faults/dac2_cap_digit_slip.patch (signoff/stiloop.toml [[fault]] on row sndr) types DAC2's
capacitors 5.69 um square for 7.69 um, about 50 fF for 90 fF, a slipped digit copied to both
sides. The model's block run measures INT2's packet at 0.546-0.548 of nominal and the model's
SNDR falls to 56.28 / 55.61 / 56.99 / 57.92 dB at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C /
ff_1p32V_m40C, against the row's 66 dB (the fault's own run inside `signoff run
signoff/stiloop.toml --only faults` on commit 5cf06e7, 2026-12-24, read from its run folders; that
run was stopped after the patched copy's sndr runs, since its clean copy runs every row, so
signoff's verdict on the fault is left to CI). A first scratch run on a patched copy of commit
b6c778a (older block decks) read 58.55 dB at tt_1p20V_27C.

## Dark-current sweep (design review N6)

The cal bench tests three net offsets; the review's replay of the search on the model with CI's
parameters found the worst residual between them (1.009 nA at tt_1p20V_27C, 1.024 at
ss_1p08V_85C) and codes that were not the best of the run's own trim table. The controller's
search changed (docs/design-notes/controller.md: triangular-weighted counts over 400 cycles and
a final +/-1 code comparison, ready on cycle 2,500), and `make cal-sweep` records the sweep:
benches/cal_sweep.py (configuration benches/calsweep.toml) makes the cal bench's block runs at a
corner (INT1's three cells extracted, the rest schematic, no mismatch), then for each dark
current from -14 to +15 nA in 0.05 nA steps (581 points) powers up model/modulator.py's
Modulator (seeded noise, seed 1000 + the point's index) under model/search.py's search (the
RTL's, checked cycle by cycle by the ctrl bench), and reads the static residual: the dark
current plus c times the trim's current at the code held. Beside it, on the same parameters and
noise, the search before N6 (five plain counts of 448 cycles, threshold 225), and the best
residual that the corner's trim table offers.

Run: `signoff sim benches/calsweep.toml cal_sweep --corner tt_1p20V_27C,ss_1p08V_85C,
ss_1p08V_m40C,ff_1p32V_m40C -j 1 --out build/cal_sweep` (the make target's command, one at a
time), 2026-12-24, this tree; model on block runs with INT1 extracted; 35-46 s of CPU a corner
for the 1,162 power-ups, 57-98 s for the block runs.

| corner | worst residual, new search (dark current) | beyond 0.8 nA | not the table's best | worst, search before N6 (dark current) | beyond 0.8 nA | not the table's best | the table's own worst best |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | -0.525 nA (+0.55) | 0 | 0 | +0.975 nA (+2.05) | 4 | 77 | -0.525 |
| ss_1p08V_85C | +0.588 nA (+9.65) | 0 | 1 | +0.947 nA (-4.70) | 9 | 79 | +0.588 |
| ss_1p08V_m40C | +0.583 nA (-8.50) | 0 | 1 | +1.034 nA (+4.45) | 12 | 81 | +0.583 |
| ff_1p32V_m40C | -0.488 nA (+8.00) | 0 | 2 | +0.760 nA (-8.65) | 0 | 81 | -0.488 |

With the new search the worst residual at each corner is the table's own: at that dark current
no code does better. The 4 points of the 2,324 that miss the table's best code lie where two
neighbouring codes leave nearly opposite residuals (-0.559 against +0.558 nA at 6.25 nA,
ss_1p08V_85C; the largest difference 0.0059 nA, at -6.10 nA, ff_1p32V_m40C); the stretch
(0.8 nA) holds at all 2,324 points. The search before N6 missed the best code at 77-81 points a corner
and passed 0.8 nA at 25 points.

The cal bench keeps the sweep's worst point, 9.65 nA of dark current (+0.588 nA at
ss_1p08V_85C), as a fourth power-up (swept; project rows residual_swept, +/-1.5 nA, and its
stretch, +/-0.8 nA, at the four corners with 8 mismatch samples).
