# Review table

Each finding of the design review of the plan (R1-R10), and each case of the second review of
the plan, with the test or run that covers it and its result, or "open" with the reason. Figures
are from the schematic unless a row says otherwise; the section Runs names the commands that made
them.

| finding | what covers it | result |
|---|---|---|
| R1 early search windows cannot resolve their bits | controller bench and cal runs with the net offset within +/-0.3 nA of each trial point and at both range ends | open: the controller (rtl/stiloop_cal.sv) and the model are not built yet; the plan's five windows of 448 cycles go into the controller's description |
| R2 offset-binary search into a two's-complement trim | trim port two's complement (t4 = -16 units) in cells/trim.spice; int1_packet reads each bit's step; controller bench of the 32 codes | done for the trim: each bit's step at the four corners 0.990-0.999 nA a unit (t4 -15.83 to -15.99 nA), code 0 within 0.010 nA of zero, -1 code at -0.996 nA (tt), so monotonic across the carry (int1_packet, schematic); controller part open (not built) |
| R3 offset bench ran INT1 open loop | offset bench closes the whole loop (trim 00000) and reads I_FS mean(y) + C_int1 dv1 / (32 T_s) (benches/loop.py offset); one recorded run with 17 nA of dark current outside CI (benches/blocks.toml offset17, make records) | bench runs (chained transient): 4.81-5.70 nA with 5 nA of dark current over 31 of 32 samples at the four corners (.ci/run in a clean clone, schematic); the 17 nA recorded run not made yet: open |
| R4 OTA1 noise sampled by the switched capacitors | benches/noise.sp prints each term: OTA noise on C_sw, OTA noise on the input capacitance, DAC1 and trim kT/C, from .noise and the measured C_sw at the corner's temperature | done: 0.044-0.062 pA/rtHz at the four corners, each term printed (noise, schematic estimate); the model's use of the terms is open (model not built) |
| R5 trim phases against the 1 nA step | trim switching rule of the architecture (phi1 to one fixed reference, crossed for the -16 group; phi2 reference chosen by the bit); benches/int1_packet.sp at every corner: each bit's step, code 0, and the -16/+15 carry | done for the trim: each bit's step at the four corners 0.990-0.999 nA a unit (t4 -15.83 to -15.99 nA), code 0 within 0.010 nA of zero, -1 code at -0.996 nA (tt), so monotonic across the carry (int1_packet, schematic) |
| R6 reset shorted C_int1 and released in the cm window | rst holds the summing nodes at vcmi and the outputs at vcmo, lasts 4 cycles (benches/harness.py); cm bench from a supply ramp at every corner | cm at the four corners (.ci/run in a clean clone, schematic): INT1 2.66 / 5.98 / 4.53 / 1.40 mV and INT2 3.11 / 4.50 / 3.32 / 2.08 mV at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C at the end of each phase (limit 20 mV); docs/plots/startup_tt.png is from the first landing's deck |
| R7 trim step and reach move with the capacitor corners | cal runs at ff with the offset at both ends of +/-12 nA | open: needs the controller and the model |
| R8 INT1 swing headroom at ss_1p08V_m40C | the step bench prints x1_peak_mv (INT1's largest excursion a side from vcmo) at every corner | open: no step run at the setting that resolves the comparator has finished (docs/design-notes/benches.md section 4) |
| R9 CI budget | each whole-loop bench prints cpu_seconds and run_seconds; CI's time recorded here | open: at trtol=1 (needed for valid comparator decisions) the whole-circuit benches cost 1.3-3.9 s of CPU a simulated us; the offset bench's 32 runs and cm took 416 CPU-minutes in one clean-clone run, so the step and offset benches are out of CI (signoff/pending ci_budget); CI as committed runs pm1, pm2, noise, cm (4 corners), power and the pm2 fault |
| R10 step margin at the fast corner | step bench at ff_1p32V_m40C; packet measured by int1_packet | open: no valid step run at ff_1p32V_m40C yet; the packet there reads 350.1/350.6 fC against 351.6 (int1_packet), 0.3% low |
| L1 whole-circuit transients stop | benches/chain.py: chained pieces restarted from the last accepted state; piece and restart counts printed; a chain that cannot be completed gives no figure; restart check (make restart-check) | chains complete at every corner (cm, power, offset in .ci/run); the restart check agreed within 0.02-0.08 mV up to rst release and then parted on the random first decision of L6: open until L6 is mended (docs/design-notes/benches.md section 5) |
| L2 benches do not fit CI | fewer devices and time points | INT1's sixteen reset tgates now two eight-finger ones (cells/int1.spice); the comparator needs trtol=1, which raised the cost: open (R9) |
| L3 OTA1 common-mode loop has no stability run | pm1 pm_cm_deg | open: not built |
| L4 cm reads two instants a cycle | the cm bench prints the peak over every time point beside the row's figure | printed (int1 19-27 mV, int2 22-35 mV peaks at the four corners, .ci/run clean clone); the row still reads the end of each phase; the glitch is not mended: open |
| L5 clock lines carry no wire load | estimated line loads in stiloop.spice | open |
| L6 rst releases the strobe asynchronously | release rst inside clkgen on a phase edge | open; seen in the restart check (first decision after release random) |
| L7 OTA2 nulling resistor | Rz about 14 kOhm or say so | open |
| L8 comments disagree with switch measurements | correct comments, list the R_on budget miss | open |
| L9 test switch in the product | model/ideal.py feedback argument | open |
| L10 stand-in loads, unmeasured switch figures | comparator load in pm2 and int2_step; leakage and injection runs | open |
| Second review, case 1: the offset row read 9% low at the slow corners | benches/loop.py offset prints offset_na as the reading further from zero of two: nominal I_FS and C_int1, and both scaled by the corner's MIM capacitance per area (read from the kit's cap_carea in the run); tests/test_measure.py checks the choice in both orders and signs; the project's configuration keeps the case as its own row offset_actual_capacitance on offset_actual_na | fixed in the bench (offset_na is the larger-magnitude reading; tested in tests/test_measure.py); the offset row itself is still pending, with the bench out of CI, and the project row comes with it |

## Runs

All from the project root, schematic, on 2026-12-23:

- `signoff sim signoff/stiloop.toml pm1 pm2 noise --corner tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C`;
- `.ci/run` in a clean clone with an empty HOME, with the offset and step benches then in the
  configuration: cm (four corners) and offset (32 samples) completed, the step runs did not
  finish before the run was stopped; the figures above come from its logs;
- `.ci/run` in a clean clone of the configuration as committed (pm1, pm2, noise, cm, power and
  the pm2 fault), empty HOME: 41 tests passed, SIGNOFF OPEN, 11.5 minutes on 8 cores (28
  CPU-minutes); power 0.126 mW at tt_1p20V_27C;
- `signoff sim benches/blocks.toml restart --corner tt_1p20V_27C` (L1), and the solver trials of
  docs/design-notes/benches.md sections 3 and 4 on scratch copies of piece decks (not kept);
- block benches (int1_packet, comp_char, clkgen_char, tgate_char, int2_step) from the first
  landing, not rerun: INT1's output reset switch changed from eight tgates to one eight-finger
  tgate a side, which these benches hold off.

Second review of the plan: the cases are entered in this table, the project's review table
(docs/); the case above held for the plan: a reading with nominal constants can pass a part of
up to 16.5 nA at the slow corners.
