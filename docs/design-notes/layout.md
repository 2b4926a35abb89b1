# INT1 layout

The first integrator is drawn as three leaf cells, each a GDS of its own, by one klayout.db script
on the kit's PCells (sg13_lv_nmos/pmos through the PCells nmos and pmos, cmim, rhigh, rppd, ptap1,
ntap1):

    make gds                    # python3 layout/int1.py build/gds: ota1, int1sc, trim, int1
    signoff run signoff/int1.toml

| cell | contents (schematic: cells/CELL.spice) |
|---|---|
| ota1 | folded-cascode OTA, its bias, its SC CMFB (eight MIM caps: sense, refresh and load caps; nine switches, an inverter) |
| int1sc | C_int1 (4 x 1.625 pF a side), DAC1 (2 x 292.9 fF a side), their switches, the resets |
| trim | 31 units of 13.03 fF a side, the static selection and the group switches |

build/gds/int1.gds is INT1's top cell: the three cells and the wires between them, every port
of int1 labelled on metal in the top cell (docs/plots/int1_layout.png, `make layout-png`;
section "Wires between the cells"). signoff/int1.toml lists it too, against
cells/int1_drawn.spice (the three instances, no wire loads), with the row trim_dnl on its
extraction; cells/int1.spice, which the benches include, is that subcircuit with the top cell's
wire loads, written by layout/wireloads.py (`make wireloads`; section "INT1's top cell under
sign-off"). signoff/stiloop.toml still lists only the leaf cells, so no parent hides a leaf's
layout there.

## How each cell is drawn

The transistors stand in rows, in few and wide fingers (sections "Fingers" and "Failures", 6);
each row has a gate channel above it and a source/drain channel below it: a Metal1 stub from
each source/drain stripe or gate strap to a Metal2 track of its net. A net that leaves its
channel, a port and every capacitor net runs on a Metal3 spine at the
cell's right-hand side; rows end at the spines. Every gate gets a poly strap with contacts above
its active area (the PCells draw none). PMOS sit in n-wells on vdd, the input pair in its own on
ncs (in ota1 both in one row, 2.8 um apart), with ntap1 taps at most 20 um apart; NMOS rows
have ptap1 taps. A tap is as high as its row's fingers (latch-up distance). Ports are labelled
on Metal3 (text and pin shape on 30/2) in each cell's top cell.

Capacitors: a MIM's bottom plate (Metal5) reaches its Metal4 track through a Metal5 tab and a
Via4; its top plate (TopMetal1) through a TopMetal1 tab, a TopVia1 and a Metal5 island. ota1's
eight CMFB caps stand alone above its rows, in one row (section "Load caps on cmc").

ota1 has two rows of transistors: from the top, the NMOS (folding sinks, cascodes, bias, the
CMFB switches' NMOS) and the PMOS (tail, top sources, cascodes, bias, the switches' PMOS, then
the input pair in its n-well nearest the spines), then the resistors. The summing nodes' gate
tracks lie nearest the pair, two empty tracks between them and the biases' and clocks' tracks.

## Fingers

Magic extracts each gate finger as a device of its own, and the benches simulate the extracted
cells: every finger is one more model evaluation in every time step of every whole-circuit
transient. So the fingers are as wide as the kit's model allows, and each mirror's devices are
drawn in fingers of one width, so that every ratio stays a count of equal fingers:

| devices | W/L a device | fingers |
|---|---|---|
| XM0 (tail) | 150u/1u | 15 x 10u |
| XM6p/n, XMB2 (PMOS sources, reference) | 20u/1u | 2 x 10u |
| XM5p/n, XMB2C, XMB5 (PMOS cascodes, their bias) | 20u/0.5u | 2 x 10u |
| XM1p/n (input pair) | 100u/0.5u | 8 x 12.5u a side |
| XM3p/n, XM3cp/cn (folding sinks) | 60u/2u, 40u/2u | 3 and 2 x 20u |
| XMB0, XMB1, XMB3 (NMOS units) | 20u/2u | 1 x 20u |
| XM4p/n, XMB6, XMBC0, XMB1C (NMOS cascodes, their bias) | 80u/4u | 2 x 40u |
| XTRO* in int1sc (output reset tgates) | 8u and 24u/0.13u | 2 x 4u, 2 x 12u |

The model sets the widths (ngspice op at tt_1p20V_27C, current a um of width against the finger
width, equal total width; |Vgs| 0.6 V and |Vds| 0.6 V for the PMOS at L = 1u and 0.5u, 1.2 V
and 0.05 V at 0.13u; Vgs 0.45 V, Vds 0.3 V for the NMOS; scratch decks outside the repository):
the PMOS current a um falls slowly up to 15u fingers (9% from 2u to 15u at L = 1u, 2% from 10u
to 15u), then fast: at 20u 17% less than at 10u at L = 1u and 26% less at 0.5u, at 24u 23%
less than at 12u at 0.13u, at 37.5u 78% less at L = 1u; so PMOS fingers stay at 12.5u or less.
The NMOS carries 14% more a um at 10u than at 5u fingers and 16% more again at 20u (L = 2u),
13% more at 40u than at 20u (L = 4u), a smooth rise: equal finger widths within a mirror keep
its ratios. cells/ota1.spice and
cells/int1sc.spice carry the drawn finger counts as ng.

Extracted MOSFETs (lines X...sg13_lv in build/signoff/int1/netlists, shorted dummies included):

| cell | before | now | schematic instances |
|---|---|---|---|
| ota1 | 148 | 90 | 40 |
| int1sc | 44 | 20 | 16 |
| trim | 59 | 59 | 59 |

ota1's 90: 15 tail, 14 PMOS sources, cascodes and bias, 16 input pair and 2 dummies, 10 sinks,
10 NMOS cascodes and bias, 3 NMOS units, 20 switch and inverter devices (single fingers already).

## Common-centroid patterns

- **OTA1's input pair** (XM1p = A, XM1n = B, 8 fingers of 12.5u/0.5u each): one finger a
  device, at the right-hand end of the PMOS row, from the left: tap, dummy, `ABBAABBA`, ncs tap,
  `ABBAABBA`, dummy, tap. The pattern is mirror-symmetric about the centre tap, so both
  centroids lie on it. The dummies (12.5u) are shorted (gate, source, drain and well on ncs)
  and drop out of LVS.
- **Folding sinks** (one finger of 20u/2u a device; A = XM3p, 3 fingers; B = XM3n, 3; C =
  XM3cp, 2; D = XM3cn, 2): `CDABB`, vss tap, `AABDC`. C and D are mirror-symmetric; A stands
  at -3, +1 and +2 places from the tap, B at -2, -1 and +3 (A's places mirrored), so both
  centroids lie on the tap and both second moments are 14 (in places squared): three fingers a
  side cannot be mirror-symmetric about a tap. No dummies: a tap as high as the fingers stands
  0.8 um from each end finger, as the fingers stand from each other, and at L = 2u the poly
  edge does not set the length.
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
  Beyond the last unit a strap reaches the top plate's Metal4 track through a TopMetal1 tab
  (1.64 um wide, 0.17 um below the strap, 1.645 um from the strap of the row below), a TopVia1
  0.42 um inside the tab and the strap, and a Metal5 island with a Via4 onto the track; the vss
  Metal5 over the groups' tracks there keeps 0.21 um from the island.
  A ring of dummy units (both plates on vss) surrounds the array. Under each row, from the
  bottom: the top plate's track, a vss shield, the groups' tracks (largest group first), a
  second vss shield; both shields run the row's length and past the spines, tied to the ring at
  both ends, the lower one left out for 3.2 um beside t4's track under the ring's right-hand
  band (rows 4.75 um apart; section "The trim's DNL").

## Area

| cell | width x height, um | area, um^2 |
|---|---|---|
| ota1 | 157.9 x 137.8 | 21,754 (22,114 before the wide fingers) |
| int1sc | 215.3 x 155.5 | 33,488 (30,904) |
| trim | 88.2 x 130.4 | 11,499 (11,459 before the trim's shields) |
| the three cells | | 66,701 (64,477) |
| int1 (top cell: the cells and their wires) | 467.4 x 164.5 | 76,901 (75,476) |

Bounding boxes of build/gds/*.gds as `make gds` draws them on this branch (the cells' areas are
also signoff's CELL.area_um2 in `signoff run signoff/int1.toml`).

The MIM arrays fill int1sc and the upper part of trim. int1sc grew 12 um in height: its output
reset PMOS are now 12u fingers. ota1's NMOS row (40 um high) is full; its PMOS row is 12.5 um
high, and its caps and resistors leave the rest about half empty.

## DRC and LVS

`signoff run signoff/int1.toml` (kit's KLayout deck, Magic and netgen; density rules are run only
on finished tiles, antenna rules not at all), on the wide fingers: SIGNOFF PASS, DRC zero
violations in each cell, LVS match: ota1 49 devices and 15 ports (53 with the load caps Cp:
section "Load caps on cmc"), int1sc 28 devices and 17
ports, trim 121 devices and 18 ports (netgen joins the fingers). The planted layout fault
(tests/faults/trim_dummy_on_t0.patch: the trim's shorted dummy left on t0's group) is still
caught by LVS (XCP0_0 and XCN0_0 area 16.762 against 8.381 um^2); the patch applies to
layout/int1.py as it stands.

Neither the kit's deck nor Magic catches a via cut that lies beside the metal it should reach:
the deck's enclosure rule TV1.d (TopMetal1 around TopVia1) measures only where the cut's and the
metal's edges face each other, and the kit's Magic tech file grows each TopVia1 cut by 0.1 um as
it reads the layout, so the extraction joins a cut to a metal up to 0.1 um away.
tests/test_layout_vias.py (in `make test`) builds the eight drawn cells and holds every
Via1-Via4, TopVia1 and Vmim cut wholly inside both layers it joins; the cells as drawn now have
none outside.

## Wiring capacitance (extracted)

From the same run (Magic, capacitance only; build/signoff/int1/netlists): all wiring 1,149 fF in
ota1, 625 fF in int1sc, 1,126 fF in trim (1,119 / 630 / 1,126 before the wide fingers). The
main nodes, total and the largest couplings (before the wide fingers in brackets):

| node (cell) | total, fF | largest couplings, fF |
|---|---|---|
| sump (int1sc) | 104.1 (102.0) | vss 55.1, x1n 30.5, sumn 9.4 |
| sumn (int1sc) | 110.1 (108.0) | vss 55.3, x1p 33.0, sump 9.4 |
| inp / inn (ota1) | 20.7 / 21.6 (23.7 / 22.0) | ncs 15.0 / 14.1, vss 2.5 / 3.1, fa / fb 2.1 / 1.9, vcp - / 1.3, each other 0.6 |
| sump / sumn (trim) | 10.1 / 7.8 (10.3 / 7.3) | tp 4.7, tn 4.2 / tn 4.6 |
| x1p / x1n (int1sc) | 148.2 / 145.2 (154.5 / 150.7) | vss 81.9 / 81.4 |
| outp / outn (ota1) | 78.8 / 76.9 (82.8 / 82.2) | each other 25.5, vss 17.8 / 14.3 |
| tp / tn (trim) | 115.6 / 121.5 (93.9 / 88.6) | vss 77.0 / 79.2, each other 15.2 |
| cmc / cmcg (ota1) | 67.7 / 50.0 (57.9 / 44.1); with Cp 85.0 / 50.0 | vss 15.7 / 31.6; with Cp vss 29.5 / 31.6 |

Every clock's coupling to a summing node or top-plate node is under 0.1 fF (rstb, static in
operation, 0.13 fF at most). The schematic's estimated loads were 20 fF a summing node and 12 fF an
output for the whole of INT1: the drawn cells' own wiring is about five times that on the
summing nodes (the channel of the C_int1 array), still 1.7% of C_int1.

## Wires between the cells

Placement (layout/int1.py, build_int1): ota1 upside down (its caps at the bottom, its spines on
its right); then the trim and int1sc, both mirrored, so that the trim's spines face ota1's and
int1sc's face the trim; 3 um between the cells. The trim's bottom stands 30.0 um above ota1's,
which puts its summing nodes' tracks (the row of its top-plate switches) in line with ota1's inp
and inn; int1sc's 9.0 um above, so that those heights meet its sump and sumn spines 4 um under
its top summing-node track, below its array's Metal4 tracks. ota1 is turned so that its
summing nodes' tracks (at the top of its PMOS row, under its NMOS row) stand 98 um above its
bottom: as drawn they would stand 39 um from its top, and int1sc would rise 31 um above it
(int1 was 192.8 um high in that cut).

Wires: each net of more than one cell is one straight Metal4 run (0.3 um wide; vdd and vss
1.0 um) at one height, with a Via3 onto each cell's Metal3 spine; where a spine does not reach
the run it is lengthened in Metal3 in its own column (no other net's Metal3 is there). The
summing nodes cross the trim at the height of its own sump and sumn tracks (over those tracks,
then bare field) and need no spine lengthened. The other nets run in a channel under the trim
and under ota1's caps' Metal4 tracks (its top 1 um under their bottom), from the top: vcmi,
vdd, phi1, phi2, vss, vcmo, x1n, x1p, rst (1.4 um pitch for the 0.3 um runs): the outputs
between two levels, a supply between the clocks and the outputs and vcmi. A first placement of
the turned ota1 put the channel at the height of those cap tracks: LVS of the scratch top cell
found x1n and vdd shorted. ota1's cmc and cmcg (one net in INT1) are joined by a 1.4 um Metal4
jumper. Every port of int1
(31) is labelled in the top cell: on its Metal4 run (50/2), or, for a port of one cell only, on
a Metal3 piece over that cell's spine (30/2).

A first cut ran vcmi across the trim too, beside sump, and lengthened int1sc's vcmi spine by
72 um between DAC1's bottom-plate spines: 5.9 and 6.0 fF from vcmi to dbp and dbn, and 2.9 fF
to inp. In the channel vcmi couples to t4, vss and vdd (3.9 fF at most) and 0.15 fF to inp.

**Their capacitance** is from Magic: the whole top cell extracted flat (a scratch configuration
outside the repository that lists int1, with a copy of cells/int1.spice without its wire loads,
`signoff run ... --only drc,lvs,pex`), less the three cells extracted alone in the same run, net
by net and pair by pair (capacitance only; Magic's extraction does not depend on the corner).
The figures below are from that run redone on the placement of the wide fingers (build/gds of
this branch, scratch configuration build/wires2/int1scratch.toml, not in the repository): int1
DRC no violation and LVS 198 devices and 31 ports matched, 3,036 fF of wiring in all, 137 fF
more than the three cells alone (before: 2,987 fF and 113 fF). `make int1-drc`: no violation.

| net | Metal4 run, um (Metal3 lengthening, um) | wires, fF | largest couplings, fF |
|---|---|---|---|
| inp (sump) | 100.1 | 9.4 (9.1) | inn 4.4, vss 3.5, vdd 0.20, vcmi 0.19, phi1 0.15, phi2 0.12 |
| inn (sumn) | 96.8 | 9.3 (9.3) | inp 4.4, vss 3.3, phi2 0.24, t0 0.16, phi1 0.13 |
| x1p | 95.3 (ota1 19, int1sc 2) | 12.6 (10.7) | rst 4.4, x1n 3.8, vss 2.8 |
| x1n | 101.7 (ota1 16) | 12.7 (11.2) | vcmo 4.8, x1p 3.8, vss 3.3 |
| vcmo | 136.8 (ota1 76, int1sc 3) | 21.7 (13.5) | vss 9.3, x1n 4.8, ib1 4.6 |
| vcmi | 68.6 (trim 81, int1sc 4) | 17.5 (16.3) | vss 4.3, t4 3.9, vdd 3.2 |
| phi1 | 131.2 (trim 89, ota1 18, int1sc 11) | 27.2 (26.1) | phi2 8.7, vdd 5.8, vss 3.7, t0 2.5 |
| phi2 | 128.9 (trim 90, ota1 20, int1sc 12) | 25.9 (24.5) | phi1 8.7, vss 8.3, phi2d 1.8, rst 1.7 |
| rst | 126.5 (ota1 26, int1sc 21) | 18.9 (15.6) | vdd 7.6, vss 5.7, x1p 4.4 |
| cmc | 1.4 | 5.0 (0.4) | vdd 7.3 |
| vdd / vss | 124.9 / 98.5 (ota1 98 / 65, trim 64 / 25, int1sc 17 / 5) | 41.9 / 48.7 (26.9 / 40.6) | each other 10.9 |

The turned ota1 has its supplies' and vcmo's spines at its top, so they are lengthened down to
the channel beside its other spines: vcmo 76 um beside ib's (4.6 fF), vdd 98 um beside cmc's
(7.3 fF; cmc's 5.0 fF is net of what the flat extraction no longer counts elsewhere) and rst's.
Each of those couplings is to a supply or a level.

The summing nodes' wires are 9.4 and 9.3 fF, under half the 20 fF that the schematic estimated
for them, and 7% more on what the cells' own wiring puts on each summing node (135 and 139 fF:
int1sc's 104 and 110, ota1's 21 and 22, the trim's 10 and 7). Their coupling to each clock is
0.12-0.24 fF: inn's to phi2 0.24 fF against inp's 0.12 fF (0.13 fF apart; it was within
0.03 fF before), which moves charge on each edge and back on the next, none over a cycle; to
each of the trim's bottom-plate groups 0.04 fF on both sides. cells/int1.spice carried these
figures as hand-typed wire loads until the top cell was signed off; layout/wireloads.py now
writes them from the extraction (section "INT1's top cell under sign-off"). benches/pm1.sp
still types the summing nodes' and the outputs' itself (it builds INT1's network from the
cells, and breaks cmc from cmcg, so it leaves cmc's 5.0 fF out): 9.4 / 9.3 fF, 12.6 / 12.7 fF,
4.4 and 3.8 fF against the generated 9.25 / 9.20, 12.56 / 12.71, 4.39 and 3.75 fF.

Until the top cell was listed (section "INT1's top cell under sign-off"), `make int1-drc`, the
kit's KLayout deck (ihp-sg13g2.drc, deep mode) on build/gds/int1.gds, stood in for its DRC (no
violation; a scratch copy with a 0.1 um wide Metal4 strip added gave one), and its LVS had been
run once in the scratch configuration above. An earlier reason not to list it, that a bench
instantiating int1 simulates its one flat netlist in place of the three cells', no longer
holds: no bench of signoff/int1.toml but trim_dnl instantiates int1, and trim_dnl is meant to
simulate the whole top cell; signoff/stiloop.toml does not list int1.

## Figures on the extraction

pm1 (benches/pm1.sp: OTA1, int1sc and trim, all extracted, loop broken at OTA1's outputs, the
wires between the cells as cells/int1.spice gives them), from `signoff run signoff/int1.toml`;
schematic figures of the same deck from `signoff sim signoff/stiloop.toml pm1 --corner ...
--schematic`:

| figure | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| pm_deg, extracted (row pm_ota1, at least 55) | 85.1 | 85.6 | 87.2 | 84.6 |
| pm_deg, schematic | 85.3 | 85.9 | 87.5 | 84.8 |
| ugb_mhz, extracted / schematic | 2.46 / 2.59 | 2.05 / 2.15 | 3.09 / 3.25 | 3.12 / 3.29 |
| a0_db, extracted | 60.3 | 58.0 | 61.8 | 63.1 |
| pm_cm_deg, extracted (row pm_ota1_cmfb, at least 55) | 61.9 | 68.2 | 76.7 | 57.2 |
| pm_cm_deg, schematic | 59.2 | 66.4 | 75.5 | 54.6 |

With the one-finger-a-unit drawing the same figures read (this note's earlier runs; at
tt_1p20V_27C again 85.15, 63.89 and 59.74 from `signoff sim signoff/stiloop.toml pm1` on a copy
of this branch's last commit before the wide fingers): pm_deg extracted 85.1 / 85.7 / 87.3 /
84.6, schematic 85.5 / 86.0 / 87.6 / 84.9; a0_db extracted 59.7 / 57.3 / 61.2 / 62.6;
pm_cm_deg extracted 63.9 / 70.9 / 77.3 / 58.6, schematic 61.2 / 69.2 / 76.6 / 56.0. The wide
fingers keep the differential loop (pm_deg within 0.1 deg extracted and 0.2 deg on the
schematic, a0_db 0.5-0.7 dB higher) and cost the common-mode loop 0.6-2.7 deg extracted (1.4
deg at ff_1p32V_m40C: 57.2 deg against the row's 55) and 1.1-2.8 deg on the schematic, where
ff_1p32V_m40C now reads 54.6 deg; the row is judged on the extraction, so it holds, with 2.2 deg
to spare (mended since by design: section "Load caps on cmc"). Cause, on the schematic at ff_1p32V_m40C (scratch copies of the cells, `signoff sim
... pm1 --schematic`): the NMOS cascodes' 40u fingers (back at 20u: 55.2 deg) and the sinks'
20u fingers (back at 10u: 55.4 deg); both back would cost 23 more extracted devices. The
extracted 68 fF on cmc and 50 fF on cmcg (58 and 44 before) move the crossing down, which is
why the extraction reads higher than the schematic (12.2 MHz on the schematic, 10.8 MHz
extracted at ff_1p32V_m40C).

The drawn wires' loads in place of the estimates (20 fF a summing node, 12 fF an output, to
ground) move pm1 on the extraction by little: at tt_1p20V_27C pm_deg 85.147 -> 85.148, ugb_mhz
2.4422 -> 2.4416, pm_cm_deg 63.94 -> 63.89; at ff_1p32V_m40C pm_deg 84.605 -> 84.606, pm_cm_deg
58.60 -> 58.57 (`signoff sim signoff/stiloop.toml pm1 --corner ...` on this branch's cells,
before: a copy of the branch's last commit with the old pm1.sp; after: the commit that drew
the wires). The
summing nodes carry less to ground than before, but their 4.4 fF to each other counts twice
for the differential loop.

offset (benches/loop.py offset, whole modulator with the extracted INT1 cells, no mismatch):
`signoff sim signoff/stiloop.toml offset --corner tt_1p20V_27C --samples 0` reads 4.951 nA
with 5 nA of dark current and the wires' loads of cells/int1.spice (the row's limit is +/-15 nA;
4.965 nA with the one-finger-a-unit drawing, 4.961 nA with the 20 fF / 12 fF estimates). The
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
| wide fingers (ng as drawn), the wires' loads of the new placement | 349.64 / 350.39 | 0.99552 / -15.925 | 4.85 |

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
- The wide fingers (section "Fingers") move the packets by 0.1 fC (0.03%) and the trim steps by
  0.04%; OTA1 draws 69.32 uA against 68.67 uA (ota1_idd_ua), the NMOS model's higher current a
  um at 20u fingers in the bias stack. The last two rows are this branch's runs of the same
  command, before (a copy of its last commit before the wide fingers) and after.

## Load caps on cmc (design review M4)

OTA1's common-mode loop now has load caps Cp from cmc to vss, four MIM of 16u square (the INT1
design note, section 6, has the circuit and its runs). ota1 draws them in its caps' row beside
Cs and Cr, top plate on cmc (as the sense caps, so the bottom plate shields cmc from the
substrate), bottom plate on vss: from the left Cs, Cs, Cr, Cr, Cp x 4, 1.95 um between MIM
edges (Metal5 plates 0.75 um apart, over the 0.6 um rule for wide lines; TopMetal1 1.85 um,
over its 1.64 um), the last cap ending 0.25 um inside the rows' width, so the spines stay clear.
vss became a cap net with its own Metal4 track, the last and highest, so the other nets' tracks
kept their heights; the caps stand where they stood (build() would raise them 1.2 um for the
extra track; they are placed 1.2 um lower, their plates 1.45 um above the top track's Metal5
islands), so ota1's outline (157.9 x 137.8 um, 21,754 um^2) and every port's spine are as they
were but vss's, which now reaches up to its track (its label with it).

In int1 the cells stand where they stood, but build_int1 places the channel 1 um under ota1's
caps' Metal4 tracks, so the new track moved the channel (its nine runs) 1.2 um down, towards
int1's lower edge beside ota1's caps, and the spines lengthened to it grew by 1.2 um each; int1's outline is unchanged (467.4 x
164.5 um). cells/int1.spice's wire loads were not extracted again for that (the extra length
is 1.2 um of Metal3 a net against runs of 69-137 um of Metal4).

Runs on commit 6e0bb4f: `make gds`, then `signoff run signoff/int1.toml -j 3`: SIGNOFF PASS,
DRC zero violations in each cell, LVS match ota1 53 devices and 15 ports (int1sc 28, trim 121),
pm_ota1 84.6 deg at worst, the planted trim fault caught by LVS; ota1's wiring 1,176 fF (1,149
before), cmc 85.0 fF, of it 29.5 fF to vss; extracted MOSFETs unchanged (90 in ota1; MIM caps
are no MOSFETs). `make int1-drc`: 0 violations on the top cell. The extracted pm1 figures:

| figure | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| pm_cm_deg, extracted (row pm_ota1_cmfb, at least 55) | 74.6 | 81.6 | 85.9 | 67.6 |
| pm_cm_deg, schematic | 71.0 | 79.4 | 86.7 | 63.7 |
| pm_deg, extracted (row pm_ota1) | 85.1 | 85.6 | 87.2 | 84.6 |

The layout's picture (`make layout-png`) is redrawn.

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
   between (LVS merges them). (The tail is now 15 fingers of 10u, 21 um long, a tap at each
   end, and every tap is as high as its row's fingers.)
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
6. **Design failure: one finger a unit almost doubled the device load of every simulation of
   the drawn cells.** Seen (runs on main at tt_1p20V_27C under the same machine load, `signoff
   sim signoff/stiloop.toml offset` and `step`, extracted and `--schematic`, ngspice's rusage
   on one piece): the offset run took 286 CPU-s with the extracted INT1 against 188 s on the
   schematic, the step run 1,533 CPU-s, most of CI's 220 CPU-minutes; the device load a Newton
   iteration was 2.42 ms extracted against 1.26 ms on the schematic. Cause: Magic extracts
   every gate finger as a device, and ota1 was drawn one finger a unit (the tail 30 fingers of
   5u, the pair 10 of 10u a side, the sinks 20 of 10u, most others in 4) and int1sc's output
   reset tgates in 8 fingers: 148 and 44 extracted MOSFETs against 40 and 16 instances in the
   schematic, 447 in the whole circuit against 313. Fix: fingers as wide as the model allows
   (section "Fingers"): 90 and 20 extracted MOSFETs, 365 in the whole circuit. Measured on the
   first piece of the offset run (its deck from `signoff sim ... offset`, run 0-15 us with
   `rusage all`, the two decks side by side; build/rusage, not kept): device load 19.01 s over
   9,202 iterations (2.07 ms each) before, 13.60 s over 9,088 (1.50 ms) after, 28% less. The
   whole offset run (`signoff sim signoff/stiloop.toml offset --corner tt_1p20V_27C --samples
   0`, before on a copy of this branch's last commit before the wide fingers, both while other
   runs shared the machine): 238.0 CPU-s against 276.2 s, 14% less; its chain took another
   path (8 pieces, 4 restarts and one decision retry that simulated 26 us twice, against 9
   pieces and 8 restarts), so the per-iteration figure is the one to compare.
7. **The first cut of the wide fingers halved OTA1's currents.** Run: `signoff sim
   signoff/stiloop.toml pm1 --corner tt_1p20V_27C` (extracted) and `signoff sim
   benches/blocks.toml int1_packet` (schematic) on a cut with the pair in 4 fingers of 25u a
   side, the tail in 4 of 37.5u and the other PMOS in one 20u finger each. Seen: supply_ua 35.3
   (73.7 before), a0_db 38.6, ugb_mhz 0.22; ota1_idd_ua 30.2 (68.7), packets of 10 fC. Cause:
   the kit's PMOS model loses current density above about 15u a finger (at 37.5u it carries 78%
   less a um than at 10u), so the tail and top sources no longer mirror the 20u-finger
   reference as drawn; the extraction and the schematic agreed, since both carry the fingers.
   Fix: PMOS fingers of 10u (the pair 12.5u), each mirror in fingers of one width.

7. **A planted fault's build failed where the clean copy's passed.** Run: the landing CI of
   20e129a; signoff/int1.toml ended SIGNOFF FAIL with "int1_trim_sum_crossed: the fault's build
   failed"; `signoff run signoff/int1.toml` in a fresh clone failed the same way on the other
   fault, trim_dummy_on_t0. Read from its build.log: FileNotFoundError on
   /tmp/via_stack_code_pre.py inside the kit's PCell library. Cause: the library writes each
   preprocessed PCell module to a fixed name in the temporary directory and deletes it after
   import, and sign-off builds the two faults side by side, so one build deleted the other's
   file. Four builds at once failed in 4 of 5 rounds. Fix: layout/int1.py gives its process a
   temporary directory of its own before it imports the library (tests/test_layout_build.py:
   three rounds of four builds at once, all must finish).

## The trim's DNL (design review M3)

A trim bit's step is its bottom plates' whole capacitance to their side's top plate: the MIMs
and what the extraction adds beside them, where the bottom-plate tracks and plate edges face a
top plate (the straps of the rows around, the top plate's Metal4 track). On the first cut the
groups gained 3.0-4.6% from it, unequally, and the carry from -1 to 0, which sets t4's 16 units
against the 15 of t0-t3, read about -0.12 LSB. Fix (layout/int1.py, TrimArray): under each row a
vss shield on both sides of the groups' Metal4 tracks, each the row's whole length (rows
4.75 um apart, 4.7 before), Metal5 on vss over the tracks between the last unit and the ring's
right-hand band, and, for what is left (t4's units, at the array's outer places, face fewer
top-plate straps: 0.09 fF a unit less than the others'), the lower shield left out for 3.2 um
beside t4's track, under the ring's Metal5, so that t4's track and the top plate's face each other
there 0.9 um apart. In the trim's switch rows vcmi's track now runs between the summing nodes'
tracks and the next row's gate tracks, where sumn's ran beside t0's (0.29 fF from t0 to sumn, a
charge on each code edge).

Row trim_dnl (signoff/int1.toml; benches/trim_dnl.sp, extracted: INT1's whole top cell, the
three cells and the wires between them, from the clean-clone `.ci/run` of commit 9e0b393,
signoff/int1.toml SIGNOFF PASS; the same figures as `signoff sim signoff/int1.toml trimdnl
--corner C`): each code's
current is x1's change over four cycles with the code held, no code edge inside a reading.
Steps in nA of the nominal full scale; DNL in LSB (the mean step):

| corner | t0 | t1 | t2 | t3 | t4 | LSB, nA | carry -1 -> 0, read | carry from the steps | largest |DNL| (row, at most 0.1) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1.026 | 2.066 | 4.122 | 8.222 | -16.461 | 1.029 | -0.001 | -0.005 | 0.020 |
| ss_1p08V_85C | 1.022 | 2.054 | 4.097 | 8.169 | -16.354 | 1.022 | -0.003 | -0.010 | 0.026 |
| ss_1p08V_m40C | 1.021 | 2.055 | 4.101 | 8.186 | -16.384 | 1.024 | 0.000 | -0.002 | 0.014 |
| ff_1p32V_m40C | 1.032 | 2.081 | 4.152 | 8.286 | -16.588 | 1.037 | 0.001 | 0.001 | 0.015 |

Every step is within 0.011 LSB of its weight's share (err_tk_lsb in the runs); the largest
|DNL| is the step from 7 to 8 (t3 against t0-t2), -0.014 to -0.026 LSB. The same bench on the
first cut (layout/int1.py of d56c64c in a scratch build, `signoff sim signoff/int1.toml trimdnl
--corner C`, extracted top cell): carry -0.128 / -0.118 / -0.141 LSB and largest |DNL| 0.130 /
0.120 / 0.142 at tt_1p20V_27C / ss_1p08V_85C / ff_1p32V_m40C (ss_1p08V_m40C not run), as the
model's block runs of CI read it (-0.123 / -0.109 / -0.144).

The model's block run (char_int, in the sndr bench of the same CI run, INT1's leaf cells
extracted, cells/int1.spice's generated loads) on this layout reads steps 1.013 / 2.046 / 4.097 /
8.224 / -16.471 nA at tt_1p20V_27C and 1.021 / 2.062 / 4.127 / 8.284 / -16.602 at
ff_1p32V_m40C: the carry at +0.062 and +0.070 LSB, and +0.052 / +0.049 at ss_1p08V_85C /
ss_1p08V_m40C, within 0.1 but not the bench's -0.003 to +0.001. On the layout of commit e497aa8,
trim_dnl on the very netlist that char_int simulates (the leaf cells' extraction with
cells/int1.spice, a scratch configuration outside the repository) read the carry at -0.004 and
the largest |DNL| 0.019 at tt_1p20V_27C, as on the top cell then: the difference is char_int's
reading, not the trim (failure 6 below).

Failures on the way (the carry from a scratch sum of each group's capacitances to the top
plates in `signoff extract signoff/int1.toml trim`, the MIMs at the kit's 1.5 fF/um^2 and
0.04 fF/um, outside the repository; it read -0.125 on the first cut, as the runs above):

1. **The second shield alone did little.** A vss track above the groups' (rows 4.75 um apart):
   -0.106; Metal5 over the tracks beyond the last unit: -0.096. Cause: not where most of the
   unequal coupling was.
2. **Metal3 tracks changed nothing.** Taken for Metal4 under a MIM coupling to its top plate,
   the groups' tracks were drawn in Metal3 under the rows: -0.105. Cause: a wrong guess: a
   group's Metal4 track lengthened under three more units moved its coupling by 0.014 fF (about
   0.001 fF/um). The test that had pointed there had lengthened the top plate's track too.
3. **The cause: the top plate's track beside a group's.** The lower shield began at the strap's
   via; in rows 4 and 5 the core dummy's Metal4 track to the top plate runs under the row from
   the fourth column, unshielded, 0.9 um from the first group's track (t1: 0.60 / 0.54 fF a unit
   against 0.47-0.50 for the others). The shield the row's whole length: -0.050.
4. **t4 still short by 0.09 fF a unit** (its units at the outer places face fewer top-plate
   straps within the extraction's 8 um reach). The lower shield left out beside t4's track,
   1, 2 and 4 um: -0.035, -0.019, +0.012 (0.016 LSB a um); 3.2 um: +0.0003, and the same at the
   kit's 0.9 and 1.1 capacitor scalings (a coupling in proportion to the units keeps the ratios at
   every capacitor corner).
5. **A clock on a summing node.** To part t0's gate track from sumn's, the switch row's tracks
   were first ordered sump, tp, tn, sumn, vcmi from the row down: phi2 to sump 0.26 fF (0.01 fF
   to sumn), with sump's track nearest the row. The order tp, sump, tn, sumn, vcmi puts no clock
   and no code bit over 0.02 fF on either summing node.
6. **The model's block run reads the trim off by about 0.06 LSB at the carry** (above). Not
   mended (benches/char_int.sp and model/characterise.py are the model's, outside this change).
   Likely cause, not proven: its windows are two cycles with x1 at different levels and, for t1
   and t4, with two of DAC1's packets the same way, so DAC1's packets, read through OTA1's gain at
   another level of x1, leave a few hundredths of a nA in those steps; a code's edge lands inside
   its windows too. trim_dnl showed the level effect itself: its first order of codes (0, 1, 2,
   4, 8, -16, -1, 0, x1 up to 0.10 V apart) read i(-1) 0.030 nA off the sum of the bits' steps
   and the carry +0.029 from the steps against +0.0002 read directly; the order 0, 8, -16, 4, -1,
   1, 2, 0 (x1 within about half a packet) brings it to -0.003 nA.

## INT1's top cell under sign-off (design review M6)

- signoff/int1.toml lists int1: build/gds/int1.gds against cells/int1_drawn.spice (the three
  instances, no wire loads). `signoff run signoff/int1.toml` on commit e497aa8: SIGNOFF PASS;
  int1 DRC zero violations, LVS match (169 devices as netgen merges them, 31 ports), area
  76,901 um^2; the three leaf cells as before (trim 11,499 um^2 now).
- cells/int1.spice is generated: `make wireloads` runs `signoff extract signoff/int1.toml int1
  ota1 int1sc trim` and layout/wireloads.py, which takes the flat top cell's capacitors less the
  three cells' own (their ports mapped to int1's nets, their inner nets taken together), keeps a
  coupling between two nets that move in a cycle when it is at least 0.1 fF, and puts the rest of
  each net's difference to vss (tests/test_wireloads.py). On this layout: 136.5 fF of wiring beyond
  the cells' own; inp / inn 9.25 / 9.20 fF, x1p / x1n 12.56 / 12.71 fF, phi1 / phi2 27.2 / 25.8 fF,
  the figures of section "Wires between the cells". New against the hand-typed loads: the
  couplings of the summing nodes to the clocks (inn-phi2 0.24 fF, inp-phi1 0.15, inn-phi1 0.13,
  inp-phi2 0.13), rst to x1p 4.38 fF and the clocks to their delayed copies stay couplings, and
  the code pins' wires (t0 1.87, t4 2.41 fF) are written; phi1d and phi2d come out 0.96 and
  0.32 fF under their couplings to phi1 and phi2 and get nothing to vss.
- The model's block run with the generated loads (`signoff sim signoff/stiloop.toml sndr
  --corner C`): sndr 82.73 dB at tt_1p20V_27C and 81.96 dB at ff_1p32V_m40C (model on block runs,
  INT1 extracted; CI of c605469: 82.23 and 81.52), trim steps as above.
- The whole circuit with the generated loads: `signoff sim signoff/stiloop.toml offset --corner
  tt_1p20V_27C --samples 0` (extracted INT1 cells) reads 4.985 nA with 5 nA of dark current
  (4.951 nA before the trim's re-drawing, with the hand-typed loads; row +/-15 nA); 5 pieces, 1
  restart, 220 s of CPU. The step, cm and power benches were not run on this branch.
- Planted top-cell fault tests/faults/int1_trim_sum_crossed.patch: the trim's summing-node
  spines taken onto the other summing node's run (every code would subtract). In the same run
  int1's LVS refuses it (the trim's capacitors on other nets) while the three leaf cells pass; the
  trim_dummy_on_t0 fault is caught by the trim's LVS and int1's.
- Failure on the way: the generator first mapped a leaf's inner net n of instance XNAME to the
  flat netlist's xname_n; it stopped on ota1's net_73_93_n99_8: Magic names an unnamed net by
  its position, which the placement moves. Fix: the leaf cells' inner nets are taken together.

## Not done

- cells/int1.spice's wire loads are as fresh as the last `make wireloads`: run it after any
  change to layout/int1.py (OTA1's re-drawing included) and commit the file. benches/pm1.sp
  still types its own summing-node and output loads (section "Wires between the cells").
- The model's block run (char_int) reads the trim with a bias of its own (section "The trim's
  DNL", failure 6); it was not changed here.
- Density and antenna rules (the command runs density only on finished tiles, antennas not).
- The offset row's mismatch samples and the other corners on the extraction run only in CI;
  the step, cm and power runs were not run on the wide fingers here.
- The wire loads of cells/int1.spice were not extracted again after the load caps moved the
  channel 1.2 um (section "Load caps on cmc").
- The trim's 59 devices are single fingers already (its switches); INT2 and the rest are not
  drawn, and simulated on the schematic.
