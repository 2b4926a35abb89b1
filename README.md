# Stiloop

Stiloop is a current-input, second-order, single-bit delta-sigma modulator for the photodiode
channel of an optical position sensor, in IHP SG13G2 (sg13_lv devices, kit MIM capacitors) at
1.08-1.32 V and -40 to 85 C. It turns up to +/-60 nA of detector current, against a +/-90 nA
feedback full scale, into a 256 kHz bitstream, aiming at 66 dB SNDR from 0.8 to 1.2 kHz. A
signed 5-bit charge-packet trim (1 nA a step, -16 to +15 nA) on the first integrator's summing
nodes nulls the modulator's own offset and the detector's dark current; a controller
(rtl/stiloop_cal.sv) searches its code at power-up.

```
 detector 10 pF     DAC1 586 fF/side    TRIM 31 x 13 fF/side, t4..t0     DAC2 90 fF/side
 inp >----+-----------(sum)-----------------+                                 |
 inn >----+   +----------------------+          +--------------------+        |     +-----------+   +----+
              | INT1: OTA1 folded    |-- x1 --->| INT2: SC, OTA2     |-- x2 ------->| StrongARM |-->| SR |--> bs
              | cascode, C_int1      |          | two-stage Miller,  |              | comparator|   |    |
              | 6.5 pF/side, SC CMFB |          | C_int2 1 pF, CT CMFB|             +-----^-----+   +----+
              +----------------------+          +--------------------+                    | phic
 clk > CLKGEN > phi1 phi1d phi2 phi2d (+ complements), phic    bs > DACDRV > ea, eb to DAC1 and DAC2
```

Drawn and simulated from their extraction: INT1 (ota1, int1sc with C_int1, DAC1 and the
resets, trim; layout/int1.py), INT2 (ota2, int2net with C_s2, C_int2 and DAC2; layout/int2.py)
and the comparator with its SR latch (layout/comp.py), each a short script on one drawing
module (layout/draw.py). CLKGEN, DACDRV and the small cells between the blocks are simulated
from their schematics, and the wires between the blocks at the top level carry estimated loads,
until the whole core is drawn.

Loop (states in full-scale packets): x1[n+1] = x1[n] + u + t - y[n]; x2[n+1] = x2[n] +
0.5 (x1[n] - 2 y[n]); y = sgn(x2); NTF = (1 - z^-1)^2.

## Results

From `.ci/run` in a clean clone of commit 9e0b393 on 2026-12-26 with an empty HOME and the
system's python3 first on PATH (green: 204 tests passed; SIGNOFF PASS for signoff/comp.toml,
int1.toml, int2.toml and stiloop.toml, every row met and every planted fault caught; 38.8
minutes on 8 cores and 245.8 CPU-minutes, over CI's budget: signoff/pending, ci_budget), unless a
row names another run. "extracted" marks a figure simulated with the drawn cells (INT1's ota1,
int1sc and trim; INT2's ota2 and int2net; the comparator) from their extraction, each
transistor's fingers merged into one device (layout/merge_fingers.py), and the other cells
(clkgen, dacdrv and the small cells) from their schematics, which is how every configuration
simulates every row; "model" marks model/modulator.py on parameters from block runs (drawn cells
extracted) at the same corner and sample. The whole-circuit benches (step, offset, cm, power) are
chained transients of the whole modulator (benches/loop.py); in this run none of them reran a
decision or refused a cycle (design review M1; docs/review.md). The limits are the
specification's; what is not met stands in `signoff/pending` with its reason (today: CI's CPU
time and wall time).

