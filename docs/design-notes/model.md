# The modulator's model: design notes

Files: `model/modulator.py` (the loop with its measured non-idealities), `model/characterise.py`
(the parameters from the block runs' figures), `benches/blockchar.py` (the block runs at the
run's own corner and sample), the block decks `benches/char_int.sp`, `benches/char_ota.sp`,
`benches/char_comp.sp` and the noise bench's `benches/noise.sp`, the sndr bench
`benches/sndr.py`, and the step bench's model part in `benches/loop.py`; tests in
`tests/test_modulator.py`.

## Equations

States in units of the nominal packet voltage a side, k1 = Q_FS / C_int1 = 351.6 fC / 6.5 pF =
54.09 mV; x1 and x2 are the differential outputs over 2 k1. With every parameter at its ideal
value the model is model/ideal.py's loop bit for bit (tested).

    y[n]    = sgn(x2[n] - v_os + h y[n-1])
    x1[n+1] = clip(p1 x1[n] + u[n] / c + t(code) + e[n] - a1 y[n], +/- s1)
    x2[n+1] = clip(p2 x2[n] + b2 x1[n] - a2 y[n] + o2, +/- s2)
    p       = 1 - C_sw / (A(x) C_int)

x1[n] is INT1's output at the end of phi1 of cycle n (the step row reads it at mid-phi1; no
packet moves it in between), x2[n] INT2's at the end of phi2 of cycle n - 1, where the strobe
reads it. A window of N cycles is read as the step row reads the transistors:
I = I_FS (mean(y) + (x1[k0 + N] - x1[k0]) / N), with the nominal I_FS and C_int1.

## Parameters and the block run that measures each

Every run of the sndr and step benches makes these runs itself, at its own corner and sample,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (INT1's cells extracted); nothing is taken from
another run, and a block run that fails (an ngspice error, a figure not printed, a waveform that
stops short, a fit that is not the linear integrator) ends the bench with no figure.

| parameter | meaning | block run |
|---|---|---|
| c (cap_scale) | C_int1 as built over nominal (the kit's capacitor corner and the extracted wiring together); the input's gain in x1 is 1 / c | char_int: a 22.5 nA test current from the middle of cycle 5 on; its gain on x1 from two code-00000 windows, before it and with it (the kit's own corner, cap_carea, is printed beside it as kit_cap_scale) |
| a1 (packet1_k1) | DAC1's packet over C_int1, in k1 | char_int: INT1 into INT2 (loaded by the comparator, its strobe held low as in pm2), open loop, 2 cycles of rst, a settling cycle and 15 cycles with a fixed bit pattern (18.5 cycles, 72 us; cycle 5, where the test current rises, is left out of INT1's fit); least squares of x1's steps on y, the test charge and the code windows |
| t(code) (trim_code0_na, trim_step_tK_na) | the trim current at code 00000 (the offset of DAC1 and the switches) and each bit's step, read with the nominal C_int1 as int1_packet reads them | char_int: code 00000 for two cycles before the test current and two with it, then each bit alone for two |
| p1, s1 (ota1_a0_db, ota1_swing_v) | OTA1's gain over its output level a side: the leak at each level, and the clip where the gain has fallen 20 dB below its value at zero | char_ota: op and a 1 Hz AC at 0 to 0.45 V a side, OTA1 in a DC feedback loop through 1e12 H with a level shift (its offset absorbed), its output common mode closed at DC on the CMFB sinks' gates (section 'Block runs under mismatch') |
| b2 (gain_s2), a2 (packet2_k1), o2 (offset2_k1) | C_s2 / C_int2, DAC2's packet in k1, INT2's offset a cycle | char_int: least squares of x2's steps on x1, y, 1 and the test current's presence (it moves x1 between x1's reading and INT2's sampling) |
| p2, s2 (ota2_a0_db, ota2_swing_v) | OTA2's leak and clip, as OTA1's | char_ota, OTA2's outputs set by a DC feedback loop through 1e12 H so that its own CMFB works (failure 2) |
| v_os, h (comp_offset_mv, comp_hyst_mv) | the comparator's threshold, and half its shift with the last decision | char_comp: one comparator strobed four times a run, +60 mV (a 1), a test, -60 mV (a 0), a test, each test 190 ns after its set-up strobe; a binary search of 9 runs over +/-32 mV on each test (design review M2) |
| e[n] (noise_white_pa_rthz, noise_capacitive_pa_rthz) | input-referred current noise: OTA1's noise sampled by C_sw and the kT/C of DAC1 and the trim (white), OTA1's noise on the input capacitance (a first difference of white noise, rising with frequency), each at the noise bench's 1 kHz density, from a generator seeded by the bench (seed 1) | noise.sp, the noise bench's own deck, run again at the corner |

The switched and integrating capacitances of the leak are the architecture's (C_sw1 = 990 fF and
C_int1 = 6.5 pF, C_sw2 = 590 fF and C_int2 = 1 pF a side): their ratio does not move with the
capacitor corner. INT2's own noise (OTA2 and C_s2's kT/C) is left out: the first integrator's
gain shapes it by more than 30 dB in the band.

