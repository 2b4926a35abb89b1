# Crossing runs (outside CI)

The specification asks each block's shortest bench once at the crossings its ranges allow (slow
and cold; fast and hot at low supply; passives against transistors). benches/crossings.toml adds
four corners to the locked four, and `make crossings` runs the benches there:

| corner | devices | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_1p32V_m40C | ss | 1.32 V | -40 C | wcs (slow and cold at the high supply) |
| ff_1p08V_85C | ff | 1.08 V | 85 C | bcs (fast and hot at the low supply) |
| ss_1p08V_85C_bcs | ss | 1.08 V | 85 C | bcs (slow devices, fast passives) |
| ff_1p32V_m40C_wcs | ff | 1.32 V | -40 C | wcs (fast devices, slow passives) |

Runs on 2026-12-23, schematic, from the project root:
`signoff sim benches/crossings.toml comp_char clkgen_char noise --corner ss_1p32V_m40C,ff_1p08V_85C,ss_1p08V_85C_bcs,ff_1p32V_m40C_wcs -j 2`
and clkgen_char again at all eight corners after the change below.

## Failure met: clkgen_char had no operating point at ss_1p32V_m40C

- Seen: 'Transient op failed, timestep too small', every node NaN, before the transient began.
- Cause: the deck started with the supply and rst at their full levels and asked ngspice for
  an operating point of clkgen's latches and slow delay stages; at that corner the kit's PSP
  model sent the operating-point iterates to NaN (the same model behaviour as in the notes on
  whole-circuit transients). Not a fault of the circuit.
- Fix: the deck ramps the supply and rst from zero over 0.5 us and starts from zero (uic), a
  power-up, as the whole-circuit harness does. At the four corners of the rows every figure is
  unchanged to the printed digit.

## Results

clkgen_char (limits from architecture section 2: non-overlap gap 15-100 ns, phiXd 3-10 ns):

| corner | gap12_ns | d1_ns | nov12_ns | strobe after phi2d, ns | slowest edge, ns | strobe after the first whole phi2, ns | phic in rst, mV | uA |
|---|---|---|---|---|---|---|---|---|
| ss_1p32V_m40C | 29.55 | 6.02 | 23.53 | 2.68 | 1.11 | 8.7 | 0.33 | 0.91 |
| ff_1p08V_85C | 32.86 | 4.16 | 28.70 | 3.32 | 1.36 | 7.5 | 0.32 | 0.93 |
| ss_1p08V_85C_bcs | 44.15 | 4.93 | 39.22 | 4.74 | 1.91 | 9.7 | 0.29 | 0.65 |
| ff_1p32V_m40C_wcs | 24.97 | 5.48 | 19.49 | 2.12 | 0.89 | 7.6 | 0.35 | 1.10 |

comp_char (budgets: 1 mV decided in 10 ns, kickback 5 mV; nominal devices, no mismatch):

| corner | decision time at 1 mV, ns | kickback, mV | supply, uA |
|---|---|---|---|
| ss_1p32V_m40C | 0.89 | 3.45 | 0.014 |
| ff_1p08V_85C | 0.82 | 2.94 | 0.053 |
| ss_1p08V_85C_bcs | 1.51 | 2.52 | 0.012 |
| ff_1p32V_m40C_wcs | 0.53 | 3.88 | 0.035 |

noise (row input_noise, at most 0.3 pA/rtHz): 0.049 / 0.055 / 0.055 / 0.049 pA/rtHz at
ss_1p32V_m40C / ff_1p08V_85C / ss_1p08V_85C_bcs / ff_1p32V_m40C_wcs.

## Failure met: tgate_char had no operating point at ss_1p32V_m40C

- Seen (`signoff sim benches/crossings.toml tgate_char pm1 --corner ss_1p32V_m40C,ff_1p08V_85C,
  ss_1p08V_85C_bcs,ff_1p32V_m40C_wcs -j 2`, schematic, on commit 74cbcfc): 'Transient op
  failed, timestep too small; trouble with node xota5.fa', so the on-resistance and leakage
  operating points and the transient all failed, with no figure.
