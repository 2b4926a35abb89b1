# Stiloop datasheet (first cut, schematic and extracted INT1)

Current-input, second-order, single-bit delta-sigma modulator with a power-up charge-packet trim,
IHP SG13G2, sg13_lv devices, 1.08-1.32 V, -40 to 85 C. Every figure below is from a schematic
simulation (ngspice 45, the kit's corner models) run on 2026-12-23 with the command named beside
it, but for the rows marked extracted: INT1's cells (ota1, int1sc, trim) are drawn since,
and those rows simulate their extracted netlists (`signoff run signoff/int1.toml`,
docs/design-notes/layout.md). None is from the model, which is not built yet. Rows not met or
not run are marked open and stand in signoff/pending.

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

## Figures

| figure | limit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C | run |
|---|---|---|---|---|---|---|
| OTA1 phase margin in INT1, deg | >= 55 | 85.4 | 86.0 | 87.6 | 84.9 | pm1 |
| OTA1 unity-gain frequency, MHz | | 2.57 | 2.13 | 3.25 | 3.26 | pm1 |
| OTA1 DC gain, dB (budget 60) | | 59.7 | 57.3 | 61.2 | 62.6 | pm1 |
| OTA1 common-mode phase margin in INT1 (worse of phi1, phi2), deg | >= 55 | 60.8 | 68.4 | 74.4 | 55.7 | pm1 |
| OTA1 phase margin in INT1, extracted ota1, int1sc, trim, deg | >= 55 | 85.1 | 85.6 | 87.3 | 84.6 | pm1 (.ci/run of d89df06) |
| OTA1 unity-gain frequency, extracted, MHz | | 2.46 | 2.05 | 3.09 | 3.12 | pm1 (.ci/run of d89df06) |
| OTA1 common-mode phase margin, extracted, deg | >= 55 | 61.9 | 68.2 | 76.7 | 57.2 | pm1 (.ci/run of d89df06) |
| OTA1 DC gain, extracted, dB (budget 60) | | 60.3 | 58.0 | 61.8 | 63.1 | pm1 (.ci/run of d89df06) |
| OTA2 differential phase margin, deg | >= 55 | 102.3 | 101.7 | 108.6 | 104.0 | pm2 (build/a0_pm2, 2026-12-23) |
| OTA2 common-mode phase margin, deg | >= 55 | 79.1 | 79.2 | 85.0 | 79.1 | pm2 (build/a0_pm2) |
| OTA2 DC gain, dB (budget 50) | | 56.6 | 53.9 | 57.6 | 59.8 | pm2 (build/a0_pm2) |
| input noise at 1 kHz, pA/rtHz (estimate) | <= 0.3 | 0.053 | 0.062 | 0.049 | 0.044 | noise |
| of which DAC1 kT/C | | 0.035 | 0.040 | 0.033 | 0.029 | noise |
| of which trim kT/C | | 0.029 | 0.033 | 0.027 | 0.025 | noise |
| of which OTA1 noise sampled by C_sw | | 0.022 | 0.028 | 0.021 | 0.017 | noise |
| of which OTA1 noise on the input capacitance | | 0.015 | 0.018 | 0.013 | 0.013 | noise |
| INT1 output common-mode error, cycles 16-32, mV | <= 20 | 3.78 | 6.88 | 5.02 | 2.52 | cm (.ci/run of d89df06, extracted) |
| INT2 output common-mode error, cycles 16-32, mV | <= 20 | 3.14 | 4.52 | 3.33 | 2.09 | cm (.ci/run of d89df06, extracted) |
| INT1 / INT2 output common-mode peak, every time point of cycles 16-32, mV | <= 20 | 8.26 / 12.63 | 11.37 / 12.64 | 7.37 / 12.05 | 8.74 / 13.25 | cm (.ci/run of d89df06, extracted) |
| INT2 output at the first strobe after rst, mV (one packet: 107.6) | | -106.9 | -106.7 | -106.8 | -107.0 | cm (.ci/run of d89df06, extracted) |
| power from all inputs, mW | <= 0.4 | 0.127 | | | | power (.ci/run of d89df06, extracted) |
| 0 -> 60 nA step reading, nA | 57-63 (tt), 52-68 | 59.55 | 54.16 | 54.21 | 66.08 | step (.ci/run of d89df06, extracted) |
| INT1 largest swing a side in the step run, mV | | 173.7 | 180.9 | 142.8 | 201.3 | step (.ci/run of d89df06, extracted) |
| offset before trim with 5 nA dark current, nA, 8 samples | +/-15 | 4.86-5.11 | 4.85-5.12 | 4.85-5.14 | 5.39-5.66 | offset (.ci/run of d89df06, extracted) |

The runs are `signoff sim signoff/stiloop.toml BENCH --corner CORNER`, and for the whole-circuit
benches (cm, power, step, offset) `.ci/run` in a clean clone (`signoff run
signoff/stiloop.toml`). The noise figure is an estimate: ngspice's .noise of the phi2 network
with the detector, plus the switched-capacitor terms computed from the .noise OTA input noise
and the measured switched capacitance at the corner's temperature (architecture, section 3);
ngspice has no periodic noise analysis.

![step](plots/step_tt.png)

0 -> 60 nA step at tt_1p20V_27C (schematic, the step bench of the clean-clone CI run, plotted by
benches/plot_step.py): INT1's and INT2's differential outputs, and the bitstream's 16-cycle
centred mean in amps of input with the two windows; the row reads window 2 less window 1, each
corrected by C_int1's charge at its ends.

![start-up](plots/startup_tt.png)

Start-up at tt_1p20V_27C (the cm bench of 2026-12-23 on this circuit, schematic with INT1's
cells extracted, run folder build/a0_cm, plotted by benches/plot_cm.py): the output common modes of both integrators and the summing nodes' common
mode from the supply ramp through rst release (dashed) to cycle 32,
and INT2's differential output with the first strobe after rst (dotted lines: one DAC2 packet).
The spikes are the switched-capacitor transfers and the comparator's strobe at the clock edges:
up to 7.4 mV for INT1 and 12.6 mV for INT2 at this corner, 7.2-10.1 and 12.3-13.0 mV over the
four corners (design review L4, mended: docs/design-notes/cm-peak.md); the cm rows read the
settled value at the end of each phase.

Block figures (schematic, the blocks' own benches, docs/design-notes/):

| block | figure | result | run |
|---|---|---|---|
| INT1 | packet per side (nominal 351.6 fC) | 349.5-350.6 fC | int1_packet, four corners |
| trim | steps t0..t3 (nominal 1, 2, 4, 8 nA) | 0.990-0.999 nA a unit | int1_packet |
| trim | t4 (nominal -16 nA) | -15.83 to -15.99 nA | int1_packet |
| trim | code 0 | -0.003 to -0.010 nA | int1_packet |
| trim | DNL at the -16/+15 carry | 0.004 LSB (tt) | int1_packet |
| comparator | decision time at 1 mV (budget 10 ns) | 0.56-2.30 ns | comp_char |
| comparator | offset sigma, 32 samples at ss_1p08V_85C (budget 3 sigma 30 mV) | 7.0 mV | comp_char --samples 32 (build/a0_compmc32) |
| clkgen | non-overlap gap (15-100 ns), at the clock lines' far end | 20.3-53.3 ns | clkgen_char |
| clkgen | phiXd delay (3-10 ns) | 3.89-7.40 ns | clkgen_char |
| tgate | on-resistance, worst over 0.15-1.0 V | 1.9 kOhm (ff) to 91 kOhm (ss_1p08V_m40C at 0.55 V) | tgate_char |
| tgate | charge injection onto 1 pF at 0.3 V (budget 1 fC) | 0.75-0.85 fC | tgate_char |
| tgate | charge injection into a summing node held by OTA1 (budget 1 fC) | 0.62-0.78 fC | tgate_char |
| tgate | leakage into a summing node, open, both sides at 0.3 V (budget 10 pA at 85 C) | 12.2 pA at ss_1p08V_85C (missed), 0.17-3.8 pA elsewhere | tgate_char |

Known limits of this cut: OTA1's DC gain misses its 60 dB budget at tt and ss_1p08V_85C (a gain
boost of the NMOS cascodes is the planned fix; the leak it leaves puts the noise-shaping zero near
8 Hz); the step at ff_1p32V_m40C reads 66.6 nA, 1.4 nA inside its limit,
because I_FS follows the MIM capacitance; the whole-circuit transient needs a tight solver
setting, about 16 CPU-minutes a step run (docs/design-notes/benches.md).