Each block run is checked before its figures are used: ngspice's log must hold no error, every
figure must be printed and finite, char_int's waveform must reach its last sample, both fits'
residuals must be under 0.002 k1 (0.11 mV a side; the clean runs give 0.0002-0.001), the
comparator's set-up strobes must decide their +/-60 mV as set, and every ratio and trim step must
lie within a factor 1.5 of its ideal value with its sign. char_int runs on the trapezoidal solver
(KLU, reltol 1e-4, abstol 1e-10, 200 ns largest step) and, if that run stops or its fit is not
clean, once more on gear at reltol 1e-4 with a 20 ns largest step; a second failure fails the
bench (tested by hand: an empty netlist ends the sndr bench with exit status 1 and no figure).

## Figures

All on INT1's cells extracted (signoff/stiloop.toml), the model on parameters from block runs at
the same corner, no mismatch, noise seed 1; runs of 2026-12-24, three at a time beside one CI job
on the 8 cores.

sndr (`signoff sim signoff/stiloop.toml sndr --corner CORNER --out build/sndr6_CORNER`, commit
0c4918f; c from the test charge, the kit's own corner in brackets):

| corner | sndr_db (model) | c (kit) | packet1_k1 | trim t0 / t3 / t4, nA | gain_s2 | packet2_k1 | OTA1 A0, swing | OTA2 A0, swing | comp offset / hyst, mV | noise white / capacitive, pA/rtHz | fit residuals, k1 | char CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 80.24 | 1.0095 (1.0) | 0.99771 | 1.0359 / 8.247 / -16.383 | 0.4978 | 0.9947 | 60.3 dB, 0.428 V | 56.6 dB, >= 0.45 V | 0.00 / -0.06 | 0.051 / 0.015 | 0.00019 / 0.00039 | 47.1 |
| ss_1p08V_85C | 81.34 | 1.1108 (1.1) | 0.99627 | 1.0249 / 8.194 / -16.281 | 0.4967 | 0.9927 | 58.0 dB, 0.362 V | 53.9 dB, 0.435 V | 0.00 / -0.06 | 0.059 / 0.017 | 0.00021 / 0.00096 | 44.1 |
| ss_1p08V_m40C | 81.53 | 1.1082 (1.1) | 0.99803 | 1.0300 / 8.209 / -16.310 | 0.4985 | 0.9943 | 61.8 dB, 0.381 V | 57.6 dB, >= 0.45 V | 0.00 / +0.06 | 0.047 / 0.013 | 0.00017 / 0.00077 | 51.3 |
| ff_1p32V_m40C | 83.94 | 0.9083 (0.9) | 0.99924 | 1.0487 / 8.312 / -16.502 | 0.4984 | 0.9965 | 63.1 dB, >= 0.45 V | 59.8 dB, >= 0.45 V | 0.00 / -0.06 | 0.042 / 0.012 | 0.00018 / 0.00017 | 49.8 |

- sndr.sndr_db (model, -6 dBFS at 984.375 Hz, 16,384 points after 1,024 of settling, Hann,
  0.8-1.2 kHz): worst 80.24 dB at tt_1p20V_27C, 80.24-83.94 dB over the four corners, against 66
  (row sndr) and 72 (the stretch). The ideal loop reads 80.69 dB at the same tone
  (model/ideal.py): quantisation, not the measured non-idealities, sets the figure. It moves by a
  few dB between parameter sets that differ in the fourth digit (at tt_1p20V_27C: 82.42 dB in
  build/sndr2, 80.93 in build/sndr3, 83.73 in build/sndr5, 80.24 in build/sndr6, the block runs'
  settings and fits changing between them): the second-order loop's idle tones fall in and out of
  the band, as the ideal loop's 84.7 dB at 0.5 FS against 80.7 dB at -6 dBFS (0.501 FS) show.
  Every run stays 14 dB above the row.
- INT1's largest state 2.6-2.8 packets (140-153 mV a side) and INT2's 1.8-2.2: inside both
  swings everywhere, so the clip never acts at -6 dBFS.
- The model's INT1 leak is 1.1-1.9e-4 a cycle and INT2's 0.6-1.2e-3, against the loop's
  (1 - z^-1) of 0.0245 at 1 kHz: neither moves the figure.
- c reads 0.75-1.0% above the kit's capacitor corner at every corner (1.0095 at typical): the
  extracted INT1 adds wiring capacitance to C_int1 that the kit's corner does not scale.
- The trim's steps on the extracted cells read 1.025-1.049 nA a unit (t4 -16.28 to -16.50 nA),
  3-5% above the schematic's 0.991 nA (the same deck with --schematic at tt_1p20V_27C:
  0.9907 / 1.9941 / 3.9931 / 7.9784 / -15.950 nA, build/sndr3_sch_tt, commit c8f355b) and above int1_packet's
  schematic figures: the extracted wiring adds capacitance that switches with the units'
  bottom plates. The model takes the extracted steps, as the transistor benches see them; the
  DNL and the monotonic carry are not moved (each step scales alike).
