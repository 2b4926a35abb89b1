# Stiloop

Stiloop is a current-input, second-order, single-bit delta-sigma modulator for the photodiode
channel of an optical position sensor, in IHP SG13G2 (sg13_lv devices, kit MIM capacitors) at
1.08-1.32 V and -40 to 85 C. It turns up to +/-60 nA of detector current, against a +/-90 nA
feedback full scale, into a 256 kHz bitstream, aiming at 66 dB SNDR from 0.8 to 1.2 kHz. A
signed 5-bit charge-packet trim (1 nA a step, -16 to +15 nA) on the first integrator's summing
nodes nulls the modulator's own offset and the detector's dark current; a controller that
searches its code at power-up comes later.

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

Loop (states in full-scale packets): x1[n+1] = x1[n] + u + t - y[n]; x2[n+1] = x2[n] +
0.5 (x1[n] - 2 y[n]); y = sgn(x2); NTF = (1 - z^-1)^2.

## Results

Schematic figures of the transistor benches, on the cells as committed, from `.ci/run` in a clean
clone of commit ef595d0 on 2026-12-23 (pm1, pm2 and noise from the runs in docs/design-notes/) (the limits are the specification's); the whole-circuit benches (step,
offset, cm, power) are chained transients of the whole modulator (benches/loop.py). "open" marks
a row that is not met yet or not run yet; every such row stands in `signoff/pending` with its
reason. These figures predate INT1's layout. INT1 is now drawn (layout/int1.py; three leaf
cells ota1, int1sc and trim, DRC zero and LVS match in `signoff run signoff/int1.toml`), and
signoff/stiloop.toml simulates the three cells extracted: pm1.pm_deg on the extraction reads
85.1 / 85.6 / 87.2 / 84.6 deg and pm1.pm_cm_deg 61.9 / 68.2 / 76.7 / 57.2 deg at the four
corners below, and offset_na 4.951 nA at tt_1p20V_27C without mismatch
(docs/design-notes/layout.md; the cells are drawn in few wide fingers, which Magic extracts as
90 MOSFETs in ota1 and 20 in int1sc, against 148 and 44 one finger a unit). The wires between the three cells are drawn in int1's top cell,
and cells/int1.spice carries their extracted capacitance as loads; signoff does not check the
top cell, which is not listed (its own check: `make int1-drc`).