- Cause: the deck holds all its tests in one netlist, and its operating points included OTA1 (test
  5) and clkgen (test 3) at full supply; at that corner the kit's PSP model found no operating
  point for them, as for clkgen_char above.
- Fix: tests 3 and 5 run on their own supply, ramped from zero over 0.3 us; the operating points
  of tests 1 and 4 see them unpowered. At the four corners of the rows every figure came out as
  before to the printed digit (`signoff sim benches/blocks.toml tgate_char --corner
  tt_1p20V_27C,ss_1p08V_85C,ss_1p08V_m40C,ff_1p32V_m40C -j 2`).

## Results of the single-device switches, OTA1, INT1 and INT2 at the crossings

Runs of 2026-12-23, schematic, on commit 47dfd92's circuit (the same cells as 74cbcfc):
`signoff sim benches/crossings.toml BENCH --corner ss_1p32V_m40C,ff_1p08V_85C,ss_1p08V_85C_bcs,
ff_1p32V_m40C_wcs -j 2` for BENCH tgate_char and pm1 (tgate_char at ss_1p32V_m40C after the fix
above), pm2 and int2_step, and int1_packet.

tgate_char (budgets of architecture section 3: leakage 10 pA, injection 1 fC, R_on 5 kOhm):

| corner | leak_pa (nsw) | q_sum_fc | q_inj_fc | ron_nsw_0p3_kohm | ron_nsw_vrefn_kohm | ron_psw_vrefp_kohm | ron_max_kohm (unit tgate) | dacdrv_overlap_mv |
|---|---|---|---|---|---|---|---|---|
| ss_1p32V_m40C | 0.001 | -0.67 | 0.84 | 1.11 | 1.38 | 1.24 | 6.82 | 0.93 |
| ff_1p08V_85C | 0.099 | -0.71 | 0.77 | 1.74 | 1.43 | 1.02 | 2.91 | 1.21 |
| ss_1p08V_85C_bcs | 0.020 | -0.63 | 0.75 | 2.73 | 2.03 | 1.72 | 12.6 | 0.80 |
| ff_1p32V_m40C_wcs | 0.023 | -0.76 | 0.85 | 0.89 | 1.03 | 0.79 | 1.90 | 1.42 |

The unit tgate's R_on over 0.15-1.0 V misses 5 kOhm at ss_1p32V_m40C (6.8 kOhm at 0.65 V) and
ss_1p08V_85C_bcs (12.6 kOhm at 0.5 V), as at the rows' slow corners (design review L8, closed by
settling: INT2 layout note, "The tgate's on-resistance", which runs int2_settle at these
crossings too); every other figure holds.

pm1 (locked row pm_ota1 at least 55 deg; project row pm_ota1_cmfb at least 55 deg):

| corner | pm_deg | ugb_mhz | a0_db | a0_swing_db | pm_cm_deg | ugb_cm_mhz | cm_dc_db |
|---|---|---|---|---|---|---|---|
| ss_1p32V_m40C | 85.4 | 3.15 | 62.2 | 61.9 | 72.5 | 12.1 | 42.8 |
| ff_1p08V_85C | 85.2 | 2.29 | 57.9 | 52.5 | 57.8 | 8.54 | 6.9 |
| ss_1p08V_85C_bcs | 85.8 | 2.18 | 57.3 | 49.9 | 65.5 | 8.55 | 19.8 |
| ff_1p32V_m40C_wcs | 85.0 | 3.19 | 62.6 | 62.6 | 58.1 | 11.6 | 42.6 |

cm_dc_db, the common-mode loop gain at 1 Hz with one phase held, falls at the hot corners (25.5 dB
at ss_1p08V_85C, 6.9 dB at ff_1p08V_85C); the clocked integrator still holds its common mode
there (int1_packet below, cm_err_mv 6.8 at ff_1p08V_85C). The 1 Hz figure's cause was not
investigated further.