- The block runs took 44.1-51.3 s of CPU a run (char_cpu_seconds; of it char_int, 18.5 cycles of
  INT1 into INT2, 30-38 s, char_comp 7 s, char_ota 3 s, noise 1 s), three runs sharing the
  machine with a CI job; a whole sndr run a few tenths of a second more.

Step and agreement (step bench, benches/loop.py step: the block runs at the same corner before
the chain, the transistors' 0 -> 60 nA step with INT1's cells extracted, then the model over the
same two windows, cycles 12-43 and 44-243; `signoff sim signoff/stiloop.toml step --corner
tt_1p20V_27C --out build/RUN`):

| run | commit | c | step_na (transistors) | model_step_na | agreement_na | CPU s: chain / block runs |
|---|---|---|---|---|---|---|
| build/step_tt | working tree before c8f355b (char_int at the default reltol) | 1 (kit) | 59.5476 | 60.1192 | 0.5716 | 957.6 / 29.1 |
| build/step2_tt | c8f355b | 1 (kit) | 59.5476 | 60.1193 | 0.5717 | 987.5 / 38.7 |
| build/step3_tt | 9b9cf9f (c from the test charge) | 1.00946 | 59.5476 | 59.5568 | 0.0092 | 973.7 / 45.8 |

The other three corners were not run here (CI runs the step at every corner). Commit 0c4918f
changed INT2's fit alone after build/step3_tt (the step's reading rests on INT1's c, a1 and code-0
current; INT2's parameters shape only the bit pattern, which the window reading corrects). Each
chain: 26 pieces, 3 restarts, no decision retry. The block runs add 29-46 s of CPU to a step run
of about 1,000 s (4-5%).

The first runs' 0.57 nA was a gain difference of 0.95%, and its cause was found in the
transistors' own waveforms: fitting x1's per-cycle steps of build/step_tt (loop.wave, cycles
12-243) as x1[n+1] - x1[n] = c0 + u on[n] - a1 y[n] gives a1 = 0.99783, the block run's packet
(0.99774) to 1e-4, but u = 0.66007 packets a cycle for the 60 nA step, 59.41 nA where the model
took 60.0 nA / c with c = 1 from the kit's capacitor corner: C_int1 as extracted is about 1%
over nominal. Fix (commit 9b9cf9f): c from charge, a test current in char_int (failure 4).

