# INT2 layout

The second integrator is drawn as two leaf cells and a top cell, by one klayout.db script on the
shared drawing module (layout/draw.py) and the kit's PCells (nmos, pmos, cmim, rhigh, rppd,
ptap1, ntap1):

    make gds                    # layout/int1.py, then layout/int2.py build/gds: ota2, int2net, int2
    make extracted              # the extractions with fingers and meander bars merged (build/merged)
    signoff run signoff/int2.toml -j 2
    make wireloads              # int1's and int2's wire loads from their extractions

| cell | contents (schematic) |
|---|---|
| ota2 | two-stage Miller OTA with its CT CMFB (cells/ota2.spice) |
| int2net | C_int2, C_s2, DAC2, their switches and bottom-plate resistors, the resets (cells/int2net.spice) |
| int2 | the two cells and the wires between them (cells/int2_drawn.spice, no wire loads) |

docs/plots/int2_layout.png (`make layout-png`) is the top cell: int2net on the left (its array
above its row of switches), ota2 mirrored on the right, the spines facing each other.

## What was drawn, and why

**ota2.** Its four MIM caps stand in one row above the transistors, mirror-symmetric about the
cell's axis: CMFB sense cap, Miller cap | Miller cap, sense cap. The rows below are mirrored
about the same axis: the PMOS (second stage M5 and M6 outermost, the loads M3 and M4, the CMFB
diodes on the axis), the input pair with the CMFB error amplifier's pair at its ends, the NMOS
sinks M7 and M8 at the ends of their row with the tail, the error amplifier's tail and the bias
diode between them, then the resistors. The input pair is four single 4u x 2u fingers a side in
ABBAABBA about a centre tap (both centroids on it), with a shorted dummy at each end. The 2 MOhm
CMFB sense resistors (676u of rhigh each) are meanders of 40 bars of 16.9u, and the Miller
nulling resistors are two bars of 13.43u (layout/draw.py, `stack`; 13.43u, not 13.5u: Failures,
5). A 676u resistor drawn as one straight bar in a row would be some 680u long.

