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
| p1, s1 (ota1_a0_db, ota1_swing_v) | OTA1's gain over its output level a side: the leak at each level, and the clip where the gain has fallen 20 dB below its value at zero | char_ota: op and a 1 Hz AC at 0 to 0.45 V a side, outputs held through 1e12 H as pm1 holds them |
| b2 (gain_s2), a2 (packet2_k1), o2 (offset2_k1) | C_s2 / C_int2, DAC2's packet in k1, INT2's offset a cycle | char_int: least squares of x2's steps on x1, y, 1 and the test current's presence (it moves x1 between x1's reading and INT2's sampling) |
| p2, s2 (ota2_a0_db, ota2_swing_v) | OTA2's leak and clip, as OTA1's | char_ota, OTA2's outputs set by a DC feedback loop through 1e12 H so that its own CMFB works (failure 2) |
| v_os, h (comp_offset_mv, comp_hyst_mv) | the comparator's threshold, and half its shift with the last decision | char_comp: two copies strobed twice a run, the first strobe deciding +60 mV (a 1) or -60 mV (a 0), a binary search of 9 runs over +/-32 mV on the second |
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
   53.9 and 57.6 dB, as pm2. OTA1 keeps the held outputs (its single stage reads 58.0-63.1 dB
   there, as pm1's a0_db).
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
