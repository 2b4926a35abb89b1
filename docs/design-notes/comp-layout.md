# Design notes: the comparator drawn

What layout/comp.py draws and why, what signoff/comp.toml found on it, and the failures met on
the way, each with its cause and fix. "Extracted" marks a figure simulated on Magic's extraction
of build/gds/comp.gds (signoff's pex); "schematic" one on cells/comp.spice.

## 1. What was drawn

One cell, 44.54 x 44.51 um (1,982.5 um^2, against the architecture's plan of 0.002 mm^2,
section 9.1), on the rows, channels and spines of layout/draw.py, four rows from the top:

- the two input resistors (rhigh 0.5u x 37u, one a row): at 38 um they set the cell's width, so
  the device rows were planned to fill that width rather than add rows;
- the NMOS: the SR latch's NMOS on the left (the four buffer inverters' and the two NANDs'
  series pairs), the StrongARM's on the right in one common-centroid line,
  dummy C D A B M3 T M4 B A D C dummy (A, B: the input pair XM1, XM2, two 2u x 0.25u fingers
  each; C, D: the kickback dummies XMD1, XMD2; T: the tail switch XMT; M3, M4: the cross-coupled
  NMOS beside it), a shorted dummy at each end;
- the PMOS: the latch's on the left, the StrongARM's mirrored about a centre tap
  (XM9 XM7 XM5 | tap | XM6 XM8 XM10), centred on the same axis as the NMOS line.

phic's spine runs on that axis (draw.py's `inner` spines: a net's spine at a given place
instead of at the right-hand end), and the spines of ginp/ginn, dn/dp and on/op stand in
mirrored pairs 1.1, 2.2 and 3.3 um either side of it; the latch's inner nets have their spines
over their buffers; the ports (inp, inn, phic, q, qb, vdd, vss) are labelled on their Metal3
spines, all at the right-hand end but phic. The channels' tracks follow orders that map onto
themselves when each net is exchanged with its mirror (on/op, dn/dp, son/sop, onb/opb, q/qb,
nq/nqb), so that every net of a pair has its mirror's neighbours (sections 4 and 5). The cell
is drawn at a 0.51 um track and spine pitch (Metal2 and Metal3 0.3 wide, 0.21 apart) and
0.45 um between devices; INT1 keeps draw.py's defaults (its four GDS files unchanged by the
new options: XOR of every layer empty).

cells/comp.spice changed for the layout: the buffers and the NANDs are written out device by
device (the same sizes as cells/inv.spice and cells/nand2.spice), since LVS holds the layout to
this one file, and the typed wire loads (the latch nodes' 0.3-0.5 fF and the unit cells' 1 fF)
are gone: every bench that simulates the comparator through signoff/comp.toml or
signoff/stiloop.toml takes its extraction. Single-finger devices throughout (37 devices in the
extraction, shorted dummies included).

benches/comp_char.sp changed too: phic now comes from a unit inverter (clkgen's last stage,
XIPC), driven through a second one from the 5 ns-edged source, not from the source through
200 Ohm. Schematic, `signoff sim benches/blocks.toml comp_char --corner ss_1p08V_85C`: offset
0.011 mV, t_decide 1.03 ns, kickback 0.86 mV (1.27 mV differential), 0.0097 uA.

## 2. Sign-off figures (extracted)

