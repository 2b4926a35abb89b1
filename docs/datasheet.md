# Stiloop datasheet

Current-input, second-order, single-bit delta-sigma modulator with a power-up charge-packet trim,
IHP SG13G2, sg13_lv devices, 1.08-1.32 V, -40 to 85 C. Each figure names the run that made it and
its source:
- extracted: INT1's three drawn cells (ota1, int1sc, trim) simulated from their Magic extraction
  (layout/int1.py, signoff/int1.toml), the other blocks from their schematics; this is how
  signoff/stiloop.toml simulates every transistor row;
- schematic: every block from its schematic;
- model: model/modulator.py, its parameters measured by block runs (extracted INT1) at the same
  corner and mismatch sample, with the controller's RTL where the row needs it.
Rows not met or not built stand in signoff/pending.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08-1.32 V | supply and ground |
| inp, inn | analog in | vcmi | detector current, positive into inp; the summing nodes of INT1 |
| clk | digital in | 0/vdd | 256 kHz, 50% duty; phi1 while high, phi2 while low |
| rst | digital in | 0/vdd | active high, 4 cycles at power-up: integrators reset, bs held at 0 |
| t4..t0 | digital in | 0/vdd | trim code, two's complement: t x 1 nA of positive input current (t4 = -16) |
| vrefp, vrefn | reference | vcmo +/- 0.3 V | DAC references (V_ref = 0.6 V: I_FS = 586 fF x 0.6 V x 256 kHz = 90 nA) |
| vtrimp, vtrimn | reference | 0.45 V, 0.15 V | trim references (0.3 V apart: 1 nA = 13.02 fF x 0.3 V x 256 kHz) |
| vcmi | reference | 0.30 V | INT1 input common mode (PMOS input pair) |
| vcmo | reference | vdd/2 | output common mode of both integrators |
| ib1, ib2 | bias in | 5 uA into the pin | OTA1 and OTA2 bias currents |
| bs | digital out | 0/vdd | bitstream: 1 = one full-scale packet removed from the p side |

