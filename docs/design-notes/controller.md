# Calibration controller (rtl/stiloop_cal.sv) and its bench

The power-up search of the trim code (architecture, section 4; design review R1 and R2), its
self-checking bench around the loop model, and the reset test. Figures here are from the RTL in
Icarus driven by the model (model/loop.py), not from transistors.

## The search since design review N6

The search below (five plain counts of 448 cycles) left, in a replay on the model with CI's
parameters (design review N6), up to 1.0 nA at some dark currents between the cal bench's
three, and in 18 of CI's 96 searches a code that was not the best of the run's own trim table:
a window misreads by INT1's change over it, and the search cannot undo a decision. The
controller now (rtl/stiloop_cal.sv; model/search.py plays the same search in Python, and the
bench checks the RTL's trim word against it in every cycle):

- counts each window's ones with triangular weights, w_j = min(j + 1, 400 - j) over 400 cycles
  after 16 of settling: A - 20,100 = 20,100 I / I_FS, where INT1's state enters only through
  the difference of its averages over the two halves of the window (a plain count misreads by
  up to 0.46 nA; the weighted reading of a slot at 3.3, -7.7 and 0.45 nA in tests/test_search.py
  lies within 0.05 nA, ideal loop);
- decides the five bits as before, "above" for A > 20,211 (half an LSB, 111.7 counts);
- adds a sixth slot, the final +/-1 code comparison: the LSB's trial code t and its neighbour on
  the side that t's reading points to (t - 1 when above zero, else t + 1); of the two, the lower
  when their readings' sum is above zero, the higher when below (the threshold is the two
  readings' midpoint, whatever the step between them), the search's own result on a tie;
- raises ready in cycle 4 + 6 x 416 = 2,500 (limit 2,560).

Synthesis grows from 160 cells (2,903 um2) to 832 (10,788 um2) in the flow's Yosys: the 16-bit
weighted count, its 16-bit copy for the comparison and their adders (docs/design-notes/flow.md).
The sweep of the dark current on the model: docs/design-notes/calibration.md, "Dark-current
sweep".

Bench with the new search (`make ctrl`, 2026-12-24, this tree; RTL in Icarus with cocotb, loop
model): failures = 0, checks = 677, unknown_outputs = 0 in 28.9 s; every case's trim word in
every cycle as model/search.py plays it; ready on cycle 2,500 in every case. Residuals: R1's
trial points -0.357 ... +0.346 nA (-0.331 ... +0.703 before), half an LSB -0.500 ... +0.500,
R7 at the capacitor corners -0.300 ... +0.300, every code reached -0.297 ... +0.297, the DNL
table -0.400 ... +0.500, 1 nA rms of noise +0.157 / +0.209, the reset in mid-search +0.228 nA.
The reset test: 4,005 samples, 301 with ready high, no unknown output. The planted fault
(trim = ob, re-cut on the new line numbers) on a scratch copy: failures = 131, checks = 677.
`make ctrl-lint`: Yosys's generic synthesis 448 cells, no latch; Verilator -Wall silent.

## The search before design review N6 (commit f188e79)

After rst_n the controller holds mod_rst high and emit_en low for 4 cycles (the modulator's
reset), then searches an offset-binary register ob[4:0] MSB first and drives
trim = {~ob[4], ob[3:0]}: the trim port's two's complement, so ob = 16 is code 0 and the trim's
current rises with ob (design review R2). The first trial is ob = 10000, zero trim.

Sign, as the circuit has it: bs = 1 removes a packet (y = +1, cells/stiloop.spice), so a positive
net current gives more ones than zeros; a positive trim code adds positive input current
(cells/trim.spice: a set bit moves its p-side bottom plates up by 0.3 V in phi2 and delivers
+C_u dV into sump; int1_packet reads +0.994 ... +7.949 nA for t0-t3 and -15.897 nA for t4 at
tt_1p20V_27C, schematic, design note on the comparator and clock generator). So a trial that reads
more than half ones plus half an LSB is too positive and its bit is cleared; otherwise it stays.

Each bit: 16 cycles of settling at the trial code, then the ones of bs counted over 448 cycles.
After the fifth decision the code is held, and ready and emit_en rise together and stay high
until the next reset. 4 + 5 x (16 + 448) = 2,324 cycles: ready rises on the 2,324th clock edge
after rst_n (limit 2,560).

## Window and threshold arithmetic

Over a window of N cycles the loop's charge balance gives

    ones = N/2 (1 + I/I_FS) - dx1/2          (dx1: INT1's change over the window, packets)

so a window misreads the net current I by up to (x1 span)/N of full scale: 2.3 packets over 448
cycles is 0.46 nA. A binary search never revisits a bit, so every bit, the MSB too, gets the full
window (design review R1: 64 cycles would misread by 3.2 nA).

One LSB is C_u dV_trim / (C_dac V_ref) = 1/90 of I_FS, and both move together with the
capacitor corners, so the threshold in counts holds at every corner. Half an LSB is
N/2 x 0.5/90 = 1.24 counts above N/2 = 224; the controller reads "above" for ones > 225 (one count
is 0.40 nA). A plain search (threshold N/2) ends with the net current in (-1, 0] LSB; this one
ends within about +/-0.5 LSB. The integer threshold puts the decision's middle near 225.5 counts,
+0.6 nA, 0.1 nA past half an LSB: with the window's misread the net current after the search lies
within about -0.5 ... +1.0 nA at the worst, inside the residual budget of section 4 (0.5 + 0.5 +
0.1 = 1.1 nA, limit 1.5). A one-off Python run of model/loop.py outside the bench (200 random
earlier trials per current, not committed) put the 50% point of the decision at 0.62 nA and its
spread from 0.35 nA (1% read above) to 0.95 nA (2% read below).

The stretch (+/-0.8 nA) is not aimed at: it needs a weighted count or a final +/-1 code check
(architecture, section 4).

## Synthesis and lint

`make ctrl-lint`: Yosys's generic synthesis (`synth -top stiloop_cal`) gives 125 cells, 32 of
them flip-flops with asynchronous reset, and no latch (the target fails on any); Verilator
`--lint-only -Wall` reports nothing. Yosys 0.69, Verilator 5.046, on commit 145eca6.

## The bench

`make ctrl` (or signoff's ctrl bench) runs tb/run.py: the cocotb bench tb/test_stiloop_cal.py
in Icarus, then the reset test tb/stiloop_cal_reset_tb.sv, and prints failures, checks and
unknown_outputs.

The model (model/loop.py) is the loop of architecture section 1, one cycle at a time, with an
input current, an offset (before trim), a code-to-nA trim table, the full scale and white input
noise from a fixed-seed generator (0.1 nA rms a cycle in the cases: 0.3 pA/rtHz over f_s/2 is
0.11 nA). mod_rst holds it at zero with bs at 0, as the circuit does; the detector is lit (40 nA)
only while emit_en is high. It leaves out leak, clipping, comparator offset and hysteresis: the
cal bench runs the controller with the full model.

Trim tables: nominal (1 nA a unit); measured_tt (int1_packet at tt_1p20V_27C, schematic: code 0
-0.006 nA, steps 0.994 / 1.988 / 3.975 / 7.949 / -15.897 nA); cap_bcs and cap_wcs (design review
R7: steps and I_FS scaled by 0.9 and 1.1, reach -14.4 ... +13.5 and -17.6 ... +16.5 nA); dnl
(steps off by up to 0.1 LSB, the trim's DNL limit).

87 cases through the RTL, each with six checks: residual (|offset + trim(code)| within 1.1 nA;
beyond the trim's reach, the code at that end), ready by cycle 2,560, code and ready held over
400 cycles after ready with the detector lit, emit_en low until ready and equal to it, mod_rst
high in reset and cycles 0-3 only, and every trial code as a reference search computes it from the
bits given (threshold N/2 (1 + 0.5/90) in ones). Cases:

| group | cases | offsets (nA, before trim) | table | residual (nA) |
|---|---|---|---|---|
| R1: each trial point +/-0.3 nA | 27 | 0, +/-1, +/-2, +/-4, +/-8, each -0.3, 0, +0.3 | measured_tt | -0.331 ... +0.703 |
| half an LSB | 4 | +0.5, -0.5, +7.5, -8.5 | nominal | -0.500 ... +0.500 |
| range ends and beyond | 11 | +16, +16.3, +15.7, -15, -15.3, -14.7, -16, +/-20, +/-40 | measured_tt | within reach -0.400 ... +0.397; -16 and beyond: the end code |
| R2: both signs | 2 | -3, +3 | measured_tt | -0.024, +0.015 |
| R7: +/-12 nA at the capacitor corners | 4 | +12, -12 | cap_bcs, cap_wcs | +0.300, +0.600; -0.100, +0.100 |
| every code reached | 32 | the current that each code -16 ... +15 nulls, dithered within +/-0.3 (seed 7) | measured_tt | -0.297 ... +0.297, each ending at its own code |
| DNL-limited steps | 4 | +0.7, -0.7, +4.6, -9.4 | dnl | -0.400 ... +0.500 |
| 1 nA rms input noise | 2 | +2.2, -5.8 | measured_tt | +0.209, +0.157 |
| reset in mid-search (cycle 1,000) | 1 | +5.2 | measured_tt | +0.228 |

R2's sweep: each table's 32 codes read through the model in rising code order (16 cycles of
settling, a 4,096-cycle window reading I_FS (mean(y) + dx1/N)), one check for each of the 31
steps: 155 checks. Every step rises: 0.988-0.998 nA (measured_tt), 0.896-0.904 (cap_bcs),
1.096-1.104 (cap_wcs), 0.896-1.102 (dnl).

The reset test starts with clk running and rst_n and bs unknown, then drives rst_n low and known
inputs only (bs from a 16-bit LFSR), and samples the eight output bits at every falling edge
from the reset's first edge: through a whole search, 300 cycles after ready, and a second reset
in mid-search (3,829 samples, 301 with ready high).

### Results

`signoff sim signoff/stiloop.toml ctrl --out build/ctrl_sim` on commit 145eca6, 2026-12-23 (RTL
in Icarus 13.0 with cocotb 2.1.0, model): failures = 0, checks = 677, unknown_outputs = 0, in
16.6 s; `make ctrl` on the same commit gives the same figures (19.1 s). ready rose on cycle 2,324 in every case. Worst residual within the
trim's reach 0.703 nA (r1_+2-0.3: +1.7 nA; the last trial, code -1, left +0.70 nA net and read
below the threshold, so bit 0 stayed set and the code -1 instead of -2, which leaves -0.30 nA),
inside the 1.1 nA budget and the 1.5 nA limit. The -0.3 nA cases at 0, -8 and -1 nA end the same
way near +0.69 nA: a net current of 0.7 nA lies inside the decision's spread (about 0.35-0.95 nA
above).

The bench was tried against four deliberate edits of a copy of the RTL (build/mut, not
committed, not planted faults): the decision's direction swapped (174 failures: every residual
and search check), trim = ob without the inverted bit 4 (131: 44 residuals, every search), the
threshold at N/2 (29 search checks; every residual still within 1.1 nA, so only the reference
search tells it), and ready left out of the reset (87 failures and unknown_outputs = 1). Each was
caught.

### Planted fault

tests/faults/cal_trim_msb_not_inverted.patch is a deliberate test bug that signoff applies to a
copy (signoff/stiloop.toml, [[fault]] on row ctrl_bench): the controller drives trim = ob, with
bit 4 not inverted, the slip of design review R2. The port reads two's complement, so the first
trial (ob = 16) applies code -16 and the code falls by 31 between ob = 15 and ob = 16.

`signoff sim signoff/stiloop.toml ctrl --out build/ctrl` on a copy of commit d4f5312 with the
patch applied (2026-12-23, RTL in Icarus 13.0 with cocotb 2.1.0, model): failures = 131 (44
residual, 87 search), checks = 677, unknown_outputs = 0; the clean copy of the same commit gives
0, 677, 0. All 42 cases with a negative offset end at code -1 (the review's failing case: -3 nA
ends at code -1 with -3.997 nA left); positive offsets up to +16 nA still end near zero through
ob 16-31 (codes -16 ... -1), and +20 and +40 nA end at code 0. The fault was checked this way,
not through `signoff run --only faults`, which was not run.

## Design failures

None found by the bench in the RTL as committed. The bench's first run stopped on a cocotb call
(a single-bit value read as an array); the bench's own fix, not the design's.

## Open

- The cal rows (residual_after_cal, ready_cycle) now run against the full model at every corner
  with 8 samples, in the cal bench (benches/cal.py, tb/cal_model.py;
  docs/design-notes/calibration.md), with leak, clipping, the comparator's offset and
  hysteresis, noise and the trim steps measured at the run's corner and sample; this bench stays
  the controller's own check on the loop model.
- The stretch residual (+/-0.8 nA): not aimed at in the search; the worst case of this bench
  reads 0.703 nA, and the cal bench's 32 samples -0.60 ... +0.64 nA (calibration note).
