# INT1 layout

The first integrator is drawn as three leaf cells, each a GDS of its own, by one klayout.db script
on the kit's PCells (sg13_lv_nmos/pmos through the PCells nmos and pmos, cmim, rhigh, rppd, ptap1,
ntap1):

    make gds                    # python3 layout/int1.py build/gds: ota1, int1sc, trim, int1
    signoff run signoff/int1.toml

| cell | contents (schematic: cells/CELL.spice) |
|---|---|
| ota1 | folded-cascode OTA, its bias, its SC CMFB (four MIM caps, nine switches, an inverter) |
| int1sc | C_int1 (4 x 1.625 pF a side), DAC1 (2 x 292.9 fF a side), their switches, the resets |
| trim | 31 units of 13.03 fF a side, the static selection and the group switches |

cells/int1.spice, which the benches include, instantiates the three; int1 is not a listed cell,
so no parent hides a leaf's layout. build/gds/int1.gds is INT1's top cell: the three cells and
the wires between them, every port of int1 labelled on metal in the top cell
(docs/plots/int1_layout.png, `make layout-png`; section "Wires between the cells").

## How each cell is drawn

The transistors stand in rows; each row has a gate channel above it and a source/drain channel
below it: a Metal1 stub from each source/drain stripe or gate strap to a Metal2 track of its net.
A net that leaves its channel, a port and every capacitor net runs on a Metal3 spine at the
cell's right-hand side; rows end at the spines. Every gate gets a poly strap with contacts above
its active area (the PCells draw none). PMOS rows sit in one n-well each (vdd, or ncs for the
input pair), with ntap1 taps at most 20 um apart; NMOS rows have ptap1 taps. Ports are labelled
on Metal3 (text and pin shape on 30/2) in each cell's top cell.

Capacitors: a MIM's bottom plate (Metal5) reaches its Metal4 track through a Metal5 tab and a
Via4; its top plate (TopMetal1) through a TopMetal1 tab, a TopVia1 and a Metal5 island. ota1's
four CMFB caps stand alone above its rows.

## Common-centroid patterns

- **OTA1's input pair** (XM1p = A, XM1n = B, 10 fingers of 10u/0.5u each): one finger a device,
  in one row, from the left: tap, dummy, `ABBAABBAAB`, ncs tap, `BAABBAABBA`, dummy, tap. The
  row is mirror-symmetric about the centre tap, so both centroids lie on it. The dummies are
  shorted (gate, source, drain and well on ncs) and drop out of LVS.
- **Folding sinks** (one finger of 10u/2u a device; A = XM3p, 6 fingers; B = XM3n, 6; C =
  XM3cp, 4; D = XM3cn, 4): `CDDCABBAAB`, vss tap, `BAABBACDDC`, a shorted dummy at each end;
  mirror-symmetric about the centre tap as well.