**int2net.** C_int2 and C_s2 are now 250 fF units (12.86u square): C_int2 has four a side and
C_s2 two. They share one two-row array with DAC2 and a ring of 4 um dummies. Columns from the left,
with the upper and lower unit of each: (IA, IB) (SA, SB) (IA, IB) (RA, RB) (IB, IA) (SB, SA)
(IB, IA). Here I is C_int2, S is C_s2 and R is DAC2, side a into sump and side b into sumn. Each
side's C_int2 and C_s2 then have their centroid on the array's centre. C_s2/C_int2 is a ratio of
unit counts (the first cut's single 18.2u and 25.77u squares were 0.4998 by area). DAC2 has one
7.69u unit a side, in the middle column: its two sides share the centre in x but not in y.
The MIM's bottom plate is on the driven side: x2 for C_int2, the sampled x1 or vcmo for C_s2,
the references for DAC2. The top plates (summing nodes and the top-plate switch nodes) are the
high-impedance sides.

The channel between the two rows has two groups of tracks, one a side: output, summing node, top
plates, bottom plates. vss shields stand between the groups and at both ends. The switches stand
in one row: the PMOS first (side a, the reset inverter's PMOS on their axis, side b mirrored),
then the NMOS in the same order, then the bottom-plate resistors as rhigh meanders. In the
channels, x1p/x1n and the summing nodes' tracks are nearest the row. vcmo, the references and
the supplies lie between them and the clocks' tracks. On the spines, the clocks and enables are
at the far left, then vdd, the references and vss, then x1, the plates' nodes, vcmo, the summing
nodes and x2 at the far right. The switches are the unit cells' devices written out (tgate:
NMOS 1u, PMOS 3u; psw 3u; nsw 1u; inv 1u/0.5u), but for C_s2's phi2 switches S2 and S4, three
units each (NMOS 3u, PMOS 3 x 3u; the tgate's on-resistance, below). LVS refuses a drawn cell whose schematic places
the unit cells, with their estimated wire loads (INT1 layout note, "Failures", 1).

**int2.** int2net stands at the left and ota2, mirrored, 1.5 um to its right, as high as puts
its top at int2net's. Each net of both cells is one straight Metal4 run over both cells' rows, below
every Metal4 of either cell, with a Via3 onto each spine: vdd, x2n, x2p, vcmo, sump, sumn, vss,
and cms2 (OTA2's CM sense joined onto its error amplifier). Every port of int2 is labelled in
the top cell.

**Compaction to the area budget** (architecture section 9.1: INT2 at most 0.02 mm^2; the first
drawn INT2 was 26,803 um^2, Failures, 4). Both cells draw their channel tracks and spines at
0.6 um (Metal2 and Metal3 0.3 wide and 0.3 apart, over the 0.21 minimum) against the shared
module's 0.7 and 0.8 um. int2net's array stands over its spines (`array_over_spines`): its right
edge at the last spine, its Metal4 and MIMs over the spines' Metal3, so that the cell is as wide
as the array; only the array's own nets' spines reach up under it. INT2's array (Array2) has
its channel's Metal4 tracks at 0.9 um (1.2 um in the shared module; 4.5 um less height) and its
ring's Metal5 2 um beyond its dummies (3 um). The switch row's devices stand 0.3 um apart (the
PMOS 0.1 um more for pSD.b, the reset inverter's PMOS 0.3 um more for NBL.b), the NMOS sinks'
row 0.4 um, and every meander's bars are at 0.7 um (poly 0.2 um apart). layout/draw.py's Cell
takes the track and spine pitch and `array_over_spines` as arguments, with the defaults that
int1's cells and the comparator use; on the merge with the comparator's branch, the GDS of
ota1, int1sc, trim, int1 and comp were built from both versions of draw.py and their XOR (every
layer and every label) is empty. Area (CELL.area_um2): ota2 7,776, int2net 11,373, int2 19,393
um^2 (Sign-off figures); with S2 and S4 three units (the tgate's on-resistance, below), int2net
11,538 and int2 19,558 um^2 (run build/int2run of commit b118def).

**Schematic changes that the layout made** (sizes otherwise as signed off):
- ota2 takes `cms` and `cmi` as two ports, and int2 joins them (`cms2`), in the way INT1 joins
  OTA1's cmc and cmcg. The pm2 bench breaks the CM loop there in the drawn cell; ota2_core is
  gone.
- int2net moves to cells/int2net.spice, a leaf cell of its own as int1sc is. The benches include
  cells/int2.spice beside the configuration's cells, so a second definition there would clash
  with the extraction. Every bench configuration lists int2net.
- C_int2 and C_s2 become 250.1 fF units, 1000.5 and 500.3 fF a side against 1000 and 500 fF.
- The estimated wire loads are gone from ota2 and int2net. cells/int2.spice is now generated by
  layout/wireloads.py from int2's extraction less its two cells' (26.6 fF in all). The top
  level's runs to INT1 and the comparator are not drawn yet (architecture section 9.2), so the
  15 fF that x2p/x2n each carried for about 100 um to the comparator is gone with the other
  estimates. cells/int2.spice holds only the drawn wires' loads: 1.3-1.5 fF to vss on x2 and
  0.6 fF between x2p and x2n.

## Sign-off figures

All of the following are from `signoff run signoff/int2.toml --only drc,lvs` and from `signoff sim
signoff/int2.toml BENCH --corner ...` on commit c7e65ce's layout. The cells are extracted (Magic,
capacitance only). The comparator and its dacdrv load come from their schematics.

- `signoff run signoff/int2.toml` (every check, c7e65ce's sources with this note's row on the area
  not yet written): SIGNOFF PASS. DRC: zero violations in ota2, int2net and int2. LVS: all three
  match (netgen's device counts 33, 72 and 94). The rows pm_ota2 and pm_ota2_cmfb are met at all
  four corners (the table below).
- Area: the row area_int2 (int2.area_um2 at most 20,000 um^2, architecture section 9.1) is not
  met, and it stands in signoff/pending.
- Area (CELL.area_um2): ota2 9,556, int2net 16,144, the top cell int2 26,803 um^2. This misses
  the 20,000 um^2 budget (see Failures, 4).
- pm2 (OTA2 and int2net extracted in INT2's phi2 network, rows pm_ota2 and pm_ota2_cmfb, at
  least 55 deg):

| corner | pm_dm_deg | pm_cm_deg | ugb_mhz | cm_ugb_mhz | a0_db | idd_ua |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 94.75 | 78.75 | 5.79 | 2.53 | 56.6 | 30.5 |
| ss_1p08V_85C | 95.56 | 78.17 | 4.34 | 1.92 | 53.9 | 29.5 |
| ss_1p08V_m40C | 102.33 | 86.44 | 8.01 | 2.69 | 57.6 | 28.5 |
| ff_1p32V_m40C | 94.61 | 79.61 | 8.59 | 3.55 | 59.8 | 31.7 |

  `signoff sim signoff/stiloop.toml pm2 --corner tt_1p20V_27C` reads the same at typical
  (94.75 / 78.75 deg; there the comparator is from its schematic, "met on the schematic").
- int2_step on the extraction (int2's top cell extracted with both its cells). Against the
  schematic's figures (benches/blocks.toml, this commit, tt and ss_1p08V_m40C: gain_s2 0.4987 /
  0.4988, g 53.79 / 53.78 mV, settle_err 3.1 / 2.8 uV, cm_err 8.08 / 7.06 mV):

| corner | gain_s2 | g_mv | settle_err_mv | cm_err_mv | cm_err_end_mv | x2_peak_mv |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.5022 | 53.49 | 0.058 | 9.15 | 3.08 | 131.4 |
| ss_1p08V_85C | 0.5015 | 53.44 | 0.051 | 11.24 | 4.23 | 132.3 |
| ss_1p08V_m40C | 0.5021 | 53.50 | 0.049 | 11.28 | 3.19 | 131.6 |
| ff_1p32V_m40C | 0.5030 | 53.52 | 0.071 | 9.11 | 2.02 | 130.6 |

  The extraction raises C_s2/C_int2 by 0.6% and lowers DAC2's packet by 0.5%. It also raises
  INT2's largest common-mode error over the waveform from 7.1-8.1 to 9.1-11.3 mV (the cm rows'
  limit is 20 mV). The whole-circuit benches have since run on the drawn INT2 in CI (clean clone of
  9e0b393, INT2 with three-unit phi2 switches): INT2's cm row 11.11-12.19 mV over the four
  corners, the step 59.52 / 54.14 / 54.20 / 66.08 nA, the model's SNDR 80.41-81.89 dB (README,
  Results).

## The tgate's on-resistance (design review L8, tgate_ron_budget: closed by settling)

Closed by analysis and run, not by meeting 5 kOhm. The unit tgate (NMOS 1u, PMOS 3u) reads 91
kOhm at 0.55 V at ss_1p08V_m40C (tgate_char, schematic): the dead zone, where Vth_n + Vth_p
nears vdd. Only the switches at vcmo (0.54 V at 1.08 V) and at x1 (within 0.16 V of vcmo) work
there; INT1's and DAC2's switches carry vcmi (0.3 V, 0.9-3.1 kOhm) and the references, and
INT1's output reset acts only in rst. What a switch's resistance costs is whether its load
settles within the phase, so the figure judged is settling to 0.1% within half a phase (0.977
us, from the bottom-plate switch's rise; the bench judges up to 1.909 us, where the top plate's
switch starts to open).

Two paths charge C_s2 (0.5 pF) through its 37-square bottom-plate resistor (rhigh, 53-88 kOhm;
the common-mode glitch's repair, cm-peak.md): in phi1d, S1 (x1 to the plate, 0.16 V off
mid-rail) and S3 (the top plate to vcmo); in phi2d, S2 (vcmo to the plate) and S4 (the top plate
to the summing node, held at vcmo by OTA2). phi2d's path has both switches in the dead zone.

benches/int2_settle.sp on the extracted int2 (`signoff sim signoff/int2.toml int2_settle --corner
C`) drives x1 to +/-0.16 V a side about vcmo (INT1's largest swing) through a stand-in for OTA1's
output and reads each bottom plate's error to its target in the 16 phases of 8 cycles, against
0.1% of the phase's step. All 32 of C_s2's plate-phases are judged (steps of 131 mV and up),
and the 18 DAC2 plate-phases that take a reference step (536 mV and up).

Attempt 1, unit tgates everywhere (commit 13cd304's int2net, extracted, run build/settle4 and,
for tt_1p20V_27C, a scratch copy with the optran line below): s2_settle 0.488 / 0.638 / 1.264 /
0.384 us at tt_1p20V_27C / ss_1p08V_85C / ss_1p08V_m40C / ff_1p32V_m40C. It misses at
ss_1p08V_m40C, and a print of each phase showed why: phi2d's plates took 1.15-1.26 us, phi1d's
0.76 us. With tau = 0.5 pF x (88 + 2 x 91) kOhm = 0.135 us, 0.1% needs 6.9 tau = 0.93 us, plus
the stand-in's and OTA2's own settling (about 0.35 us).

Attempts 2-6, scratch copies of that run's extracted netlist at ss_1p08V_m40C (the switch
devices repeated in parallel): S2, S3 and S4 doubled, 0.952 us; S1-S4 doubled, 0.960 us; the
bottom-plate resistor halved with unit switches, 1.074 us (it would undo part of the glitch's
repair); S2 and S4 tripled, 0.860 us; S2, S3 and S4 tripled, 0.846 us. The variable part
scales with 88 + 2 R_switch, so only phi2d's two switches count.

The fix: S2 and S4 three units (NMOS one 3u finger, as high as the row's PMOS, so no wider;
PMOS three 3u fingers), S1 and S3 unit tgates. int2net's row grew by 4.1 um, int2 from 19,393 to
19,558 um^2 (the limit 20,000). Its runs, extracted (int2_settle at the rows' corners, run
build/settle_b; at the crossings of benches/crossings.toml, run build/settle_x, dacdrv and comp
from their schematics there):

| corner | s2_settle_us | s2_end_err_ppm | dac2_settle_us | dac2_end_err_ppm |
|---|---|---|---|---|
| tt_1p20V_27C | 0.476 | 3.7 | 0.288 | 1.3 |
| ss_1p08V_85C | 0.586 | 16.6 | 0.346 | 2.7 |
| ss_1p08V_m40C | 0.792 | 39.1 | 0.468 | 6.2 |
| ff_1p32V_m40C | 0.378 | 4.7 | 0.230 | 1.5 |
| ss_1p32V_m40C | 0.634 | 28.5 | 0.416 | 6.1 |
| ff_1p08V_85C | 0.358 | 5.0 | 0.200 | 0.9 |
| ss_1p08V_85C_bcs | 0.386 | 7.8 | 0.212 | 1.2 |
| ff_1p32V_m40C_wcs | 0.614 | 33.0 | 0.410 | 6.9 |

Every plate settles to 0.1% within half a phase at every corner and crossing; the worst is 0.792
us of 0.977 at ss_1p08V_m40C. signoff run signoff/int2.toml on this layout: DRC zero, LVS match,
pm_ota2 92.36 deg and pm_ota2_cmfb 74.87 deg at the worst corner (run build/int2run), SIGNOFF PASS.
The larger S2 and S4 add about 20 fF of gate to each of phi2/phi2b and phi2d/phi2db.

The bench's transient start failed at tt_1p20V_27C ("timestep too small" on vcmo, the op's
steppings failing first); an `optran 0 0 0 1n 10u 0` line before the transient reaches the point
through a transient of its own, sources held.

## Failures met, cause and fix

1. **SalBlock spacing between the resistor meanders** (DRC Sal.b, 3 places). Run: the first
   `signoff run signoff/int2.toml --only drc,lvs`. Cause: the meanders stood in the switches' row
   0.8 um apart. Each rhigh bar's SalBlock extends 0.2 um beyond it, which left 0.4 um, under
   the 0.42 um minimum. Fix: 1.2 um between meanders.
2. **TopMetal1 notch at DAC2's column** (DRC TM1.b, 2 places). Cause: with a 3 um ring, the
   PCell sets a small dummy's TopMetal1 0.24 um inside its MIM edge. That is 0.01 um short of
   the inner dummy's TopMetal1 tab (draw.py's dummy reaches 2.23 um past the MIM edge over a
   2 um gap). Fix: a 4 um ring (Array2 in layout/int2.py), where the PCell's inset is 0.11 um
   and the tab overlaps.
3. **pm2 could not run on int2.toml** ("unknown subckt ... comp"). Cause: pm2 loads OTA2 with
   the comparator and its dacdrv, which signoff/stiloop.toml lists as cells but int2.toml,
   which signs off INT2 alone, does not. Fix: pm2 and int2_step include the comparator's,
   dacdrv's and the unit gates' files. Under stiloop.toml, which lists them, the figures are the
   same (pm2 at typical above).
4. **Area over budget: 26,803 um^2 for 20,000 (fixed by the compaction above: 19,393 um^2).**
   Cause: the drawing style spends
   area beside the devices. int2net has 33 Metal3 spines for its ports and plate nets (0.8 um
   pitch: 26 um across its 109 um height, about 2,900 um^2). ota2 has 18 (about 1,450 um^2). The array's channel takes 15 tracks of 1.2 um, and its ring 9.6 um on each side. The
   1.35 mm of CMFB sense rhigh is a 76 x 18 um meander row. Side by side, the two cells leave
   their rows' lower corners empty. Tried: shorter meander bars in int2net (4 x 4.625u and 14 x
   5.25u). That made the row wider than the array, and the cell grew from 16,144 to 16,629
   um^2 (reverted). What would fix it, not done for lack of time: an array of C_int2 and C_s2 in
   three rows with DAC2 units in the ring's corners, ports labelled on their channel tracks
   instead of spines (a draw.py change every block would share), and OTA2's sense resistors
   under its Miller caps. Fix, as drawn: "Compaction to the area budget" above; none of those
   three was needed. `signoff run signoff/int2.toml -j 2`: area_int2 met at 19,393 um^2, its
   pending row removed.