The calibration controller (rtl/stiloop_cal.sv, one clock domain, the modulator's clk):

| port | direction | function |
|---|---|---|
| clk | in | the modulator's 256 kHz clock |
| rst_n | in | asynchronous active-low reset; the search starts when it rises |
| bs | in | the modulator's bitstream |
| trim[4:0] | out | to t4..t0, two's complement; 00000 in reset |
| mod_rst | out | to rst: high for the first 4 cycles after rst_n |
| ready, emit_en | out | high from cycle 2,500 after rst_n on, with the code held; the emitter is off during the search |

## Operating conditions

| condition | value | as the benches apply it |
|---|---|---|
| supply | 1.08-1.32 V | corners 1.08 V (ss), 1.2 V (tt), 1.32 V (ff) |
| temperature | -40 to 85 C | -40 and 85 C at ss, -40 C at ff, 27 C at tt |
| process and passives | tt; ss with wcs resistors and capacitors; ff with bcs | the kit's corners; the MIM capacitance moves by 0.9x (bcs) and 1.1x (wcs) |
| clock | 256 kHz, 50% duty | through 200 Ohm with 5 ns edges |
| references | vrefp/vrefn vcmo +/- 0.3 V, vtrimp/vtrimn 0.45/0.15 V, vcmi 0.30 V, vcmo vdd/2 | each through 100 Ohm |
| bias | 5 uA into ib1 and into ib2 | current sources with 10 MOhm in parallel |
| detector | 10 pF across inp-inn, up to 5 nA of dark current, 1 GOhm shunt | the benches' photodiode model |
| input | up to +/-60 nA (full scale +/-90 nA) | 0 -> 60 nA step; -6 dBFS tone in the model |
| reset | rst high for 4 cycles at power-up | from the bench, or mod_rst from the controller |

## Operation

Each cycle, the detector current integrates continuously on C_int1 (6.5 pF a side) while DAC1
removes one packet of +/-351.6 fC (the sign set by bs) and the trim adds t x 3.9 fC in phi2.
INT2 samples x1 on C_s2 (0.5 pF) in phi1 and integrates it with DAC2's packet in phi2; the
StrongARM comparator decides the sign of x2 in the non-overlap gap after phi2, and its SR latch
holds bs for the next cycle; one DAC driver turns bs into the reference enables of both DACs.
After rst falls, clkgen releases the strobe only at the start of a phi2 that follows a phi1 with
rst low, so the first decision follows a whole phi2 (x2 is then a packet from zero). Input
current over a window of N cycles:
I = 90 nA x mean(y) + C_int1 x (v1(end) - v1(start)) / (N x 3.906 us), y = +/-1.

At power-up the controller holds the modulator in reset for 4 cycles, then searches the trim code
MSB first with the emitter off: five trial codes, each settled for 16 cycles and read by a
triangular-weighted count of the ones of bs over 400 cycles against half a step above balance,
then a final comparison of the last trial code with its neighbour, read alike, keeping the one
whose reading lies nearer zero. After 2,500 cycles it holds the code that leaves the detector's
dark current plus the modulator's own offset within about half a step, and raises ready and
emit_en (design review N6; docs/design-notes/controller.md).

## Figures over the corners

From `.ci/run` in a clean clone of commit 9e0b393 with an empty HOME, 2026-12-26 (SIGNOFF PASS for
signoff/stiloop.toml, int1.toml, int2.toml and comp.toml; the run folders under
build/signoff/stiloop/spec), but for the rows that name another run. "extracted": the drawn
cells (INT1's ota1, int1sc and trim, INT2's ota2 and int2net, the comparator) from their
extraction, clkgen, dacdrv and the small cells from their schematics. Sampled rows give the
range over their 8 mismatch samples a corner. The whole-circuit rows (step, offset, cm, power)
are chained transients of the whole modulator (benches/loop.py on benches/chain.py); in this
run none of them reran a comparator decision or refused a cycle.

| figure | limit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C | source, bench |
|---|---|---|---|---|---|---|
| 0 -> 60 nA step reading, trim held, nA | 57-63 (tt), 52-68 | 59.52 | 54.14 | 54.20 | 66.08 | extracted, step |
| the model's step over the same windows, nA | | 59.59 | 54.23 | 54.26 | 66.12 | model, step |
| model against transistors (agreement_na), nA | <= 2 | 0.067 | 0.089 | 0.061 | 0.042 | model and extracted, step |
| INT1 largest swing a side in the step run, mV | | 156.7 | 154.6 | 165.9 | 170.9 | extracted, step |
| offset before trim with 5 nA dark current, nA, 8 samples | +/-15 | 4.77 ... 5.16 | 4.74 ... 5.16 | 4.77 ... 5.19 | 5.34 ... 5.73 | extracted, offset |
| the same at the corner's capacitance (offset_actual_na), nA | +/-15 | 4.77 ... 5.16 | 4.74 ... 5.16 | 4.77 ... 5.19 | 4.80 ... 5.16 | extracted, offset |
| residual offset after the power-up trim, 5 nA dark current, nA, 8 samples | +/-1.5 (stretch +/-0.8) | -0.44 ... -0.03 | -0.50 ... +0.53 | -0.49 ... +0.55 | +0.08 ... +0.50 | model with the controller's RTL, cal |
| cycle at which ready rises, 8 samples | <= 2,560 | 2,500 | 2,500 | 2,500 | 2,500 | model with the controller's RTL, cal |
| residual at the dark-current sweep's worst point (9.65 nA), nA, 8 samples | +/-1.5 (stretch +/-0.8), project row | +0.05 ... +0.46 | -0.54 ... +0.55 | -0.54 ... +0.57 | +0.03 ... +0.44 | model with the controller's RTL, cal |
| residual with the net offset at +12 and -12 nA (design review R7), the worse, nA, 8 samples | +/-1.5 at ff (project row) | -0.50 ... -0.47 | -0.54 ... -0.50 | -0.53 ... -0.50 | -0.32 ... -0.28 | model with the controller's RTL, cal |
| SNDR, -6 dBFS at 984.375 Hz, 0.8-1.2 kHz, 16,384 points, dB | >= 66 (stretch 72) | 81.16 | 81.29 | 81.89 | 80.41 | model, sndr |
| OTA1 phase margin in INT1, deg | >= 55 | 85.2 | 85.8 | 87.4 | 84.7 | extracted, pm1 |
| OTA1 common-mode phase margin in INT1 (worse of phi1, phi2), deg | >= 55 (project row) | 74.2 | 81.5 | 85.8 | 66.9 | extracted, pm1 |
| OTA2 differential phase margin, deg | >= 55 | 92.6 | 93.5 | 101.4 | 92.1 | extracted, pm2 |
| OTA2 common-mode phase margin, deg | >= 55 | 75.4 | 75.8 | 80.8 | 74.8 | extracted, pm2 |
| input noise at 1 kHz, pA/rtHz (estimate) | <= 0.3 | 0.054 | 0.063 | 0.050 | 0.044 | estimate on INT1's drawn cells, noise |
| of which OTA1's wideband noise folded by the switched capacitors, pA/rtHz | | 0.0093 | 0.0111 | 0.0091 | 0.0074 | the same (design review N3) |
| INT1 output common-mode error, largest over every time point of cycles 16-32, mV | <= 20 | 7.67 | 10.93 | 7.70 | 6.33 | extracted, cm |
| INT2 output common-mode error, largest over every time point of cycles 16-32, mV | <= 20 | 11.74 | 11.82 | 11.11 | 12.19 | extracted, cm |
| INT1 / INT2 common-mode error at the end of each phase, cycles 16-32, mV | - | 3.61 / 3.09 | 6.80 / 4.49 | 4.99 / 3.31 | 1.46 / 2.02 | extracted, cm |
| INT2 output at the first strobe after rst, mV (one packet: 107.6) | | 106.8 | 106.8 | 107.0 | 106.8 | extracted, cm |
| power from all inputs, mW | <= 0.4 | 0.127 | | | | extracted, power |
| trim: largest \|DNL\| over its codes, LSB | <= 0.1 (int1.toml row trim_dnl) | 0.020 | 0.026 | 0.014 | 0.015 | extracted top cell int1, trim_dnl |
| comparator: decision of 1 mV either side of its threshold, ns | <= 10 (comp.toml row comp_decide) | 1.65 | 3.10 | 4.65 | 0.98 | extracted comp, comp_char |

The controller (rtl/stiloop_cal.sv), in the same run: its self-checking bench around the loop
model and the reset test in Icarus, failures 0, checks 677, unknown outputs 0 (ctrl); through the
stock OpenROAD flow of ihp-sg13g2, routed with 0 violations, setup slack 1950.5 / 1951.3 ns and
hold slack 0.338 / 0.084 ns at the slow (1.08 V, 125 C) / fast (1.32 V, -40 C) Liberty with a
5% derate (flow, OpenSTA on the routed block with its parasitics). The drawn blocks, the same
run: signoff/int1.toml (DRC zero, LVS match in ota1, int1sc, trim and INT1's top cell int1,
pm_ota1 84.7 deg at worst on the extraction, trim_dnl above, two planted layout faults caught by
LVS), signoff/int2.toml (DRC zero, LVS match in ota2, int2net and INT2's top cell int2, pm_ota2
and pm_ota2_cmfb as above, area 19,558 um^2 against 20,000) and signoff/comp.toml (DRC zero, LVS
match, comp_decide above, area 1,982.5 um^2 against 2,000, its planted fault, the input pair
crossed, caught by LVS).

The noise figure is an estimate: ngspice's .noise of INT1's drawn cells (extracted) held in phi2
with the detector, plus the switched-capacitor terms computed from the .noise OTA input noise,
OTA1's wideband noise folded by the sampling, and the measured switched capacitance at the
corner's temperature (architecture, section 3; docs/design-notes/noise.md); ngspice has no periodic noise
analysis. The model's parameters come from block runs (benches/blockchar.py: INT1 into INT2 for
18.5 cycles, each OTA's gain over its swing, one comparator's thresholds after each decision, the
noise bench's terms) that each sndr, step and cal run makes at its own corner and sample
(docs/design-notes/model.md); the cal figures are docs/design-notes/calibration.md's.

## Curves

![step](plots/step_tt.png)

0 -> 60 nA step at tt_1p20V_27C (extracted, whole circuit: the step bench of the CI run above,
plotted by benches/plot_step.py from its run folder): INT1's and INT2's differential outputs, and
the bitstream's 16-cycle centred mean in amps of input with the two windows; the row reads window
2 less window 1, each corrected by C_int1's charge at its ends.

![spectrum](plots/spectrum_ff_1p32V_m40C.png)

Spectrum of the model's bitstream at ff_1p32V_m40C, the SNDR row's worst corner (model on block
runs with the drawn cells extracted: the sndr bench of the CI run above, plotted by benches/plot_sndr.py):
-6 dBFS at 984.375 Hz, Hann window, 16,384 points after 1,024 of settling; the shaped noise rises
at 40 dB a decade above the band.

![calibration](plots/cal_trace_tt_1p20V_27C.png)

The power-up trim search at tt_1p20V_27C, mismatch sample 1 (model on block runs with the drawn
cells extracted, with the controller's RTL in Icarus: the cal bench of the CI run above, plotted
by benches/plot_cal.py): the trial code of each cycle, the net current it leaves (5 nA of dark
current plus the trim's measured current at that code), and each window's triangular-weighted
reading in amps (the sixth window: the final +/-1 code comparison); ready on cycle 2,500 with
code -5, the residual there -0.165 nA.

![start-up](plots/startup_tt.png)

Start-up at tt_1p20V_27C (extracted, whole circuit: the cm bench of the CI run above, plotted by
benches/plot_cm.py from its run folder): the output common modes of both integrators and the summing nodes' common mode from the
supply ramp through rst release (dashed) to cycle 32, and INT2's differential output with the
first strobe after rst (dotted lines: one DAC2 packet). The spikes are the switched-capacitor
transfers and the comparator's strobe at the clock edges (design review L4, mended:
docs/design-notes/cm-peak.md); the cm rows read the largest error over every time point of
cycles 16-32, spikes included (design review N1), and the value at the end of each phase beside.

![INT1 layout](plots/int1_layout.png)

INT1 as drawn by layout/int1.py (klayout.db on the kit's PCells): ota1, int1sc (C_int1, DAC1 and
the resets) and trim, with the wires between them in int1's top cell (docs/design-notes/layout.md).

![INT2 layout](plots/int2_layout.png)

INT2 as drawn by layout/int2.py on the shared drawing module (layout/draw.py): int2net (C_int2,
C_s2 and DAC2 in one common-centroid array with a dummy ring, above the switches' row and the
bottom-plate resistors' meanders) and ota2 mirrored beside it, joined by Metal4 runs; 196.3 x
99.6 um, 19,558 um^2 (docs/design-notes/int2-layout.md).

![comparator layout](plots/comp_layout.png)

The comparator as drawn by layout/comp.py: the StrongARM's input pair common-centroid with
dummies, its cross-coupled pairs mirror-symmetric about the axis that carries phic, the SR latch
beside them; 44.54 x 44.51 um, 1,982.5 um^2 (docs/design-notes/comp-layout.md).

![controller layout](plots/stiloop_cal_layout.png)

The calibration controller routed by the stock OpenROAD flow of ihp-sg13g2 (flow/run.py,
docs/design-notes/flow.md).

## Block figures

From the blocks' own benches on the circuits as landed (those of commit b118def; the commits
after it change benches, tests and docs and no device or wire of a cell), run on 2026-12-25: `make blocks`
(benches/blocks.toml at the four corners, run folder build/blocks; tgate_char again on its deck
of commit 57581e5, whose operating-point aid reaches ss_1p08V_m40C, build/blocks_tg),
`signoff sim benches/blocks.toml comp_char --corner ss_1p08V_85C --samples 32 -j 4` (build/comp32)
and `make comp-mc` (build/comp_mc). The drawn cells (ota1, int1sc, trim, ota2, int2net, comp) are
simulated from their extraction there, the small cells, dacdrv and clkgen from their schematics;
each row says which.

| block | figure | result | run |
|---|---|---|---|
| INT1 (extracted) | packet per side (nominal 351.6 fC) | 349.8-352.7 fC | int1_packet, four corners |
| trim (extracted) | steps t0 / t1 / t2 / t3 (nominal 1, 2, 4, 8 nA) | 1.013-1.028 / 2.041-2.073 / 4.077-4.138 / 8.150-8.272 nA | int1_packet |
| trim (extracted) | t4 (nominal -16 nA) | -16.30 to -16.54 nA | int1_packet |
| trim (extracted) | code 0 | +0.015 to +0.029 nA | int1_packet |
| trim (extracted top cell) | largest DNL over the codes, and the carry from -1 to 0 | the sign-off run's trim_dnl (Figures over the corners) | int1.toml trim_dnl |
| INT2 (extracted) | C_s2/C_int2 (nominal 0.5) / DAC2 step at x2 | 0.5017-0.5032 / 53.03-53.10 mV | int2_step |
| INT2 (extracted) | settling error at the phase end / largest output common-mode error | 0.054-0.080 mV / 6.99-8.97 mV | int2_step |
| INT2 (extracted) | bottom plates settled to 0.1%, C_s2 / DAC2 (within half a phase, 0.977 us) | 0.378-0.792 / 0.230-0.468 us | int2_settle, four corners (commit b118def, signoff/int2.toml; docs/design-notes/int2-layout.md) |
| comparator (extracted) | decision time at 1 mV (budget 10 ns) | 0.98-4.56 ns | comp_char |
| comparator (extracted) | offset, 32 samples at ss_1p08V_85C (budget 3 sigma 30 mV) | sigma 8.89 mV (3 sigma 26.7), mean +1.9 mV, -19.2 ... +28.6 mV; decision 2.96-3.42 ns | comp_char --samples 32 |
| comparator (extracted) | hysteresis of one instance, 8 samples at tt_1p20V_27C | -0.0625 ... 0 mV (offsets -12.7 ... +14.7 mV) | make comp-mc (char_comp) |
| comparator (extracted) | kickback onto a 1 pF input, common / differential | 0.74-1.07 / 1.28-1.29 mV | comp_char |
| clkgen (schematic) | non-overlap gap (15-100 ns), at the clock lines' far end | 20.3-53.3 ns | clkgen_char |
| clkgen (schematic) | phiXd delay (3-10 ns) | 3.89-7.40 ns | clkgen_char |
| clkgen (schematic) | first strobe after the first whole phi2 after rst; phic during rst | 5.81-12.0 ns; 0.24-0.43 mV | clkgen_char |
| tgate (schematic) | on-resistance, worst over 0.15-1.0 V (budget 5 kOhm, exceeded near mid-rail; closed by INT2's settling, Known limits) | 1.90 kOhm (ff_1p32V_m40C) to 91.1 kOhm (ss_1p08V_m40C, at 0.55 V); 0.89-3.12 kOhm at 0.3 V | tgate_char |
| tgate (schematic) | charge injection onto 1 pF at 0.3 V (budget 1 fC) | 0.75-0.85 fC | tgate_char |
| summing-node switch (nsw, schematic) | injection into a summing node held by OTA1 (budget 1 fC) | -0.48 to -0.94 fC | tgate_char |
| summing-node switch (nsw, schematic) | leakage into a summing node, open (budget 10 pA at 85 C) | 0.001-0.023 pA | tgate_char |
| dacdrv (schematic) | overlap of ea and eb, the higher of the two at any time | 0.59-1.49 mV | tgate_char |

## Known limits

- OTA1's DC gain misses its 60 dB budget at ss_1p08V_85C (58.2 dB extracted, the model's block
  run in the sndr bench of the CI run above);
  the leak it leaves, 1.9e-4 a cycle, is far below the loop's 0.0245 at 1 kHz and does not move
  the SNDR (docs/design-notes/model.md).
- The step at ff_1p32V_m40C reads 66.08 nA, 1.9 nA inside its limit, because I_FS follows the MIM
  capacitance (0.908 of typical there; design review R10, M5).
- The unit tgate's on-resistance exceeds the architecture's 5 kOhm budget near mid-rail at the
  slow corners (91 kOhm at 0.55 V at ss_1p08V_m40C, tgate_char, schematic). The budget is closed
  by settling instead: with C_s2's phi2 switches three units, every INT2 bottom plate settles to
  0.1% within half a phase at every corner and crossing, 0.792 us of 0.977 at worst (int2_settle,
  extracted INT2, commit b118def; docs/design-notes/int2-layout.md).
- The whole-circuit transient costs about 0.9-1.2 s of CPU a simulated us with the drawn cells
  extracted (3.7-4.8 CPU-s a 3.9 us cycle); CI took 38.8 minutes on 8 cores and 245.8
  CPU-minutes (clean clone of 9e0b393), over its 30 minutes and 200 CPU-minutes
  (signoff/pending, ci_budget).