- **C_int1 and DAC1, one array** (A = C_int1 p side, sump/x1n; B = n side, sumn/x1p; Dp, Dn
  = DAC1's halves, dtp/dbp and dtn/dbn), two rows facing a Metal4 channel:

      upper:  A  B  Dp Dn B  A
      lower:  B  A  Dn Dp A  B

  Each net's units share the centre in x and y. The DAC1 halves (13.92u) stand next to the
  channel, with a dummy of their width on the far side; a ring of dummies (5 um wide, both
  plates on vss) surrounds the array.
- **Trim** (8 x 8 units, rows alternating sides p n n p p n n p from the bottom so that both
  sides' rows share the centre; each bit's group is point-symmetric about the centre; t0 and a
  shorted dummy share the innermost pair of each side). From the top row (p4 = a unit of bit 4 on
  the p side, pd/nd = the shorted dummy):

      7  p4 p4 p4 p4 p3 p3 p2 p3
      6  n4 n4 n4 n4 n2 n3 n3 n3
      5  n4 n4 n4 n4 nd n3 n1 n2
      4  p4 p4 p4 p4 pd p3 p2 p1
      3  p1 p2 p3 p0 p4 p4 p4 p4
      2  n2 n1 n3 n0 n4 n4 n4 n4
      1  n3 n3 n3 n2 n4 n4 n4 n4
      0  p3 p2 p3 p3 p4 p4 p4 p4

  Groups of 2 to 16 units have their centroid at the centre exactly; t0 (one unit a side) sits
  half a pitch from it. Each row's top plates are one TopMetal1 strap (tp or tn); each unit's
  bottom plate is its own Metal5 plate with a Via4 onto its group's Metal4 track under the row.
  A ring of dummy units (both plates on vss) surrounds the array.

## Area

| cell | width x height, um | area, um^2 |
|---|---|---|
| ota1 | 140.7 x 157.2 | 22,114 |
| int1sc | 215.3 x 143.5 | 30,904 |
| trim | 88.2 x 130.0 | 11,459 |
| the three cells | | 64,477 |
| int1 (top cell: the cells and their wires) | 450.2 x 167.7 | 75,476 |

Bounding boxes of build/gds/*.gds as `make gds` draws them on this branch (the cells' areas are
also signoff's CELL.area_um2 in `signoff run signoff/int1.toml`).

The MIM arrays fill int1sc and the upper part of trim; ota1 is about half empty (rows of unequal
width), where a later pass can save some 30%.

## DRC and LVS

`signoff run signoff/int1.toml` (kit's KLayout deck, Magic and netgen; density rules are run only
on finished tiles, antenna rules not at all): SIGNOFF PASS, DRC zero violations in each cell,
LVS match: ota1 49 devices and 15 ports, int1sc 28 devices and 17 ports, trim 121 devices and 18
ports. The planted layout fault (tests/faults/trim_dummy_on_t0.patch: the trim's shorted dummy
left on t0's group) is caught by LVS (XCP0_0 and XCN0_0 area 16.762 against 8.381 um^2).

## Wiring capacitance (extracted)

From the same run (Magic, capacitance only; build/signoff/int1/netlists): all wiring 1,119 fF in
ota1, 630 fF in int1sc, 1,126 fF in trim. The main nodes, total and the largest couplings:

| node (cell) | total, fF | largest couplings, fF |
|---|---|---|
| sump (int1sc) | 102.0 | vss 54.0, x1n 29.5, sumn 9.4 |
| sumn (int1sc) | 108.0 | vss 54.2, x1p 32.0, sump 9.4 |
| inp / inn (ota1) | 23.7 / 22.0 | ncs 15.1 / 15.4, vss 4.2 / 2.9, each other 1.0 |
| sump / sumn (trim) | 10.3 / 7.3 | tp 4.9, tn 4.3 / tn 4.8 |
| x1p / x1n (int1sc) | 154.5 / 150.7 | vss 82.7 / 82.5 |
| outp / outn (ota1) | 82.8 / 82.2 | each other 12.3 |
| tp / tn (trim) | 93.9 / 88.6 | each other 15.7 |
| cmc / cmcg (ota1) | 57.9 / 44.1 | vss 13.7 / 32.5 |

Every clock's coupling to a summing node or top-plate node is under 0.1 fF (rstb, static in
operation, 0.13 fF). The schematic's estimated loads were 20 fF a summing node and 12 fF an
output for the whole of INT1: the drawn cells' own wiring is about five times that on the
summing nodes (the channel of the C_int1 array), still 1.7% of C_int1.

## Wires between the cells

Placement (layout/int1.py, build_int1): ota1 as drawn, its spines on its right; then the trim and
int1sc, both mirrored, so that the trim's spines face ota1's and int1sc's face the trim; 3 um
between the cells. The trim stands 33.1 um higher than ota1, which puts its summing nodes' tracks
(the row of its top-plate switches) in line with ota1's inp and inn; int1sc stands 24.1 um
higher, so that those heights meet its sump and sumn spines 4 um under its top summing-node
track, below its array's Metal4 tracks.

Wires: each net of more than one cell is one straight Metal4 run (0.3 um wide; vdd and vss
1.0 um) at one height, with a Via3 onto each cell's Metal3 spine; where a spine does not reach
the run it is lengthened in Metal3 in its own column (no other net's Metal3 is there). The
summing nodes cross the trim at the height of its own sump and sumn tracks (over those tracks,
then bare field) and need no spine lengthened. The other nets run in a channel under the trim,
from the top: vcmi, vdd, phi1, phi2, vss, vcmo, x1n, x1p, rst (1.4 um pitch for the 0.3 um
runs): the outputs between two levels, a supply between the clocks and the outputs and vcmi.
ota1's cmc and cmcg (one net in INT1) are joined by a 0.8 um Metal4 jumper. Every port of int1
(31) is labelled in the top cell: on its Metal4 run (50/2), or, for a port of one cell only, on
a Metal3 piece over that cell's spine (30/2).

A first cut ran vcmi across the trim too, beside sump, and lengthened int1sc's vcmi spine by
72 um between DAC1's bottom-plate spines: 5.9 and 6.0 fF from vcmi to dbp and dbn, and 2.9 fF
to inp. In the channel vcmi couples to t4, vss and vdd (3.9 fF at most) and 0.15 fF to inp.

**Their capacitance** is from Magic: the whole top cell extracted flat (a scratch configuration
outside the repository that lists int1, with a copy of cells/int1.spice without its wire loads,
`signoff run ... --only drc,lvs,pex`), less the three cells extracted alone in the same run, net
by net and pair by pair (capacitance only; Magic's extraction does not depend on the corner).
That run also gave int1 DRC no violation and LVS 198 devices and 31 ports matched, 2,987 fF of
wiring in all, 113 fF more than the three cells alone.

| net | Metal4 run, um | wires, fF | largest couplings, fF |
|---|---|---|---|
| inp (sump) | 100.0 | 9.1 | inn 4.4, vss 3.4, phi1 0.13, phi2 0.12 |
| inn (sumn) | 96.8 | 9.3 | inp 4.4, vss 3.2, phi1 0.15, phi2 0.13 |
| x1p | 95.2 | 10.7 | rst 4.4, x1n 4.4, vss 0.5 |
| x1n | 101.7 | 11.2 | vcmo 4.8, x1p 4.4, vss 1.4 |
| vcmo | 138.5 | 13.5 | vss 6.7, x1n 4.8 |
| vcmi | 68.6, and 72 of Metal3 in the trim | 16.3 | t4 3.9, vss 3.7, vdd 3.2 |
| phi1 | 132.9, and 80 of Metal3 in the trim | 26.1 | phi2 8.3, vdd 5.9, vss 3.3, t0 2.5 |
| phi2 | 130.4, and 81 of Metal3 in the trim | 24.5 | phi1 8.3, vss 7.9, phi2d 1.8 |
| rst | 128.0 | 15.6 | vss 5.5, x1p 4.4, vdd 2.7 |
| cmc | 0.8 | 0.4 | |
| vdd / vss | 126.5 / 98.5 | 26.9 / 40.6 | each other 8.6 |

The summing nodes' wires are 9.1 and 9.3 fF, under half the 20 fF that the schematic estimated
for them, and 7% more on what the cells' own wiring puts on each summing node (136 and 137 fF:
int1sc's 102 and 108, ota1's 24 and 22, the trim's 10 and 7). Their coupling to each clock
(where they cross the trim's clock spines) is 0.12-0.15 fF, the same on both sides within
0.03 fF; to each of the trim's bottom-plate groups 0.04 fF on both sides. cells/int1.spice
carries these figures as its wire loads (a coupling between two of its nets stays a coupling,
one to a level, a code bit or a supply goes to vss; cmc, vdd and vss are left out), and
benches/pm1.sp the summing nodes' and the outputs' (it builds INT1's network from the cells
itself).

**Why int1 is not listed.** In the scratch configuration signoff extracts int1 flat, and a bench
that instantiates int1 then simulates that one flat netlist in place of the three cells' own (a
probe deck's cells.spice held `.subckt int1` and none of ota1, int1sc, trim); cells/int1.spice
would also have to lose its wire loads, which LVS refuses as ideal elements. So only the leaf
cells stay listed, and signoff does not check the top cell ("cells that are not listed" are not
checked). The smallest own check stands in for its DRC: `make int1-drc`, the kit's KLayout deck
(ihp-sg13g2.drc, deep mode) on build/gds/int1.gds, the project's own run outside signoff: no
violation (a scratch copy with a 0.1 um wide Metal4 strip added gave one). The top cell's LVS
was run only in the scratch configuration above.

## Figures on the extraction

pm1 (benches/pm1.sp: OTA1, int1sc and trim, all extracted, loop broken at OTA1's outputs, the
wires between the cells as cells/int1.spice gives them), from `signoff run signoff/int1.toml`;
schematic figures of the same deck from `signoff sim signoff/stiloop.toml pm1 --corner ...
--schematic`:

| figure | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| pm_deg, extracted (row pm_ota1, at least 55) | 85.1 | 85.7 | 87.3 | 84.6 |
| pm_deg, schematic | 85.5 | 86.0 | 87.6 | 84.9 |
| ugb_mhz, extracted / schematic | 2.44 / 2.56 | 2.03 / 2.13 | 3.09 / 3.24 | 3.09 / 3.25 |
| a0_db, extracted | 59.7 | 57.3 | 61.2 | 62.6 |
| pm_cm_deg, extracted (row pm_ota1_cmfb, at least 55) | 63.9 | 70.9 | 77.3 | 58.6 |
| pm_cm_deg, schematic | 61.2 | 69.2 | 76.6 | 56.0 |

The common-mode loop gains 2.6 deg at ff_1p32V_m40C: the extracted 58 fF on cmc and 44 fF on
cmcg (the schematic estimated 6 fF) move its crossing down from 12.2 to 10.7 MHz.

The drawn wires' loads in place of the estimates (20 fF a summing node, 12 fF an output, to
ground) move pm1 on the extraction by little: at tt_1p20V_27C pm_deg 85.147 -> 85.148, ugb_mhz
2.4422 -> 2.4416, pm_cm_deg 63.94 -> 63.89; at ff_1p32V_m40C pm_deg 84.605 -> 84.606, pm_cm_deg
58.60 -> 58.57 (`signoff sim signoff/stiloop.toml pm1 --corner ...` on this branch's cells,
before: a copy of the branch's last commit with the old pm1.sp; after: this commit). The
summing nodes carry less to ground than before, but their 4.4 fF to each other counts twice
for the differential loop.

offset (benches/loop.py offset, whole modulator with the extracted INT1 cells, no mismatch):
`signoff sim signoff/stiloop.toml offset --corner tt_1p20V_27C --samples 0` reads 4.965 nA with
5 nA of dark current and the wires' loads of cells/int1.spice (offset -0.04 nA; the row's limit
is +/-15 nA; the earlier run of this note read 4.961 nA, with the 20 fF / 12 fF estimates). The
offset row's eight mismatch samples at the four corners were not run here.

int1_packet on the extracted cells at tt_1p20V_27C (benches/blocks.toml with the three layout
keys, a configuration kept outside the repository for this run): see the table in the next
section.

## Schematic changes that drawing asked for, and their effect

`signoff sim benches/blocks.toml int1_packet --corner tt_1p20V_27C` (schematic):

| run | packet p / n, fC | trim t0 / t4 step, nA | cm_err_mv |
|---|---|---|---|
| before (int1 as one parent) | 349.51 / 350.46 | 0.99376 / -15.897 | 4.87 |
| int1 split into ota1, int1sc, trim | 349.53 / 350.45 | 0.99377 / -15.897 | 4.87 |
| ota1, int1sc as devices, no wire loads, DAC1 halves | 349.51 / 350.31 | 0.99376 / -15.897 | 4.90 |
| trim as devices, no wire loads, unit 2.895u | 349.54 / 350.29 | 0.9951 / -15.919 | 4.86 |
| the drawn wires' loads between the cells in place of the estimates | 349.54 / 350.28 | 0.99511 / -15.919 | 4.88 |

- The split left the packets and steps unchanged (0.02 fC, solver order).
- Drawn cells lose their estimated wire loads (the extraction stands for them) and write the
  project's unit switches and inverters out as their devices (section "Failures", 1).
- DAC1's 586 fF cap a side became two 13.92u halves (585.8 fF against 585.9 fF), so that both
  sides share the array's centroid.
- The trim unit 2.893u is off the kit's 5 nm drawing grid; it is 2.895u now (13.03 fF, +0.1%),
  and each trim step is 0.13% larger, as the fourth row shows.
- The wires' loads (section "Wires between the cells") move the n packet by 0.01 fC and the
  common mode after reset by 0.02 mV; the row before them was run again on this branch's last
  commit before the wires and read as the fourth row (cm_err_mv 4.857 against 4.877 now).

## Failures met, cause and fix

1. **LVS refused a drawn parent of a listed switch.** Run: `signoff run` on a one-tgate test
   cell, then on ota1 as first written. Seen: "the schematic holds ideal elements, which can't be
   drawn: X1/Cwa, X1/Cwb". Cause: LVS flattens the listed children (tgate, nsw, psw, inv) into a
   drawn cell's schematic, their estimated wire loads with them, and refuses ideal capacitors.
   Drawing the unit cells themselves would not serve: their instances in INT1 carry parameters
   (nsw w=0.7u, the eight-finger output tgate), which one layout can't have. Fix: a drawn cell
   writes its switches and inverters out as the kit's devices with the units' sizes (ota1,
   int1sc, trim); the unit cells keep their wire loads for the cells not drawn yet.
2. **Latch-up distance in ota1** (DRC LU.a, LU.b: 7 and 10 places). Cause: the interleaved
   pair and sink rows had taps only at their ends (50 and 85 um long), and the tail (30 fingers,
   42 um) had its taps 21.8 um from its middle. Fix: a tap at the centre of each interleaved row
   (it keeps the patterns symmetric) and the tail drawn as two 15-finger halves with a tap
   between (LVS merges them).
3. **TopMetal1 spacing in the C_int1 array** (DRC TM1.b, 2 places). Cause: the top-plate tab of
   an upper-row unit reached 1.23 um from the lower row's top plate (1.64 needed) on the track
   nearest to it. Fix: 2.4 um and 2.5 um between the channel's outer tracks and the rows.
4. **Trim unit off the grid** (DRC: MIM, Metal4/5, Via4, TopVia1 and TopMetal1 off the 5 nm
   grid, Via4 and TopVia1 0.189/0.415 um wide). Cause: the 2.893u unit of the schematic and
   via centres at half a unit. Fix: the unit 2.895u in cells/trim.spice, every coordinate and
   via centre snapped to 5 nm.
5. **pm_ota1 stayed on the schematic.** Run: `signoff run signoff/int1.toml` with the first
   pm1. Seen: "nsw, tgate has no layout yet; met on the schematic". Cause: pm1's network around
   OTA1 was the bench's own, with unit switches that are not drawn. Fix: pm1's network is INT1's
   own int1sc and trim (drawn), held in phi2 with rst low; INT2's sampling switch is written as
   the kit's devices in the bench.

## Not done

- signoff checks the int1 top cell neither for DRC nor for LVS (it is not listed; section "Wires
  between the cells"): the project's own KLayout DRC run (`make int1-drc`) stands in for DRC; its
  LVS was run once in a scratch configuration. Its wire loads in cells/int1.spice are fixed
  figures: redo the extraction after changing the placement or the wires.
- Density and antenna rules (the command runs density only on finished tiles, antennas not).
- The offset row's mismatch samples and the other corners on the extraction run only in CI.