5. **The extraction was not the schematic's: the meanders 1.0-1.3% long** (pex, on the first
   run of the compacted cells after the merge of main: "XRRA is rhigh W=0.5 L=73.5 in the
   schematic and W=0.5 L=74.474 in the layout", the same for XRRB, and XRZA/XRZB rppd 27.273u
   for 27u). Cause: layout/merge_fingers.py (from main, after INT2's first sign-off) now joins
   a meander's bars into one device, and adds for each joint the body length whose resistance
   equals the two heads that the joint keeps (the kit's resistor model: rhigh 0.108u, rppd
   0.273u a joint). DAC2's ten bars of 7.35u were 74.47u of resistance (+1.3%), the nulling
   resistors' two bars of 13.5u 27.27u (+1.0%), beyond the 1% that the extraction is allowed;
   the sense resistors (+0.6%) and C_s2's (+0.6%) were within it. LVS, which sums the bars
   without their heads, matched. Fix: DAC2's bars 7.3u (73.0u of bars, -0.7% for LVS; 73.97u of
   resistance, +0.6%) and the nulling bars 13.43u (26.86u, -0.5%; 27.13u, +0.5%), halfway
   between the two readings. Neither cell grew. `signoff run signoff/int2.toml --only
   drc,lvs,pex,spec -j 2`: DRC zero, LVS and pex match.