`signoff run signoff/comp.toml --only drc,lvs,pex,spec -j 2` on the layout of commit 13d587f,
and the whole `signoff run signoff/comp.toml -j 2` on the same layout afterwards (SIGNOFF PASS,
the same figures, the planted fault caught): DRC zero violations, LVS match, area 1,982.5 um^2,
and the row comp_decide (benches/comp_char.sp,
1 mV either side of the comparator's own threshold, the worst of four strobes, at most 10 ns):

| corner | t_decide_ns | offset_mv (systematic) | kickback_mv / dm | idd_ua |
|---|---|---|---|---|
| tt_1p20V_27C | 1.65 | +4.80 | 0.89 / 1.29 | 0.031 |
| ss_1p08V_85C | 3.10 | +3.87 | 0.78 / 1.28 | 0.026 |
| ss_1p08V_m40C | 4.65 | +3.67 | 0.79 / 1.28 | 0.024 |
| ff_1p32V_m40C | 0.98 | +5.63 | 1.09 / 1.29 | 0.036 |

No mismatch was simulated on the extraction. The drawn comparator decides about three times
slower than the schematic (1.03 ns at ss_1p08V_85C, section 1): the extraction adds 22.3 fF of
wire capacitance to on and 23.4 fF to op, couplings included (`signoff extract
signoff/comp.toml comp`, the same layout). Its systematic offset of 3.7-5.6 mV comes from what
is left unequal between the halves (that 1 fF; the latch on one side, the tracks' lengths); with the schematic's
mismatch sigma of 7.0 mV (32 samples, ss_1p08V_85C) it stays within the 30 mV budget even
added to three sigma, but the offset over 8 samples was not run on the extraction.

The planted fault comp_input_pair_crossed (the pair's gate wires crossed in the left half of the
line) is refused by LVS (`signoff run signoff/comp.toml --only lvs,faults`: 17 NMOS in the
layout against 15 in the schematic, ginp and tail unmatched).

## 3. LVS: one precharge device on the wrong output

- Seen: the first build's LVS: 13 PMOS in the layout against 14 in the schematic, phic short of
  one PMOS gate, on and op unmatched.
- Cause: XM8 typed with its drain on on instead of op, so that it lay in parallel with XM7.
- Fix: XM8's drain on op; LVS match.

## 4. Area: every spine at the right-hand end

- Seen: 50.24 x 43.25 um, 2,173 um^2, with 16 spines at the right-hand end.
- Cause: each net on more than one channel took a full-height spine beside the rows, though
  most of them join two channels of the same row or of the two device rows.
- Fix: inner spines among the nets' own devices (draw.py's `inner`), which the StrongARM's
  symmetry wanted anyway: 1,935 um^2 with six spines at the end.

## 5. Extraction: 26 mV of offset, then hysteresis, from the tracks' order

- Seen: with each channel's tracks in the order that its nets were met, the extracted comparator
  read 26.3 mV of offset at ss_1p08V_85C and decided +1 mV wrong on the third strobe
  (`signoff sim signoff/comp.toml comp_char --corner ss_1p08V_85C`).
- Cause: dn's track lay beside phic's: 3.10 fF from phic to dn against 0.58 fF to dp, so the
  strobe's edge kicked one side of the pair (also 0.89 fF from qb to dn against 0.16 fF from q
  to dp).
- Fix 1: explicit orders, the differential pairs about a quiet middle: 1.55 mV offset, 3.63 ns
  at ss_1p08V_85C, but 2,107 um^2.
- Seen next: with the track pitch at 0.51 um and fewer empty tracks (1,923 um^2) the offset was
  8.1-14.6 mV over the four corners; with op moved off the PMOS row's phic-gated straps, the
  -1 mV strobe after a 1 decided wrong at three corners (ok_neg = 0): more than 1 mV of
  hysteresis.
- Cause: q's track stood two tracks from on with nothing as near op (1.77 fF from on to q
  against 0.23 fF from op to qb): the latch's partial swing at each strobe, which depends on
  its state, kicked one output only. The buffers' tracks were unequal the same way (4.81 fF
  from sop to onb against 0.13 fF from son to opb).
- Fix 2: every channel's order is its own mirror image (section 1), and the track nearest a
  row's gate straps is phic, whose devices they mostly are: the table above, all four strobes
  right at every corner.

## 6. Extraction: the gates' tracks beside the strobe's

- Seen: a try that moved ginp and ginn from beside q to the gate channel's end, between vss and
  phic's track (nearest the NMOS row's gate straps), to take q's 3.9 fF off ginp (against
  0.56 fF from qb to ginn): 15.4-23.5 mV of offset and +1 mV decided wrong at three corners
  (`signoff run signoff/comp.toml --only drc,lvs,pex,spec -j 2`).
- Cause: behind 120 kOhm the gates are high-impedance nodes through the decision (120 kOhm on
  about 12 fF of wiring is 1.4 ns, as long as the decision itself), so a fraction of a fF more
  from phic, on or op to one gate than to the other shifts the input while the comparator
  decides; beside q the gates see only a net that stands still until the decision is made.
- Fix: the order of section 1 kept (ginp and ginn beside q); q's coupling to ginp moves x2 only
  after each decision, through 120 kOhm (kickback_dm_mv 1.28-1.29 mV on the drawn cell against
  1.27 mV on the schematic, section 2).