| row | limit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C | source |
|---|---|---|---|---|---|---|
| step.step_na (0 -> 60 nA, trim held, 200-cycle window) | 60 +/- 3 nA at tt; 60 +/- 8 nA | 59.52 | 54.14 | 54.20 | 66.08 | extracted, whole circuit |
| offset.offset_na (5 nA dark current, trim 0), 8 mismatch samples a corner | +/-15 nA | 4.77-5.16 | 4.74-5.16 | 4.77-5.19 | 5.34-5.73 | extracted, whole circuit |
| offset.offset_actual_na (project row: I_FS and C_int1 at the corner's capacitance) | +/-15 nA | 4.77-5.16 | 4.74-5.16 | 4.77-5.19 | 4.80-5.16 | the same runs |
| pm1.pm_deg (OTA1 phase margin; also int1.toml's pm_ota1) | >= 55 deg | 85.2 | 85.8 | 87.4 | 84.7 | extracted |
| pm1.pm_cm_deg (OTA1 common mode, project row pm_ota1_cmfb) | >= 55 deg | 74.2 | 81.5 | 85.8 | 66.9 | extracted |
| pm2.pm_dm_deg (OTA2, differential; also int2.toml's pm_ota2) | >= 55 deg | 92.6 | 93.5 | 101.4 | 92.1 | extracted |
| pm2.pm_cm_deg (OTA2, common mode; int2.toml's pm_ota2_cmfb) | >= 55 deg | 75.4 | 75.8 | 80.8 | 74.8 | extracted |
| noise.in_pa_rthz (estimate: .noise of INT1's drawn cells plus sampled terms, OTA1's folded wideband noise among them; design review N3) | <= 0.3 pA/rtHz | 0.054 | 0.063 | 0.050 | 0.044 | estimate, INT1 extracted |
| cm.int1_cm_err_mv (largest error over every time point of cycles 16-32 from a supply ramp; design review N1) | <= 20 mV | 7.67 | 10.93 | 7.70 | 6.33 | extracted, whole circuit |
| cm.int2_cm_err_mv | <= 20 mV | 11.74 | 11.82 | 11.11 | 12.19 | the same |
| cm at the end of each phase, int1 / int2 (int*_cm_phase_end_mv, gates nothing) | - | 3.61 / 3.09 | 6.80 / 4.49 | 4.99 / 3.31 | 1.46 / 2.02 | the same runs |
| power.power_mw | <= 0.4 mW | 0.127 | - | - | - | extracted, whole circuit |
| step.agreement_na (model against transistors) | <= 2 nA | 0.067 | 0.089 | 0.061 | 0.042 | model (parameters from the run's own block runs) against the step above; model step 59.59 / 54.23 / 54.26 / 66.12 nA |
| sndr.sndr_db (-6 dBFS at 984.375 Hz, 0.8-1.2 kHz, 16,384 points) | >= 66 dB (72 stretch) | 81.16 | 81.29 | 81.89 | 80.41 | model on block runs at the corner, docs/design-notes/model.md |
| cal.residual_na (residual after the power-up trim search, 5 nA dark current), 8 mismatch samples a corner | +/-1.5 nA (stretch +/-0.8) | -0.44 ... -0.03 | -0.50 ... +0.53 | -0.49 ... +0.55 | +0.08 ... +0.50 | model with the controller's RTL in Icarus (benches/cal.py), block runs at the corner and sample, docs/design-notes/calibration.md |
| cal.ready_cycle, 8 samples | <= 2,560 | 2,500 | 2,500 | 2,500 | 2,500 | the same runs (the search of design review N6, docs/design-notes/controller.md) |
| cal.residual_swept_na (the dark-current sweep's worst point, 9.65 nA; project row residual_swept) | +/-1.5 nA (stretch +/-0.8) | +0.05 ... +0.46 | -0.54 ... +0.55 | -0.54 ... +0.57 | +0.03 ... +0.44 | the same runs (design review N6) |
| cal.residual_r7_na (net offset at +12 and -12 nA, the worse; project row residual_r7 at ff) | +/-1.5 nA | -0.50 ... -0.47 | -0.54 ... -0.50 | -0.53 ... -0.50 | -0.32 ... -0.28 | the same runs (design review R7) |
| ctrl.failures / ctrl.checks / ctrl.unknown_outputs (controller bench and reset test) | 0 / >= 20 / 0 | 0 / 677 / 0 | - | - | - | RTL in Icarus around the loop model (model/loop.py), no corners (docs/design-notes/controller.md) |
| flow.setup_slack_slow_ns / hold_slack_slow_ns (controller routed, slow Liberty 1.08 V 125 C, 5% derate) | >= 0 / >= 0 | 1950.5 / 0.338 | - | - | - | routed block, stock ORFS ihp-sg13g2 flow, OpenSTA with RCX parasitics (docs/design-notes/flow.md) |
| flow.setup_slack_fast_ns / hold_slack_fast_ns (fast Liberty 1.32 V -40 C) | >= 0 / >= 0 | 1951.3 / 0.084 | - | - | - | the same run |
| flow.route_violations | 0 | 0 | - | - | - | the same run |
| int1.toml trim_dnl (largest \|DNL\| over the trim's codes, INT1's top cell extracted) | <= 0.1 LSB | 0.020 | 0.026 | 0.014 | 0.015 | extracted top cell (benches/trim_dnl.sp) |
| comp.toml comp_decide (decision of 1 mV either side of the threshold, the worst of four strobes) | <= 10 ns | 1.65 | 3.10 | 4.65 | 0.98 | extracted comparator (benches/comp_char.sp) |
| areas: int2.toml area_int2 / comp.toml comp_area | <= 20,000 / 2,000 um^2 | 19,558 / 1,982.5 | - | - | - | drawn layouts (bounding boxes) |

The planted faults, caught in the same run: in signoff/stiloop.toml (faults 4 of 4) OTA2's Miller capacitors a decade short in the schematic and the layout (pm_ota2 6.39-13.15 deg), the top level's reference-line resistors typed as rsil (cm_settle_int1 35.05 / 38.35 mV at ss_1p08V_85C / ss_1p08V_m40C; design review N1), DAC2's capacitors 5.69 um square for 7.69 um in the schematic and the layout (the model's SNDR 52.09-54.58 dB), the controller's trim MSB not inverted (ctrl: 131 failures); in signoff/int1.toml the trim's shorted dummy left on t0's group and the summing nodes' wires crossed at the trim, and in signoff/comp.toml the StrongARM's input pair crossed, all three by LVS. Each from its run folder under
build/signoff/*/faults.

The drawn blocks in the same run: signoff/int1.toml (DRC zero violations and LVS match in ota1,
int1sc, trim and INT1's top cell int1; areas 21,754 / 33,488 / 11,499 / 76,901 um^2; pm_ota1
84.7 deg at worst; trim_dnl above; docs/design-notes/layout.md), signoff/int2.toml (ota2,
int2net and INT2's top cell int2: DRC zero, LVS match, 7,776 / 11,538 / 19,558 um^2, pm_ota2 and
pm_ota2_cmfb as above; docs/design-notes/int2-layout.md) and signoff/comp.toml (DRC zero, LVS
match, 1,982.5 um^2, comp_decide above; docs/design-notes/comp-layout.md).

INT1's largest swing a side in the step runs (design review R8): 154.6-170.9 mV (x1_peak_mv, the
same run). The step reads 54.1-54.2 nA at the slow corners and 66.1 nA at ff_1p32V_m40C because
I_FS and the trim track the MIM capacitance (1.1x and 0.9x of nominal), as the specification's
8 nA allows. The model's own offset (block runs) against the offset row, sample by sample: 32
of 32 within 0.05 nA, the worst 0.046 nA (make offset-model on this run's folders; design review
N2). The offset with INT2 and the comparator from their schematics against all drawn: within
0.013 nA over 8 samples at typical (make offset-extraction, docs/design-notes/benches.md section
12; design review P5).

Block figures (each block's own bench, drawn cells extracted): docs/datasheet.md, "Block
figures", with the runs that made them.

## What it needs

- `signoff`, the project's sign-off tool, on PATH. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`, whose KLayout PCells the
  layout script loads), Python 3 with its venv module (Debian's python3-venv, which `.ci/run`
  installs when it is missing), GNU make. `make setup` (which `make demo` and `make test` run
  first) makes a virtual environment in build/venv with the first python3 on PATH and installs
  the packages of `requirements.txt` into it (klayout's Python module among them); every Python
  step of the Makefile runs from it, and the Makefile puts build/venv/bin first on PATH, so that
  the `python3` of signoff's bench commands is the venv's too. Run `make setup` once before any
  other target in a fresh clone.
- Icarus Verilog (iverilog and vvp) on PATH, 11.0 or later as cocotb needs, for the controller's
  bench; it runs on 12.0 (Debian 13's package iverilog, which `.ci/run` installs when none is on
  PATH) as on 13.0.
- OpenROAD-flow-scripts with its ihp-sg13g2 platform at `$FLOW_HOME` (with openroad and Yosys on
  PATH), for the controller's flow bench.

## Two commands

    make demo    # installs the Python packages, runs the modulator at typical on a 0 -> 60 nA step,
                 # prints the two window readings and the step, and writes build/step_tt_1p20V_27C.png
    make test    # the measurement code's tests (pytest), the drawn blocks' layouts (build/gds)
                 # and their extraction, then `signoff run` on every configuration in signoff/
                 # (what .ci/run calls)

`make demo` is a transistor-level transient of 244 cycles (about 1 ms), some 25 minutes of one
core at typical (1,273 s of chain and 64 s of block runs in the CI run of bc0d893); while it runs it prints each block run and each chain piece with the cycle
reached, and at the end the plot names the cells that the run took from their extraction. In a
fresh clone with an empty HOME, on be0c9b1 (the chain's main setting then trtol 3): 25 progress
lines, 890 s of CPU, step 59.53 nA. Every whole-circuit bench (step, offset, cm, power) runs
as a chain of ngspice pieces, each restarted from the last accepted state of the one before
(benches/chain.py): with this kit, ngspice cannot finish a long switched-capacitor run in one
piece (a failed Newton step is retried from its wild iterate, which the compiled PSP model
cannot recover from). The pieces run on trap with trtol 2 and a 1 fC charge tolerance, the
setting that the agreement run chose (`make agreement`: its bits against a tighter setting's on
cycles drawn with a fixed seed, at typical and fast-cold). After each piece the chain checks
every decision against INT2's output at the comparator's gates just before the strobe; at one
that no working comparator makes, it runs that stretch again once, on one fixed tighter setting
(trtol 1), and keeps what that gives; a window that still holds such a decision is refused and
the bench gives no figure. Each bench prints its piece, restart and rerun counts, the cycles
refused and its CPU seconds. docs/design-notes/benches.md has the runs behind these choices
(section 10 for the rerun and the agreement run). CI's time: see Results above and
signoff/pending (ci_budget).
`make sim BENCH=pm1 CORNER=ss_1p08V_85C` runs one bench at one corner while designing; `make blocks`
runs each block's own characterisation deck at the four corners, `make offset-extraction` the
offset's 8 samples at typical with INT2 and the comparator from their schematics and all drawn
(design review P5), `make offset-model` the model's own offset against the offset row of a
sign-off run (design review N2; `make test` runs it last), and `make records` the design
review's recorded runs, `make restart-check` the comparison of a chain against itself broken
every 3.3 us, `make comp-mc` the model's comparator block run (char_comp) with 8 mismatch
samples (configuration benches/blocks.toml), and `make crossings` the blocks' shortest
benches at the specification's crossings (benches/crossings.toml); all outside CI. `make ctrl`
runs the controller's bench and reset test in Icarus (signoff's ctrl bench, in CI too), and
`make ctrl-lint` its Yosys synthesis and Verilator lint. `make cal-sweep` sweeps the dark current from -14 to +15 nA in 0.05 nA steps through the
power-up search on the model at the four corners (design review N6; outside CI,
docs/design-notes/calibration.md). `make cal CORNER=ff_1p32V_m40C` runs the
power-up calibration (signoff's cal bench: the block runs, then the controller's RTL around the
model) at one corner with its 8 mismatch samples, and `make plots RUN=...` draws the datasheet's
spectrum and calibration trace from the sndr and cal run folders of a sign-off run.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits (tgate, nsw, psw, inv, nand2, dacdrv,
  ota1, int1sc (C_int1, DAC1 and the resets), trim, int1, ota2, int2, comp, clkgen, and the top
  level stiloop).
- `layout/`: `int1.py`, INT1's layout in klayout.db on the kit's PCells (`make gds` writes
  build/gds/ota1, int1sc, trim and int1, the top cell with the wires between them), and
  `render.py`, its picture (`make layout-png`, docs/plots/int1_layout.png), and `wireloads.py`,
  which writes cells/int1.spice (cells/int1_drawn.spice with the top cell's wire loads) from the
  top cell's extraction (`make wireloads`; run it after any change to the layout).
- `layout/int2.py`: INT2's layout on the same primitives (layout/draw.py): ota2, int2net and
  their top cell int2 (`make gds`), signed off by signoff/int2.toml (docs/design-notes/
  int2-layout.md; `signoff run signoff/int2.toml -j 3` on b118def: SIGNOFF PASS, int2 19,558
  um^2 against the architecture's 20,000, pm_ota2 92.36 and pm_ota2_cmfb 74.87 deg at worst,
  extracted);
  `make wireloads` writes cells/int2.spice from int2's extraction as it writes cells/int1.spice,
  and `make layout-png` draws docs/plots/int2_layout.png.
- `benches/`: plain ngspice decks (pm1, pm2, noise, and each block's own characterisation deck);
  `loop.py`, the whole-circuit benches (step, offset, cm, power) on `chain.py` (the chained
  transient) and `harness.py` (sources, detector and loads, re-timed for each piece); `sndr.py`,
  the model's SNDR bench, `cal.py`, the power-up calibration on the model with the controller's
  RTL, and `blockchar.py` with the decks `char_int.sp`, `char_ota.sp` and `char_comp.sp`, the
  model's block runs at each run's corner and mismatch sample; `plot_*.py`, the datasheet's
  curves.
- `model/`: the ideal loop equations, the modulator's model with its measured non-idealities
  (`modulator.py`, parameters fitted from the block runs in `characterise.py`), the measurement
  code (window reading, windowed SNDR), and `loop.py`, the plain loop one cycle at a time for
  the controller's own bench (`modulator.Modulator` is the full model one cycle at a time, for
  the cal bench), and `search.py`, the controller's power-up search as the RTL makes it, cycle by
  cycle (the controller's bench checks the RTL against it; `make cal-sweep` runs it on the model).
- `rtl/`: `stiloop_cal.sv`, the calibration controller (the power-up search of the trim code).
- `tb/`: the controller's self-checking cocotb bench around the loop model and its reset test
  (`run.py` runs both), and `cal_model.py`, the controller around the full model for the cal
  bench.
- `flow/`: `run.py`, the controller through the stock OpenROAD-flow-scripts flow of ihp-sg13g2
  (`make flow`; work in build/flow) and OpenSTA at the slow and fast Liberty with a 5% derate
  (`sta.tcl`, `constraint.sdc`, `config.mk`); docs/plots/stiloop_cal_layout.png.
- `tests/`: pytest tests of the measurement code; `tests/cases/` holds their input files, and
  `tests/faults/` the planted faults (patches that signoff applies to a copy; signoff/*.toml
  names the check that each must fail).
- `signoff/`: the configurations (`stiloop.toml`, every row of the specification; `int1.toml`,
  kind analog: DRC, LVS and extraction of INT1's drawn cells and the pm_ota1 row on them), the
  locked limits (`stiloop.limits.toml`, an exact copy of the specification's), and `pending`,
  the list of what is not met or not built.
- `docs/`: the datasheet, the review table (`review.md`), design notes of the failures met.