int1_packet (INT1 with DAC1, the trim and OTA1; packets about 350 fC, trim steps 1 nA a code):

| corner | packet_p_fc | packet_n_fc | code0_na | t0 | t1 | t2 | t3 | t4 | cm_err_mv | sum_cm_err_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1p32V_m40C | 350.1 | 350.6 | -0.005 | 0.993 | 1.985 | 3.970 | 7.939 | -15.877 | 3.6 | 3.4 |
| ff_1p08V_85C | 349.2 | 349.9 | -0.008 | 0.995 | 1.991 | 3.981 | 7.962 | -15.922 | 6.8 | 5.9 |
| ss_1p08V_85C_bcs | 349.2 | 349.7 | -0.009 | 0.995 | 1.990 | 3.979 | 7.958 | -15.915 | 7.3 | 6.2 |
| ff_1p32V_m40C_wcs | 349.9 | 350.9 | -0.004 | 0.993 | 1.985 | 3.971 | 7.941 | -15.881 | 3.7 | 3.9 |

pm2 (locked row pm_ota2 and project row pm_ota2_cmfb, at least 55 deg) and int2_step:

| corner | pm_dm_deg | pm_cm_deg | a0_db | gain_s2 | g_mv | settle_err_mv | cm_err_mv (peak) | cm_err_end_mv | cm_err_strobe_mv |
|---|---|---|---|---|---|---|---|---|---|
| ss_1p32V_m40C | 100.5 | 84.9 | 59.7 | 0.4987 | 53.81 | 0.001 | 29.0 | 2.7 | 23.8 |
| ff_1p08V_85C | 83.8 | 73.5 | 54.2 | 0.4980 | 53.83 | 0.008 | 28.5 | 3.0 | 23.4 |
| ss_1p08V_85C_bcs | 88.0 | 72.8 | 53.4 | 0.4979 | 53.81 | 0.002 | 23.5 | 4.1 | 16.6 |
| ff_1p32V_m40C_wcs | 98.1 | 85.7 | 60.2 | 0.4987 | 53.81 | 0.006 | 33.4 | 1.9 | 31.6 |

INT2's output common mode at the end of its phase is within 4.1 mV, but the comparator's kickback
lifted it by 16.6-31.6 mV at the strobe, as at the rows' corners. After the mend of design review
L4 (kickback dummies and input resistors in the comparator, rhigh in series with DAC2's and
C_s2's bottom plates; docs/design-notes/cm-peak.md), the same three benches at the four crossings
(`signoff sim benches/crossings.toml int2_step comp_char pm2 --corner ... -j 1 --out
build/a0_cross`, 2026-12-23, schematic):

| corner | pm_dm_deg | pm_cm_deg | gain_s2 | settle_err_mv | cm_err_mv (peak) | cm_err_end_mv | cm_err_strobe_mv | comp t_decide_ns | comp kickback_mv |
|---|---|---|---|---|---|---|---|---|---|
| ss_1p32V_m40C | 112.4 | 85.4 | 0.4987 | 0.000 | 6.4 | 2.7 | 6.3 | 0.93 | 0.93 |
| ff_1p08V_85C | 93.4 | 73.4 | 0.4981 | 0.000 | 9.6 | 3.0 | 8.4 | 0.87 | 1.11 |
| ss_1p08V_85C_bcs | 94.2 | 72.7 | 0.4980 | 0.000 | 10.5 | 4.1 | 10.5 | 1.66 | 0.98 |
| ff_1p32V_m40C_wcs | 114.8 | 86.4 | 0.4987 | 0.000 | 6.7 | 1.9 | 5.0 | 0.52 | 0.96 |

Every block above works at every crossing; no locked or project row that a block bench carries
misses there. The unit tgate's R_on exceeds 5 kOhm here as at the rows' corners; INT2's
plates still settle to 0.1% within half a phase at each crossing (int2_settle, extracted INT2,
INT2 layout note).
