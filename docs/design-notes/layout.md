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

cells/int1.spice, which the benches include, places the three side by side; it is not a listed
cell, so no parent hides a leaf's layout. build/gds/int1.gds is the floorplan: the three cells
side by side, bottoms aligned, 10 um apart (docs/plots/int1_layout.png, `make layout-png`). The
wires between them (the summing nodes, the outputs, the clocks) are not drawn, and
cells/int1.spice keeps their estimated loads (20 fF a summing node, 12 fF an output).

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
| ota1 | 140.6 x 157.2 | 22,106 |
| int1sc | 210.5 x 136.3 | 28,699 |
| trim | 86.6 x 125.3 | 10,851 |
| the three cells | | 61,656 |
| int1.gds floorplan | 457.8 x 157.2 | 71,952 |

The MIM arrays fill int1sc and the upper part of trim; ota1 is about half empty (rows of unequal
width), where a later pass can save some 30%.

## DRC and LVS

`signoff run signoff/int1.toml` (kit's KLayout deck, Magic and netgen; density rules are run only
on finished tiles, antenna rules not at all): SIGNOFF PASS, DRC zero violations in each cell,
LVS match: ota1 49 devices and 15 ports, int1sc 28 devices and 17 ports, trim 121 devices and 18
ports. The planted layout fault (tests/faults/trim_dummy_on_t0.patch: the trim's shorted dummy
left on t0's group) is caught by LVS (XCP0_0 and XCN0_0 area 16.762 against 8.381 um^2).

## Wiring capacitance (extracted)

From the same run (Magic, capacitance only; build/signoff/int1/netlists): all wiring 1,128 fF in
ota1, 547 fF in int1sc, 1,055 fF in trim. The main nodes, total and the largest couplings:

| node (cell) | total, fF | largest couplings, fF |
|---|---|---|
| sump (int1sc) | 85.4 | vss 35.3, x1n 22.7, sumn 15.8 |
| sumn (int1sc) | 98.6 | vss 29.7, x1p 29.4, sump 15.8, x1n 14.7 |
| inp / inn (ota1) | 23.9 / 18.9 | ncs 13.8 / 8.7, each other 6.3 |
| sump / sumn (trim) | 4.1 / 3.2 | tp 2.4 / tn 2.2 |
| x1p / x1n (int1sc) | 140.2 / 138.2 | vss 62.2 / 63.7 |
| outp / outn (ota1) | 78.4 / 82.8 | each other 19.0 |
| tp / tn (trim) | 96.4 / 82.5 | each other 22.0 |
| cmc / cmcg (ota1) | 57.5 / 45.0 | vss 19.9 / 33.3 |

Every clock's coupling to a summing node or top-plate node is under 0.1 fF (rstb, static in
operation, 0.2 fF). The schematic's estimated loads were 20 fF a summing node and 12 fF an
output for the whole of INT1: the drawn cells' own wiring is about four times that on the
summing nodes (the channel of the C_int1 array), still 1.5% of C_int1.

## Figures on the extraction

pm1 (benches/pm1.sp: OTA1, int1sc and trim, all extracted, loop broken at OTA1's outputs), from
`signoff run signoff/int1.toml`; schematic figures of the same deck from
`signoff sim signoff/stiloop.toml pm1 --corner ... --schematic`:

| figure | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| pm_deg, extracted (row pm_ota1, at least 55) | 85.0 | 85.6 | 87.2 | 84.5 |
| pm_deg, schematic | 85.5 | 86.0 | 87.6 | 84.9 |
| ugb_mhz, extracted / schematic | 2.44 / 2.56 | 2.02 / 2.13 | 3.08 / 3.25 | 3.08 / 3.25 |
| a0_db, extracted | 59.7 | 57.3 | 61.2 | 62.6 |
| pm_cm_deg, extracted (row pm_ota1_cmfb, at least 55) | 63.9 | 70.9 | 77.4 | 58.5 |
| pm_cm_deg, schematic | 61.2 | 69.2 | 76.4 | 56.0 |

The common-mode loop gains 2.6 deg at ff_1p32V_m40C: the extracted 57 fF on cmc and 45 fF on
cmcg (the schematic estimated 6 fF) move its crossing down from 12.2 to 10.8 MHz.

offset (benches/loop.py offset, whole modulator with the extracted INT1 cells, no mismatch):
`signoff sim signoff/stiloop.toml offset --corner tt_1p20V_27C --samples 0` reads 4.961 nA with
5 nA of dark current (offset -0.04 nA; the row's limit is +/-15 nA). The offset row's eight
mismatch samples at the four corners were not run here.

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

- The split left the packets and steps unchanged (0.02 fC, solver order).
- Drawn cells lose their estimated wire loads (the extraction stands for them) and write the
  project's unit switches and inverters out as their devices (section "Failures", 1).
- DAC1's 586 fF cap a side became two 13.92u halves (585.8 fF against 585.9 fF), so that both
  sides share the array's centroid.
- The trim unit 2.893u is off the kit's 5 nm drawing grid; it is 2.895u now (13.03 fF, +0.1%),
  and each trim step is 0.13% larger, as the last row shows.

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

- The wires between INT1's three cells; int1.gds is a placement.
- Density and antenna rules (the command runs density only on finished tiles, antennas not).
- The offset row's mismatch samples and the other corners on the extraction run only in CI.