## Failures, with cause and fix

1. **The comparator kept 3 mV of its last decision.** Run: the first sndr run at tt_1p20V_27C
   (build/sndr_tt), char_comp with 10 ns of precharge between its two strobes: thresholds -2.94
   mV after a 1 and +3.06 mV after a 0, so h = 3.0 mV, and the model read 77.35 dB. Cause: the
   bench, not the comparator: 10 ns do not precharge the StrongARM's nodes; with 48, 98 and 190
   ns of precharge (scratch copies, tt_1p20V_27C) the thresholds were +/-0.06 mV, the search's
   resolution. In the loop the comparator precharges through phi2, about 1.9 us. Fix: 190 ns of
   precharge, and a 1 ns largest time step (the same thresholds as on 20 ps, in 7 s of CPU
   against 108 s). The sndr bench then read 81.81 dB there (build/sndr_tt2).
2. **OTA2's gain read 31-35 dB at the slow corners.** Run: sndr at ss_1p08V_85C and
   ss_1p08V_m40C (build/sndr_CORNER), char_ota holding OTA2's outputs at vcmo +/- lvl as pm1 holds
   OTA1's: 30.9 and 35.5 dB against pm2's 53.9 and 57.6 dB. Cause: OTA2's common-mode loop runs
   through both stages; with both outputs held by sources the loop is open, and its first
   stage's outputs move to a rail. Fix: a DC feedback loop through 1e12 H from each output to
   the other input, with a source of lvl in each, so that OTA2's own CMFB holds the common mode:
   53.9 and 57.6 dB, as pm2. OTA1 kept the held outputs (its single stage reads 58.0-63.1 dB
   there, as pm1's a0_db) until the mismatch runs (next section) put it in a loop too.
3. **The integrators' block run cost 58 s of CPU and misread the trim on the schematic.** Runs:
   the first sndr run at tt_1p20V_27C (gear, reltol 1e-4, 20 ns largest step, comparator strobed:
   58.5 s of CPU for char_int alone), then scratch copies of char_int at tt_1p20V_27C. With the
   strobe held low and the trapezoidal solver at the default reltol and a 200 ns largest step the
   extracted cells gave the same fit to 4 digits in 15 s, but the schematic INT1 read code 00000
   at -0.15 nA and code 00010 at 0.24 nA (fit residual 0.0147 k1), and at a 50 ns largest step
   still -0.18 nA with a residual of 0.0023; gear at the default reltol read -0.95 nA. Cause: a
   trim unit moves x1 by 0.6 mV a cycle, which is the default reltol's tolerance on a 0.6 V node:
   the solver's error, not the circuit. Fix: reltol 1e-4 on the trapezoidal solver (26 s on the
   extracted cells; the schematic INT1 stops there at 45 us with 'timestep too small'), gear at
   reltol 1e-4 as the second try (the schematic then reads 0.991 nA a unit, code 0 at 0.0004 nA,
   residual 7e-5), and the residual limit at 0.002 k1 from 0.01, so that a run like the 50 ns one
   is refused. On 0c4918f the schematic INT1's trapezoidal run went through and its fit was
   refused (residual 0.018 k1); the gear run then read c = 1.0044, 0.9901 nA for t0, residual
   7e-5, and sndr 80.41 dB, at 92.5 s of CPU for the block runs (`signoff sim
   signoff/stiloop.toml sndr --corner tt_1p20V_27C --schematic --out build/sndr6_sch_tt`). The
   configuration that CI runs simulates INT1's cells extracted, where the first setting passed
   at every corner.