6. **pm2's operating point at ss_1p08V_m40C in ngspice's transient start** (the same run: "an
   operating point converged only by ngspice's transient fallback"; idd_ua 22.0 and x2 at
   0.33 V against 28.5 uA and 0.54 V at the other extraction). Cause: on the compacted cells
   Newton and its gmin and source steppings failed again at that corner, as they did on the
   schematic before pm2's 1 TOhm aid (the deck's comment). The transient start does not charge
   the 1 GH inductors that break the DM loop, so it left the OTA inputs at 0.07 V with the
   summing nodes at 0.48 V, no DC solution. The ac's own operating point, which starts from it,
   was right, so the phase margins were the same (101.28 / 81.53 deg then, 101.29 / 81.53 now).
   Fix (benches/pm2.sp): the aid at 100 GOhm a node (10 pA at most, a thousandth of the 10
   MOhm shunts' current); Newton converges at all four corners, every figure within 0.01 deg
   and 0.01 uA of the run before. The same deck under signoff/stiloop.toml (`signoff sim
   signoff/stiloop.toml pm2`, its own cells) converges at all four corners too: pm_ota2 92.67
   deg and pm_ota2_cmfb 75.02 deg at worst (ff_1p32V_m40C).

## Not done

- The runs of x1 to INT1 and of x2 to the comparator across the modulator's top cell are not
  drawn (architecture section 9.2). Their loads are gone with the estimates, as said above.
- No whole-circuit bench has run on the drawn INT2, and no planted layout fault of
  signoff/int2.toml has been written: `signoff run signoff/int2.toml --only lvs,faults -j 2`
  reads "no [[fault]] is listed for this run". The two planted faults of signoff/stiloop.toml
  that touch INT2 (the Miller caps a decade short and DAC2's digit slip) patch both the
  schematic and layout/int2.py, with `build = "make gds"`; both are re-cut on the compacted
  layout/int2.py's lines and apply without offset. Applied to a scratch copy of the compacted
  cells (make gds, make extracted), the first gave pm_ota2 7.13 and 6.61 deg at ss_1p08V_m40C
  and ff_1p32V_m40C (`signoff sim signoff/stiloop.toml pm2 --corner ...`, OTA2 and int2net
  extracted, pm2's 1 TOhm aid), below its 55. The second was only checked to apply and build
  (int2net 11,174 um^2 with its 5.69u DAC2 units): it is caught by the sndr row, a
  whole-circuit bench, which was not run.