| row | limit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C | source |
|---|---|---|---|---|---|---|
| step.step_na (0 -> 60 nA, trim held, 200-cycle window) | 60 +/- 3 nA at tt; 60 +/- 8 nA | 59.94 | 54.49 | 54.53 | 66.59 | schematic, whole circuit |
| offset.offset_na (5 nA dark current, trim 0), 8 samples a corner | +/-15 nA | 4.86-5.06 | 4.86-5.06 | 4.82-5.08 | 5.39-5.64 | schematic, whole circuit |
| pm1.pm_deg (OTA1 phase margin) | >= 55 deg | 85.4 | 86.0 | 87.6 | 84.9 | schematic |
| pm1.pm_cm_deg (OTA1 common mode, project row pm_ota1_cmfb) | >= 55 deg | 60.8 | 68.4 | 74.4 | 55.7 | schematic |
| pm2.pm_dm_deg (OTA2, differential) | >= 55 deg | 102.3 | 101.7 | 108.6 | 104.0 | schematic (pm2 of 2026-12-23 on this circuit, docs/design-notes/cm-peak.md) |
| pm2.pm_cm_deg (OTA2, common mode) | >= 55 deg | 79.1 | 79.2 | 85.0 | 79.1 | the same run |
| noise.in_pa_rthz (estimate: .noise plus sampled terms) | <= 0.3 pA/rtHz | 0.053 | 0.062 | 0.049 | 0.044 | schematic |
| cm.int1_cm_err_mv (end of each phase, cycles 16-32 from a supply ramp) | <= 20 mV | 2.82 | 6.18 | 4.29 | 1.42 | schematic, INT1's cells extracted, whole circuit (cm bench of 2026-12-23 on this circuit, docs/design-notes/cm-peak.md) |
| cm.int2_cm_err_mv | <= 20 mV | 3.10 | 4.48 | 3.30 | 2.04 | the same run |
| cm peak (every time point of cycles 16-32: int1 / int2, mV; design review L4, held to the rows' 20 mV) | <= 20 mV | 7.36 / 12.56 | 10.14 / 12.69 | 7.19 / 12.29 | 8.13 / 13.00 | the same run (before the mend: 16.68 / 29.20, 38.59 / 24.41, 40.03 / 34.25, 8.25 / 35.36) |
| power.power_mw | <= 0.4 mW | 0.126 | - | - | - | schematic, whole circuit |
| step.agreement_na (model against transistors) | <= 2 nA | 0.0092 | not run | not run | not run | model (model/modulator.py) on block runs at the corner: 59.5568 nA against the transistors' 59.5476 nA, INT1's cells extracted (step, commit 9b9cf9f, docs/design-notes/model.md) |
| sndr.sndr_db (-6 dBFS, 0.8-1.2 kHz) | >= 66 dB (72 stretch) | 80.24 | 81.34 | 81.53 | 83.94 | model on block runs at the corner, INT1's cells extracted (sndr, commit 0c4918f, docs/design-notes/model.md) |
| cal, ctrl, flow rows | see the specification | open | open | open | open | controller and flow not built yet |

The comparator, INT2 and the DAC reference lines changed after that CI run (design review L4,
docs/design-notes/cm-peak.md): the cm and pm2 rows above are from runs on this circuit; on it the
step at tt_1p20V_27C reads 59.57 nA, the offset 4.72-5.51 nA over 2 samples a corner and the
power 0.1259 mW at tt_1p20V_27C (schematic, INT1's cells extracted); the other figures of the
step, offset and power rows were not rerun.

INT1's largest swing a side in the step runs (design review R8): 161-173 mV (x1_peak_mv). The
step reads 54.5 nA at the slow corners and 66.6 nA at ff_1p32V_m40C because I_FS and the
trim track the MIM capacitance (1.1x and 0.9x of nominal), as the specification's 8 nA allows.

Block figures (schematic, the blocks' own benches; docs/design-notes/ has the tables and runs):
INT1 packet 349.5-350.6 fC against 351.6 fC nominal; trim steps 0.990-0.999 nA a unit, code 0
at -0.003 to -0.010 nA, DNL at the -16/+15 carry 0.004 LSB at typical (int1_packet); OTA1 A0
57.3-62.6 dB (pm1; the 60 dB budget is missed at tt and ss_1p08V_85C); comparator decision of
1 mV in 0.56-2.30 ns against a 10 ns budget (comp_char of 2026-12-23 on this circuit); clock non-overlap 20-53 ns (clkgen_char).

## What it needs

- `signoff`, the project's sign-off tool, on PATH. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`, whose KLayout PCells the
  layout script loads), Python 3 with the packages of `requirements.txt` (klayout's Python module
  among them), GNU make.

## Two commands

    make demo    # installs the Python packages, runs the modulator at typical on a 0 -> 60 nA step,
                 # prints the two window readings and the step, and writes build/step_tt_1p20V_27C.png
    make test    # the measurement code's tests (pytest), INT1's layout (build/gds), then
                 # `signoff run` on every configuration in signoff/ (what .ci/run calls)

`make demo` is a transistor-level transient of 244 cycles (about 1 ms), some 16 minutes of one
core at typical. Every whole-circuit bench (step, offset, cm, power) runs as a chain of ngspice
pieces, each restarted from the last accepted state of the one before (benches/chain.py): with
this kit, ngspice cannot finish a long switched-capacitor run in one piece (a failed Newton step
is retried from its wild iterate, which the compiled PSP model cannot recover from). After each
piece the chain checks every comparator decision against INT2's output; at a decision that no
working comparator makes (a latch that the solver flipped), it goes back a cycle and runs that
stretch again at a tighter setting. The chain prints the cycle it has reached after each piece,
and the bench prints its piece, restart and retry counts and CPU seconds; a chain that cannot be
completed, or a window that still holds such a decision, gives no figure.
docs/design-notes/benches.md has the runs behind these choices. The whole of CI took 41.1 minutes on 8 cores
and 227.5 CPU-minutes in its last clean-clone run (over the 220 that 110 minutes on 2 cores
allow: signoff/pending, ci_budget).
`make sim BENCH=pm1 CORNER=ss_1p08V_85C` runs one bench at one corner while designing; `make blocks`
runs each block's own characterisation deck at the four corners, and `make records` the design
review's recorded runs, `make restart-check` the comparison of a chain against itself broken
every 3.3 us (configuration benches/blocks.toml), and `make crossings` the blocks' shortest
benches at the specification's crossings (benches/crossings.toml); all outside CI.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE subcircuits (tgate, nsw, psw, inv, nand2, dacdrv,
  ota1, int1sc (C_int1, DAC1 and the resets), trim, int1, ota2, int2, comp, clkgen, and the top
  level stiloop).
- `layout/`: `int1.py`, INT1's layout in klayout.db on the kit's PCells (`make gds` writes
  build/gds/ota1, int1sc, trim and int1, the top cell with the wires between them), and
  `render.py`, its picture (`make layout-png`, docs/plots/int1_layout.png).
- `benches/`: plain ngspice decks (pm1, pm2, noise, and each block's own characterisation deck);
  `loop.py`, the whole-circuit benches (step, offset, cm, power) on `chain.py` (the chained
  transient) and `harness.py` (sources, detector and loads, re-timed for each piece); `sndr.py`,
  the model's SNDR bench, and `blockchar.py` with the decks `char_int.sp`, `char_ota.sp` and
  `char_comp.sp`, the model's block runs at each run's corner.
- `model/`: the ideal loop equations, the modulator's model with its measured non-idealities
  (`modulator.py`, parameters fitted from the block runs in `characterise.py`) and the measurement
  code (window reading, windowed SNDR).
- `tests/`: pytest tests of the measurement code; `tests/cases/` holds their input files.
- `signoff/`: the configurations (`stiloop.toml`, every row of the specification; `int1.toml`,
  kind analog: DRC, LVS and extraction of INT1's drawn cells and the pm_ota1 row on them), the
  locked limits (`stiloop.limits.toml`, an exact copy of the specification's), and `pending`,
  the list of what is not met or not built.
- `docs/`: the datasheet, the review table (`review.md`), design notes of the failures met.
