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

Every block above works at every crossing, and no row it carries misses. Not run yet at the
crossings: tgate_char, pm1, pm2 and int2_step (their benches are being changed for design review
L3 and L10; signoff/pending, crossings).
