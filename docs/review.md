# Review table

Each finding of the design review of the plan (R1-R10), and each case of the second review of
the plan, with the test or run that covers it and its result, or "open" with the reason. Figures
are from the schematic unless a row says otherwise; the section Runs names the commands that made
them.

| finding | what covers it | result |
|---|---|---|
| R1 early search windows cannot resolve their bits | controller bench and cal runs with the net offset within +/-0.3 nA of each trial point and at both range ends | open: the controller (rtl/stiloop_cal.sv) and the model are not built yet; the plan's five windows of 448 cycles go into the controller's description |
| R2 offset-binary search into a two's-complement trim | trim port two's complement (t4 = -16 units) in cells/trim.spice; int1_packet reads each bit's step; controller bench of the 32 codes | done for the trim: each bit's step at the four corners 0.990-0.999 nA a unit (t4 -15.83 to -15.99 nA), code 0 within 0.010 nA of zero, -1 code at -0.996 nA (tt), so monotonic across the carry (int1_packet, schematic); controller part open (not built) |
| R3 offset bench ran INT1 open loop | offset bench closes the whole loop (trim 00000) and reads I_FS mean(y) + C_int1 dv1 / (32 T_s) (benches/loop.py offset); one recorded run with 17 nA of dark current outside CI (benches/blocks.toml, make records) | bench written (benches/loop.py offset, whole loop closed); the recorded 17 nA runs at ss_1p08V_m40C (make records) stopped at 45 and 141 us on the solver NaN of docs/design-notes/benches.md, so no reading yet: open |
| R4 OTA1 noise sampled by the switched capacitors | benches/noise.sp prints each term: OTA noise on C_sw, OTA noise on the input capacitance, DAC1 and trim kT/C, from .noise and the measured C_sw at the corner's temperature | done: 0.044-0.062 pA/rtHz at the four corners, each term printed (noise, schematic estimate); the model's use of the terms is open (model not built) |
| R5 trim phases against the 1 nA step | trim switching rule of the architecture (phi1 to one fixed reference, crossed for the -16 group; phi2 reference chosen by the bit); benches/int1_packet.sp at every corner: each bit's step, code 0, and the -16/+15 carry | done for the trim: each bit's step at the four corners 0.990-0.999 nA a unit (t4 -15.83 to -15.99 nA), code 0 within 0.010 nA of zero, -1 code at -0.996 nA (tt), so monotonic across the carry (int1_packet, schematic) |
| R6 reset shorted C_int1 and released in the cm window | rst holds the summing nodes at vcmi and the outputs at vcmo, lasts 4 cycles (benches/harness.spice); cm bench from a supply ramp at every corner | cm bench from a supply ramp, rst 4 cycles: INT1 2.9 / 5.7 / 1.1 mV and INT2 3.1 / 4.5 / 2.1 mV at tt_1p20V_27C / ss_1p08V_85C / ff_1p32V_m40C (limit 20 mV); at ss_1p08V_m40C the transient stops at 70 us on the solver NaN: open there; the summing-node common mode through rst release is plotted at tt_1p20V_27C in docs/plots/startup_tt.png (-3.0 to +0.05 mV from vcmi at the middle and end of each phase, cycles 4 to 32) |
| R7 trim step and reach move with the capacitor corners | cal runs at ff with the offset at both ends of +/-12 nA | open: needs the controller and the model |
| R8 INT1 swing headroom at ss_1p08V_m40C | the step bench prints x1_peak_mv (INT1's largest excursion a side from vcmo) at every corner | open: the step bench prints it, but no step run has gone through yet (docs/design-notes/benches.md) |
| R9 CI budget | each whole-loop bench prints run_seconds; the CI run time is recorded here | each whole-loop bench prints run_seconds; the step and offset benches are out of CI for now, so CI runs only pm1, pm2, noise (seconds), cm (4 runs) and power (1 run), about 5 minutes in all on 8 cores (.ci/run in a clean clone); the whole-loop setting costs about 1.4 s of CPU a simulated microsecond, which puts the full plan (32 offset runs, 4 steps) near 5 CPU-hours against 130 CPU-minutes: open, a design fault to mend with the solver failure |
| R10 step margin at the fast corner | step bench at ff_1p32V_m40C; packet measured by int1_packet | open: no step run has gone through at ff_1p32V_m40C yet; the packet there reads 350.1/350.6 fC against 351.6 (int1_packet), 0.3% low |
| Second review, case 1: the offset row read 9% low at the slow corners | benches/loop.py offset prints offset_na as the reading further from zero of two: nominal I_FS and C_int1, and both scaled by the corner's MIM capacitance per area (read from the kit's cap_carea in the run); tests/test_measure.py checks the choice in both orders and signs; the project's configuration keeps the case as its own row offset_actual_capacitance on offset_actual_na | fixed in the bench (offset_na is the larger-magnitude reading; tested in tests/test_measure.py); the offset row itself is still pending, with the bench out of CI, and the project row comes with it |

## Runs

All from the project root, schematic, on 2026-12-23:

- `signoff sim signoff/stiloop.toml pm1 --corner tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C -j 4`, and the same for pm2 and noise;
- `signoff sim signoff/stiloop.toml cm --corner ...` (one run at tt_1p20V_27C, one at the other three corners) and `power --corner tt_1p20V_27C`;
- `signoff sim benches/blocks.toml int1_packet ...` (block bench, four corners), comp_char, clkgen_char, tgate_char, int2_step;
- `make records` (R3) and `signoff sim benches/blocks.toml step --corner ...` (backward Euler), which stopped as noted;
- `.ci/run` in a clean clone with an empty HOME: 18 tests passed, `signoff run` ended SIGNOFF OPEN (spec 244 s, faults 6 s), about 5 minutes in all on 8 cores.

Second review of the plan: the cases are entered in this table, the project's review table
(docs/); the case above held for the plan: a reading with nominal constants can pass a part of
up to 16.5 nA at the slow corners.