4. **A test current switched cycle by cycle did not read C_int1.** To read c (C_int1 as built
   over nominal) from charge, a +/-30 nA test current was switched on in one cycle of each
   two-cycle window of char_int (its edges 80 ns after x1's reading, after INT2 has sampled it),
   and the fit took its gain beside the packet and the trim (run: sndr at tt_1p20V_27C,
   build/sndr4_tt_1p20V_27C, not committed). Seen: the fit's residual 0.0030 k1 on both solver
   settings, the trim's code 00001 at 1.56 nA, and a gain of 0.987 against the 0.990 that the
   step run's own waveforms give. Cause: each edge of the test current moves the summing nodes'
   error voltage, and the 10 pF detector takes C_det times that step, a few fC, at one edge and
   gives it back at the next: a charge that a current switched cycle by cycle moves between the
   windows, and that a constant current does not. Fix (9b9cf9f): a constant 22.5 nA from the
   middle of cycle 5 on, cycle 5 left out of the fit, and a second code-00000 window after it
   (three more cycles, 30-38 s of CPU for char_int against 26): c = 1.0095 at tt_1p20V_27C. Its
   move of x1 between x1's reading and INT2's sampling (0.16 mV) then showed in INT2's fit
   (residual 0.0016 k1 at ss_1p08V_m40C against the 0.002 limit); 0c4918f gives INT2's fit a
   column for it (0.0008).

## Block runs under mismatch (char_ota, char_comp; design review M2)

The calibration bench runs the block runs with 8 mismatch samples at each corner, so each block
run must read one circuit's parameters at that sample. Two of them did not.

**char_ota held OTA1's inputs and outputs with sources.** Its inputs sat at 0.30 V and its
outputs at vcmo +/- lvl through 1e12 H, so OTA1's own offset, times its transconductance, ran
into the holding sources, and the gain was read at an operating point that the integrator never
has. Now OTA1 sits in a DC feedback loop as OTA2 already did: each output reaches the other
side's input through 1e12 H and a source of lvl +/- (vcmo - vcmi) (the level shift, since OTA1's
inputs sit at 0.30 V and its outputs at vdd/2); the AC test enters each input through 1 F.
A folded cascode without its common-mode loop has no DC output level of its own, and the deck
keeps OTA1's CMFB as before (phi1, rst high, cmc at vbn), so the bench closes the common mode at
DC on the CMFB sinks' gates (cmcg): 10 MOhm from each input senses the inputs' common mode,
cmcg follows it less a source Vcs through 1e12 H, and 1 F holds cmcg at vbn above DC. Vcs is
corrected at each level from an operating point, so the outputs' common mode lands on vcmo
(within 0.08 mV at tt_1p20V_27C); the outputs then sit at vcmo +/- lvl to within lvl / A, at
most 1.4-7.3 mV off (at 0.45 V, over the four corners; ota1_level_err_mv, printed for the log).
The levels are set by alter (the circuit is parsed once, no alterparam and reset). The printed
names, levels and order are unchanged.

**char_comp made its hysteresis from two comparators.** It found the threshold after a 1 on one
copy and after a 0 on another; under mismatch h = (after0 - after1) / 2 was the two copies'
offset difference (sample 1 at tt_1p20V_27C: -1.06 and +2.56 mV, h = 1.81 mV). Now one instance
is strobed four times a run: +60 mV at 2 ns (decides 1), the test value from 100 ns and a strobe
at 202 ns (threshold after a 1), -60 mV and a strobe at 232 ns (decides 0), the test value from
330 ns and a strobe at 432 ns (threshold after a 0). Each test comes 190 ns after its set-up
strobe, as before (failure 1); the set-up strobe after the first test needs no long precharge
(60 mV against the 3 mV that 10 ns leaves), and pre_wrong still counts a set-up strobe that did
not decide as set. One PWL source in series with the p input carries both test values, rewritten
by alter each run; the binary search (9 runs over +/-32 mV), the loads, the 1 kOhm / 1 pF sources
and the printed names are kept, and offset_mv and hyst_mv are printed beside them. The deck has
no .include of its own, so it runs both under benches/blockchar.py and as a signoff deck bench
(char_comp in benches/blocks.toml).

**Cost**, each deck run alone one after the other on the nominal tt_1p20V_27C decks of
build/sndr_nom_tt with other jobs on the machine: char_ota 6.6 s of CPU (the old deck 8.2 s),
char_comp 7.8 s (the old 8.0 s).

### Nominal gains, old deck against new

