# pm1's generated wire loads and bs's minimum input delay (design review N5)

## pm1's loads

benches/pm1.sp builds INT1's network from its three cells one by one (to break OTA1's loops) and
carried hand-typed wire loads (8.8 / 9.0 fF on the outputs, 5.0 / 4.9 fF on the summing nodes,
4.4 and 3.8 fF between each pair), while cells/int1.spice has 3.14 / 7.57 fF on x1p / x1n plus
couplings to rst (4.37 fF on x1p) and the clocks. Change: layout/wireloads.py writes, in the
same run that writes cells/int1.spice, a block of pm1.sp between two marks with every one of
those loads on the bench net that stands for int1's net in pm1 (PM1_NETS: x1p/x1n on the
network side of the break, cmc on the CMFB's sense side, rst and OTA1's clocks on their 200 Ohm
static sources, the trim's clocks, enables and code bits on hi/lo); an int1 net without a pm1
net stops it. `make wireloads` regenerates both. Tests in tests/test_wireloads.py (a known
answer on the two-cell case, an unmapped net refused, the block spliced only between its marks
and a second splice changing nothing, missing or reversed marks refused).

Run (2026-12-24, this tree): `make wireloads` (signoff extract of int1, ota1, int1sc and trim,
then layout/wireloads.py). cells/int1.spice came out with the same loads as committed (only the
header's commit of layout/int1.py moved, 384fc43 to f188e79; that commit's GDS is equivalent).

    signoff sim signoff/int1.toml pm1 --corner tt_1p20V_27C      # OTA1, int1sc, trim extracted

| pm1 at tt_1p20V_27C (extracted) | hand-typed loads (HEAD's pm1.sp) | generated loads |
|---|---|---|
| pm_deg | 85.102 | 85.102 |
| ugb_mhz | 2.4583 | 2.4582 |
| pm_cm_deg (phi2, the worse) | 74.758 | 74.793 |
| pm_cm_p1_deg | 82.744 | 82.774 |

Within 0.1 deg. The other three corners were not run here.

## bs's minimum input delay (flow/constraint.sdc)

It said 15 ns "after the non-overlap gap". CI's step waves (whole circuit, INT1 extracted; the
design review's reading) show bs moving 9.5 ns (ff_1p32V_m40C), 12.3 ns (tt_1p20V_27C) and
17.0 ns (ss_1p08V_85C) after the clock edge: phic rises at the gap's start. The minimum input
delay is now the earliest, 9.5 ns, less 8 ns of margin: 1.5 ns, on bs and rst_n (the maximum
stays 200 ns).

Run: `make flow` (2026-12-24, this tree, rtl/stiloop_cal.sv as in f188e79; 181 CPU-seconds):
routed with 0 violations; setup slack 1950.75 / 1951.40 ns and hold slack 0.330 / 0.080 ns at
the slow / fast Liberty, the same as before (the worst hold path is ob[4] into itself); the
input paths now: rst_n's removal check 1.393 / 1.345 ns of slack (the asynchronous group's
worst). The block's picture did not change (docs/plots/stiloop_cal_layout.png not rewritten).

## bs's edge read again with INT2 and the comparator extracted (2026-12-25)

On the step waves of the clean-clone CI run of bc0d893 (loop.wave of each corner's step run; bs
through vdd/2, against the midpoints of the clk source's edges; read by a throwaway script, not
kept as a project measurement): bs moves 7.3-7.8 ns after the clock edge at ff_1p32V_m40C,
10.3 ns at tt_1p20V_27C, 15.5 ns at ss_1p08V_85C and 15.6 ns at ss_1p08V_m40C (the earliest of
72-100 edges a corner after 20 us). That is 2.2 ns earlier at ff than the 9.5 ns read on
a621525's waves, where INT2 and the comparator were simulated from their schematics; the cause
was not looked into. The constraint's 1.5 ns stays below the earliest edge,
with 5.8 ns of margin instead of 8; it was not changed, and the flow was not rerun for this.