`signoff sim build/compare.toml ota_before ota_after --corner
tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C -j 3 --out build/cmp_ota` (build/compare.toml:
a scratch copy of signoff/stiloop.toml with the decks of b1b8fff and of f69d03e as deck benches, not
committed; OTA1 extracted, OTA2 schematic). OTA1, dB at 0 / 0.2 / 0.3 / 0.4 / 0.45 V a side:

| corner | old | new | A0 difference |
|---|---|---|---|
| tt_1p20V_27C | 60.34 / 60.44 / 56.34 / 44.00 / 37.39 | 60.41 / 60.51 / 56.40 / 44.14 / 37.70 | +0.07 |
| ss_1p08V_85C | 58.01 / 57.06 / 46.70 / 31.36 / 21.01 | 58.16 / 57.11 / 46.76 / 31.75 / 21.67 | +0.15 |
| ss_1p08V_m40C | 61.76 / 61.72 / 54.22 / 39.58 / 29.48 | 61.96 / 61.91 / 54.20 / 39.68 / 30.02 | +0.20 |
| ff_1p32V_m40C | 63.08 / 63.16 / 62.93 / 55.92 / 47.45 | 63.01 / 63.09 / 62.91 / 55.98 / 47.63 | -0.07 |

A0 moves by -0.07 to +0.20 dB, every level up to 0.35 V by at most 0.20 dB, and 0.4-0.45 V by up
to +0.66 dB (ss_1p08V_85C at 0.45 V, where the gain is 21 dB and the old deck's zero input
difference was furthest from the loop's). OTA2's deck is unchanged: its gains agree to 0.003 dB.
The model's A0 per corner in the table above (60.3 / 58.0 / 61.8 / 63.1 dB) thus becomes 60.4 /
58.2 / 62.0 / 63.0 dB.

Under mismatch (`signoff sim build/compare.toml ota_before ota_after comp_before comp_after
--corner tt_1p20V_27C --samples 8 -j 3 --out build/cmp_mc_tt`), OTA1's A0 read 60.21-60.43 dB on
the old deck and 60.36-60.50 dB on the new: the old deck's error was -0.11 to +0.10 dB about the
nominal shift of +0.07 dB, small because OTA1's offset is small (samples 1-3: -0.46, -0.36 and
+0.18 mV, read from the new loop's input difference at zero level; design sigma 0.6 mV), not the
few mV feared. The comparator's old copies there read h from -5.31 to +9.56 mV; the single
instance reads -0.0625 to +0.125 mV.

### Runs and their figures

All with INT1's cells extracted and the other cells schematic (signoff/stiloop.toml), on commit
f69d03e, 3 runs at a time beside other jobs on the 8 cores:

- `signoff sim signoff/stiloop.toml sndr --corner tt_1p20V_27C --samples 8 -j 3 --out
  build/sndr_mc_tt` (nominal and 8 samples): every run completed, char_int on its first setting
  (char_int_tries 1), fit residuals 0.00019-0.00020 / 0.00033-0.00054 k1 (limit 0.002), pre_wrong
  0; noise terms within 0.2% of each other (in_pa_rthz 0.05286-0.05295); 56-71 s of CPU a run for
  the block runs.
- `signoff sim signoff/stiloop.toml sndr --corner ff_1p32V_m40C --samples 8 -j 3 --out
  build/sndr_mc_ff`: every run completed on char_int's first setting, residuals 0.00018 /
  0.00015-0.00019 k1, pre_wrong 0; 62-69 s of CPU a run.
- `signoff sim signoff/stiloop.toml sndr --corner tt_1p20V_27C --out build/sndr_nom_tt`
  (nominal): sndr_db 82.23, OTA1 60.41 dB and 0.429 V, OTA2 56.60 dB, comparator offset 0 and
  hysteresis -0.0625 mV (the search's resolution), code 0 at -0.0098 nA, c 1.0095; 64.8 s of
  CPU (char_int 47.8 s). Its parameters agree with those of build/sndr6_tt (80.24 dB, 0c4918f) to
  the digits of the table in 'Figures' except OTA1's A0 (60.3 to 60.41 dB); a move of 2 dB on
  such a change is what that section shows of the idle tones, as is ff_1p32V_m40C's 81.52 dB
  here (OTA1 63.01 dB) against 83.94 there (63.1 dB).
- `make comp-mc` (`signoff sim benches/blocks.toml char_comp --corner tt_1p20V_27C`, then the same
  with `--samples 8 -j 3`; the comparator, nand2 and dacdrv schematic, as in both
  configurations): the nominal run reads +0.0625 / -0.0625 mV; the samples below, the same
  thresholds to the last digit as the comparator block runs of build/sndr_mc_tt.

tt_1p20V_27C (build/sndr_mc_tt; comparator figures also from make comp-mc, build/comp_mc):

| run | thr after 1 / after 0, mV | comp offset, mV | comp hysteresis, mV | OTA1 A0, dB | OTA2 A0, dB | trim code 0, nA | sndr_db |
|---|---|---|---|---|---|---|---|
| nominal | +0.0625 / -0.0625 | 0 | -0.0625 | 60.41 | 56.60 | -0.010 | 82.23 |
| sample 1 | -1.0625 / -1.0625 | -1.0625 | 0 | 60.44 | 56.60 | -0.137 | 81.82 |
| sample 2 | +1.0625 / +0.9375 | +1.0 | -0.0625 | 60.48 | 56.60 | +0.059 | 82.76 |
| sample 3 | -10.4375 / -10.4375 | -10.4375 | 0 | 60.36 | 56.61 | +0.008 | 81.94 |
| sample 4 | +7.5625 / +7.5625 | +7.5625 | 0 | 60.39 | 56.60 | -0.119 | 81.97 |
| sample 5 | +13.0625 / +13.3125 | +13.1875 | +0.125 | 60.39 | 56.54 | +0.001 | 84.69 |
| sample 6 | -8.3125 / -8.3125 | -8.3125 | 0 | 60.40 | 56.47 | -0.094 | 79.87 |
| sample 7 | -4.9375 / -4.9375 | -4.9375 | 0 | 60.50 | 56.58 | +0.031 | 81.38 |
| sample 8 | -5.6875 / -5.6875 | -5.6875 | 0 | 60.47 | 56.58 | +0.027 | 80.34 |

ff_1p32V_m40C (build/sndr_mc_ff):

| run | comp offset, mV | comp hysteresis, mV | OTA1 A0, dB | OTA2 A0, dB | trim code 0, nA | sndr_db |
|---|---|---|---|---|---|---|
| nominal | 0 | -0.0625 | 63.01 | 59.78 | -0.008 | 81.52 |
| sample 1 | -1.1875 | 0 | 63.07 | 59.79 | -0.149 | 80.61 |
| sample 2 | -1.875 | +0.0625 | 63.11 | 59.77 | +0.063 | 82.64 |
| sample 3 | -8.625 | -0.0625 | 62.95 | 59.82 | +0.011 | 82.88 |
| sample 4 | +9.0 | +0.0625 | 63.00 | 59.78 | -0.121 | 80.99 |
| sample 5 | +13.1875 | 0 | 62.99 | 59.73 | +0.006 | 82.94 |
| sample 6 | -9.4375 | 0 | 62.98 | 59.66 | -0.087 | 80.05 |
| sample 7 | -4.8125 | 0 | 63.13 | 59.77 | +0.034 | 81.26 |
| sample 8 | -4.25 | +0.0625 | 63.12 | 59.77 | +0.020 | 81.51 |

Every sample's hysteresis is within two steps of the search (0.125 mV) of the nominal run's
(-0.0625 mV), as design review M2 asks, while the offsets spread over -10.4 to +13.2 mV. OTA1's
swing reads 0.428-0.430 V at tt_1p20V_27C and at least 0.45 V at ff_1p32V_m40C. sndr_db spans
79.87-84.69 dB (tt) and 80.05-82.94 dB (ff), against 66 (row) and 72 (stretch).

char_int and noise under mismatch: both ran clean in all 18 sample runs above (INT1 is in
closed loop in char_int). noise.sp still holds OTA1's outputs and summing nodes through 1e12 H,
as char_ota did; its terms moved by under 0.2% between samples (in_pa_rthz 0.05286-0.05295 at
tt, 0.04372-0.04377 at ff), so it was left as it is. pm1.sp holds OTA1 the same way; it is not a
model block run and was not run here under mismatch.

### Failures met here, with cause and fix

5. **OTA1's output common mode sat 4.2 mV above vcmo** (scratch deck of the first loop, 1 GOhm
   sense resistors, Vcs from vbn once, tt_1p20V_27C). Cause: 8.5 pA flows into the CMFB sinks'
   gates through the sense path (the model's gate current) and drops 4.2 mV across the two 1
   GOhm in parallel; the sinks' needed gate voltage also moves 3 mV between 0 and 0.45 V a side.
   Fix: 10 MOhm sense resistors (the gates' current then drops 0.04 mV; their load on the
   outputs at DC is under 0.5 nA, and at 1 Hz the inputs are driven through 1 F) and Vcs
   corrected at each level from an operating point: within 0.08 mV.
6. **char_ota cost 23 s of CPU in the sndr run** (a first sndr run at tt_1p20V_27C with 8
   samples on the deck before 4e02212, its folder since replaced; that run's deck timed alone
   again: three operating points a level, against the old deck's one). Cause: ngspice's Newton
   from zero fails on these DC loops, and both gmin stepping methods fail too, about 2,800
   iterations and 2 s an operating point before source stepping finds it (the old deck's held
   outputs had the same cost per point). Fix: `.option gminsteps=0`, straight to source stepping
   after the first Newton: 180 iterations, the same gains to 1e-4 dB, 6.6 s for the deck.

A point left open: OTA1's CMFB is held (rst high) in char_ota, as in pm1 and noise, so above DC
its common mode is not held. With rst low, so that the sense caps carry the outputs' common mode
to the sinks at 1 Hz as the switched CMFB does in operation, the gain above 0.25 V a side falls
much faster (a scratch deck at tt_1p20V_27C, not committed: 50.5 dB at 0.3 V and 41.8 dB at
0.35 V against 56.4 and 50.8), so the model's clip would come at about 0.37 V instead of 0.43 V.
The modulator's INT1 stays within 0.16 V a side in these runs (x1_peak_k1 2.6-2.8, 142-153 mV),
where both readings agree within 0.4 dB, so neither the leak nor the sndr depends on the choice; the
deck keeps pm1's convention.

## The same part in the block runs and the whole circuit (design review N2)

The kit draws each transistor's mismatch (agauss in its instance parameters) as ngspice expands
the subcircuits, in netlist order. The whole circuit listed clkgen and the reference resistors
before INT1, char_int two reference resistors and dacdrv, so sample k was one INT1 in the model's
block runs and another in the whole circuit (the design review read a correlation of 0.12).

- Run (2026-12-24, ngspice alone, no analysis: `show all` after loading, tt mismatch libraries,
  seed 3, the schematics): the whole circuit against char_int's netlist. INT1's 80 named MOSFETs
  drew the same delvto in both decks with INT1 first in each, and none of them the same with the
  order as it was; the capacitors and resistors read alike either way.
- Fix: INT1 is the first instance in cells/stiloop.spice, benches/char_int.sp,
  benches/int1_packet.sp and benches/trim_dnl.sp (a comment says why). The harness places
  nothing with mismatch before the modulator; pm1 and noise instantiate OTA1 first, as INT1 does.
- Check: `signoff sim signoff/stiloop.toml offset` and `... cal`, both `--corner tt_1p20V_27C
  --samples 2` (INT1 extracted with its fingers merged, the rest schematic; build/n2/offsetm and
  build/n2/cal): the transistors' offset (offset_actual_capacitance less the 5 nA) read +0.041 and
  -0.171 nA, the model's own (cap_scale x trim_code0_na) +0.066 and -0.142 nA: differences
  -0.025 and -0.029 nA, within 0.05. `make offset-model` makes the same comparison for every
  corner and sample of the sign-off run (benches/offset_model.py); the figures of the CI run are
  in the review table.
