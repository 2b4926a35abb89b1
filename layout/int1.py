#!/usr/bin/env python3
"""INT1's layout (Stiloop's first integrator) in IHP SG13G2, with klayout.db and the kit's PCells.

    python3 layout/int1.py [OUTDIR]     writes OUTDIR/{ota1,int1sc,trim,int1}.gds (default
                                        build/gds); needs klayout's Python module (klayout.db)
                                        and the kit under $PDK_ROOT

Each leaf cell of the configurations (ota1, int1sc, trim) is one GDS file with its ports labelled
on Metal3 in its top cell; int1.gds places the three and draws the wires between them, every
port of int1 labelled on metal in its top cell (signoff/int1.toml holds it to
cells/int1_drawn.spice; layout/wireloads.py writes the wires' extracted capacitance into
cells/int1.spice as loads for the benches, make wireloads). The cells are
drawn on the shared primitives of layout/draw.py: the kit's MOSFET PCells in rows (one
single-finger device a finger where devices are interleaved, the schematic's fingers otherwise:
few and wide, since Magic extracts each finger as a device of its own), the MIM capacitors above
the rows (ota1's four alone, int1sc's in a CapArray, the trim's in its own TrimArray below, both
with dummy rings). The wiring of each cell is written out below, device by device, with the schematic's
net names (cells/*.spice). Dimensions in um.
"""
import os
import sys

import klayout.db as db

from draw import Cell, CapArray, alt, dev_mos, dev_res, dev_tap, snap, spacer, tg_n, tg_p, \
    um, units, write


class TrimArray:
    """The trim's 62 units (8 x 8 less two dummies) in rows that alternate between the sides
    as p n n p p n n p from the bottom, so that both sides' rows share a centroid; each row's
    top plates are one TopMetal1 strap (tp or tn), each unit's bottom plate its own Metal5
    plate with a Via4 onto its group's Metal4 track under the row; a ring of dummy units (both
    plates on ring_net) around. groups: side -> {bottom net: units}."""

    U = 2.895          # unit MIM side (cells/trim.spice)
    GX = 1.6           # between units in a row (their Metal5 plates 0.4 apart)
    PY = 4.75          # row pitch (TopMetal1 straps 1.82 apart; a shield track fits above the
                       # groups' tracks)
    BAL = 3.2          # the lower shield left out beside t4's tracks in each row (below)
    GL, GR = 2.0, 3.6  # to the ring's left and right columns (the right: the straps' vias)
    OUT = 2.6          # the ring's Metal5 beyond its dummies

    def __init__(self, top, groups, ring_net):
        self.top_net = top                      # side -> top plate net
        self.groups = groups
        self.ring = ring_net
        rows = {"p": [0, 3, 4, 7], "n": [1, 2, 5, 6]}
        self.grid = {}
        for side in ("p", "n"):
            cells = [(r, c) for r in rows[side] for c in range(8)]
            pairs = []
            for r, c in cells:
                m = (7 - r, 7 - c)
                if (r, c) < m:
                    pairs.append(((r, c), m))
            pairs.sort(key=lambda pq: ((pq[0][0] - 3.5) ** 2 + (pq[0][1] - 3.5) ** 2, pq))
            nets = sorted(groups[side], key=lambda n: groups[side][n])
            single = nets[0]                    # the one-unit group and a shorted dummy
            a, b = pairs[0]
            self.grid[a] = (side, single)
            self.grid[b] = (side, None)
            # the other groups spread over the remaining pairs, inner to outer
            want = {n: groups[side][n] // 2 for n in nets[1:]}
            got = {n: 0 for n in want}
            total = sum(want.values())
            for k, (a, b) in enumerate(pairs[1:]):
                n = max(want, key=lambda n: (want[n] * (k + 1) / total - got[n], want[n]))
                got[n] += 1
                self.grid[a] = self.grid[b] = (side, n)
        self.nets = list(dict.fromkeys([top["p"], top["n"]] + list(groups["p"]) +
                                       list(groups["n"]) + [ring_net]))
        self.cx0 = self.OUT + 0.6 + self.U + self.GL          # first core column's MIM x
        self.xend = self.cx0 + 8 * self.U + 7 * self.GX         # last core unit's MIM right
        self.width = self.xend + self.GR + self.U + 0.6 + self.OUT

    def dummy_column(self, c, x, y, out):
        """A ring dummy in a core row, its top plate through a TopVia1 on the out side."""
        U = self.U
        y = snap(y)
        c.pcell("cmim", x, y, w=f"{U}u", l=f"{U}u")
        d = -1 if out == "l" else 1
        e = x if out == "l" else x + U
        xv = e + d * 1.16
        yc = snap(y + U / 2)
        c.box("TM1", e - d * 1.0, yc - 0.82, xv + d * 0.63, yc + 0.82)
        c.box("TV1", xv - 0.21, yc - 0.21, xv + 0.21, yc + 0.21)

    def draw(self, c, ybase, sx):
        U, GX, PY = self.U, self.GX, self.PY
        y0 = ybase + self.OUT + 0.6 + PY                # core row 0's MIM bottom
        xl = self.cx0 - self.GL - U                      # left ring column's MIM x
        xr = self.xend + self.GR                         # right ring column's MIM x
        xlast = max(sx[n] for n in self.nets) + 0.25
        out = []
        for r in range(8):
            yr = y0 + r * PY
            side = "p" if r in (0, 3, 4, 7) else "n"
            top = self.top_net[side]
            present = [n for n in self.groups[side]
                       if any(self.grid.get((r, k)) == (side, n) for k in range(8))][::-1]
            # Metal4 tracks under the row: the top plate's, a shield on the ring's net, then one
            # a group, largest first (each unit's Via4 lands on its group's, inside the unit's
            # plate), and a second shield above the groups' (below the next row's top-plate
            # track). A bit's step is its bottom plates' whole capacitance to their side's top
            # plate: the MIMs and what the extraction adds (plate edges to the straps of the
            # rows around, tracks). The shields keep the tracks from the top-plate tracks and
            # the next row (where the first cut's gained unequally, the carry at -0.12 LSB;
            # design note on INT1's layout, section "The trim's DNL"); what is left falls on
            # t4's 16 units 0.09 fF a unit short of the 15 others', which the lower shield's
            # gap beside t4's track (BAL) makes up: t4's track and the top plate's then face
            # each other over BAL um under the ring's Metal5, 0.9 um apart.
            ys = [yr - 0.3 + k * 0.6 for k in range(2 + len(present))]
            tr = dict(zip([top] + present, [ys[0]] + ys[2:]))
            ysh = yr - 0.3 + 7 * 0.6
            xs = {n: [] for n in tr}
            for k in range(8):
                x = self.cx0 + k * (U + GX)
                c.pcell("cmim", x, yr, w=f"{U}u", l=f"{U}u")
                _, n = self.grid[(r, k)]
                n = n or top                             # the core dummy: both plates on top
                c.via(x + U / 2, tr[n], "M4", "M5")
                xs[n].append(x + U / 2)
            # the row's top-plate strap; beyond the last unit a TopMetal1 tab (1.64 um wide,
            # TM1.a) 0.17 um below it, 1.645 um from the strap of the row below (TM1.b), holds
            # the strap's TopVia1 0.42 um inside its edges (TV1.d); the via's Metal5 island
            # reaches down to a Via4 on the top plate's track and ends at the first group's
            # track's edge
            c.box("TM1", self.cx0 - 0.02, yr - 0.02, self.xend + 1.79, yr + U + 0.02)
            c.box("TM1", self.xend + 0.15, yr - 0.19, self.xend + 1.79, yr)
            xv, yc, yv = self.xend + 1.16, tr[top], yr + 0.44
            c.box("M5", xv - 0.31, yc - 0.45, xv + 0.31, yv + 0.31)
            c.box("TV1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
            c.via(xv, yc, "M4", "M5")
            xs[top].append(xv)
            # Metal5 on the ring's net over the groups' tracks between the last unit and the
            # ring's right-hand band, where the strap would see them, 0.21 um (Mn.b) clear of
            # the via's island
            c.box("M5", self.xend + 0.85, yr + 0.96, xr - 0.5, yr + U + 0.6)
            c.box("M5", xv + 0.52, yr + 0.4, xr - 0.5, yr + 0.96)
            # the row's Metal4 tracks, out to the spines; both shields the row's length and
            # past the last spine, with a Via4 to the ring at both ends of the array (the lower
            # one in two pieces about its gap)
            for n, ty in tr.items():
                c.box("M4", min(xs[n]) - 0.3, ty - 0.15, sx[n] + 0.25, ty + 0.15)
                out.append((n, ty))
            xg = self.xend + 3.2                        # under the ring's band
            for y in (ys[1], ysh):
                if y == ys[1]:
                    c.box("M4", 0.7, y - 0.15, xg, y + 0.15)
                    c.box("M4", xg + self.BAL, y - 0.15, xlast, y + 0.15)
                else:
                    c.box("M4", 0.7, y - 0.15, xlast, y + 0.15)
                c.via(1.0, y, "M4", "M5")
                c.via(self.width - 1.0, y, "M4", "M5")
                out.append((self.ring, y))
            self.dummy_column(c, xl, yr, "l")
            self.dummy_column(c, xr, yr, "r")
        # dummy rows below and above: one strap and one Metal5 strip each, tied by a TopVia1
        for yr in (y0 - PY, y0 + 8 * PY):
            for x in [xl] + [self.cx0 + k * (U + GX) for k in range(8)] + [xr]:
                c.pcell("cmim", x, yr, w=f"{U}u", l=f"{U}u")
            c.box("TM1", xl - 0.02, yr - 0.02, xr + U + 0.02, yr + U + 0.02)
            xv, yc = snap(self.xend + self.GR / 2), snap(yr + U / 2)
            c.box("TV1", xv - 0.21, yc - 0.21, xv + 0.21, yc + 0.21)
        # the ring's Metal5
        yb, yt = ybase, y0 + 8 * PY + U + 0.6 + self.OUT
        band = self.OUT + 0.6 + U + 0.6
        c.box("M5", 0, yb, self.width, yb + band)
        c.box("M5", 0, yt - band, self.width, yt)
        c.box("M5", 0, yb, xl + U + 0.6, yt)
        c.box("M5", xr - 0.6, yb, self.width, yt)
        # the ring's net: a Via4 under the lower band, its Metal4 track out to the spine
        ty = yb + 1.0
        c.via(self.width - 1.0, ty, "M4", "M5")
        c.box("M4", self.width - 1.3, ty - 0.15, sx[self.ring] + 0.25, ty + 0.15)
        out.append((self.ring, ty))
        self.top = yt
        return out


OTA1_PORTS = ["inp", "inn", "outp", "outn", "vcmo", "ib", "phi1", "phi1b", "phi2", "phi2b",
              "rst", "vdd", "vss", "cmc", "cmcg"]


def build_ota1(ly):
    """ota1 (cells/ota1.spice). The CMFB's caps on top; rows from the top: the NMOS (folding
    sinks, CDABB AABDC: A = XM3p, B = XM3n, C = XM3cp, D = XM3cn; cascodes, bias, switches),
    the PMOS (tail, top sources, cascodes, bias, switches; n-well on vdd) and the input pair
    (ABBAABBA ABBAABBA, n-well on ncs), the resistors. Few, wide fingers: Magic extracts each
    finger as a device, and each is a model evaluation in every simulation of the extracted
    cell. Each mirror's devices in fingers of one width (PMOS 10u, NMOS 20u at L = 2u, 40u at
    L = 4u), so that every ratio is a count of equal fingers; PMOS fingers at most 12.5u,
    where the kit's PMOS model keeps its current density (17-26% less a um at 20u)."""
    c = Cell(ly, "ota1")
    nt = dev_tap("n", "vdd", 10.0)
    # PMOS on vdd: tail XM0 (15 x 10u/1u), top sources XM6p/n, cascodes XM5p/n, bias XMB2,
    # XMB2C, XMB5 (2 x 10u each), the inverter's and the switches' PMOS; then the input pair
    # in its n-well on ncs, 8 fingers of 12.5u a side, mirror-symmetric about its centre tap
    # (both centroids on it), a dummy at each end, nearest the spines, so that the summing
    # nodes' tracks (nearest the row, inp nearest: int1 turns ota1 upside down; two empty
    # tracks between them and the biases' and clocks') stay short
    ncs_t = dev_tap("n", "ncs", 12.5)
    pmos = [nt, dev_mos("p", 10.0, 1.0, 15, alt("vdd", "ncs", 15), "vbp"), nt,
            dev_mos("p", 10.0, 1.0, 2, alt("vdd", "pa", 2), "vbp"),
            dev_mos("p", 10.0, 0.5, 2, alt("pa", "outn", 2), "vcp"),
            dev_mos("p", 10.0, 0.5, 2, alt("pb", "outp", 2), "vcp"),
            dev_mos("p", 10.0, 1.0, 2, alt("vdd", "pb", 2), "vbp"), nt,
            dev_mos("p", 10.0, 1.0, 2, alt("vdd", "nd2", 2), "vbp"),
            dev_mos("p", 10.0, 0.5, 2, alt("nd2", "vbp", 2), "vcp"),
            dev_mos("p", 10.0, 0.5, 2, alt("nrp", "vcp", 2), "vcp"), nt,
            dev_mos("p", 1.0, 0.13, 1, ["vdd", "rstb"], "rst"),
            tg_p("crbp", "vcmo", "phi1b"), tg_p("crtp", "ib", "phi1b"),
            tg_p("crbp", "outp", "phi2b"), tg_p("crtp", "cmc", "phi2b"),
            tg_p("crbn", "vcmo", "phi1b"), tg_p("crtn", "ib", "phi1b"),
            tg_p("crbn", "outn", "phi2b"), tg_p("crtn", "cmc", "phi2b"),
            tg_p("cmc", "ib", "rstb"), nt]
    pair = [ncs_t] + units("p", 0.5, "ABBAABBAABBAABBA",
                           {"A": ("fa", "ncs"), "B": ("fb", "ncs")}, {"A": "inp", "B": "inn"},
                           "ncs", {"A": 12.5, "B": 12.5}, dummy=True) + [ncs_t]
    # NMOS: the folding sinks, 20u fingers (A, B 3 each, C, D 2 each) about a centre tap: C
    # and D mirror-symmetric at the ends, A at -3, +1, +2 and B at -2, -1, +3 places from
    # it (both centroids on it, equal second moments); taps as high as the fingers at the
    # ends, 0.8 um away as the fingers are from each other, and no dummies (L = 2u: the edge's
    # poly does not set these devices' length); the cascodes XM4p/n and the bias stack's long
    # devices (2 fingers of 40u/4u each); the bias units XMB0, XMB1, XMB3 (one 20u/2u finger
    # each); the switches' and the inverter's NMOS
    pt = dev_tap("p", "vss", 40.0)
    c.row([pt] + units("n", 2.0, "CDABBAABDC",
                       {"A": ("fa", "vss"), "B": ("fb", "vss"), "C": ("fa", "vss"),
                        "D": ("fb", "vss")},
                       {"A": "ib", "B": "ib", "C": "cmcg", "D": "cmcg"}, "vss",
                       {"A": 20.0, "B": 20.0, "C": 20.0, "D": 20.0}) +
          [pt, dev_mos("n", 40.0, 4.0, 2, alt("fa", "outn", 2), "vcn"),
           dev_mos("n", 40.0, 4.0, 2, alt("fb", "outp", 2), "vcn"), pt,
           dev_mos("n", 40.0, 4.0, 2, alt("nrn", "vcn", 2), "vcn"),
           dev_mos("n", 40.0, 4.0, 2, alt("nd0", "ib", 2), "vcn"), pt,
           dev_mos("n", 40.0, 4.0, 2, alt("nd1", "vbp", 2), "vcn"), pt,
           dev_mos("n", 20.0, 2.0, 1, ["vss", "nd0"], "ib"),
           dev_mos("n", 20.0, 2.0, 1, ["vss", "nd1"], "ib"),
           dev_mos("n", 20.0, 2.0, 1, ["vss", "vcp"], "ib"), pt,
           dev_mos("n", 0.5, 0.13, 1, ["vss", "rstb"], "rst"),
           tg_n("crbp", "vcmo", "phi1"), tg_n("crtp", "ib", "phi1"),
           tg_n("crbp", "outp", "phi2"), tg_n("crtp", "cmc", "phi2"),
           tg_n("crbn", "vcmo", "phi1"), tg_n("crtn", "ib", "phi1"),
           tg_n("crbn", "outn", "phi2"), tg_n("crtn", "cmc", "phi2"),
           tg_n("cmc", "ib", "rst"), pt], order=["fa", "vss", "fb"])
    n = len(pmos)
    c.row(pmos + [spacer(2.6)] + pair, well=[(0, n - 1), (n + 1, n + len(pair))],
          order=["fa", "ncs", "fb"],
          gorder=["phi1b", "phi2b", "rst", "rstb", "vbp", "vcp", None, None, "inn", "ncs", "inp"])
    # resistors: RP (rppd 58u), RX (rhigh 46u) and RN (rhigh 13u)
    c.row([dev_res("rppd", 0.5, 58, "vdd", "nrp")])
    c.row([dev_res("rhigh", 0.5, 46, "vdd", "vcn"), dev_res("rhigh", 0.5, 13, "nrn", "vss")])
    # CMFB caps in one row, 1.95 um between MIM edges (their Metal5 plates 0.75 um apart, over
    # Mn.f's 0.6 for wide lines; TopMetal1 1.85 um, over TM1.b's 1.64): sense Cs (top plate on
    # cmc), refresh Cr, then the load caps Cp (top plate on cmc, bottom plate on vss), the last
    # ending inside the rows' width. vss's Metal4 track is the last, so the others keep their
    # heights; the caps stand 1.2 um lower than build() puts them (their plates 1.45 um above
    # that track's Metal5 islands), so that the extra track leaves the cell's outline as it was
    CY = -1.2
    c.cap("cmc", "outp", 16.28, 0, CY)
    c.cap("cmc", "outn", 16.28, 18.23, CY)
    c.cap("crtp", "crbp", 11.49, 36.46, CY)
    c.cap("crtn", "crbn", 11.49, 49.9, CY)
    for k in range(4):
        c.cap("cmc", "vss", 16.0, 63.34 + k * 17.95, CY)
    # the summing nodes' spines at the right-hand end, each beside the output that C_int1 ties
    # to it (a coupling in parallel with C_int1), vss between them
    c.build(OTA1_PORTS, last=["outn", "inp", "vss", "inn", "outp"])
    return c


INT1SC_PORTS = ["sump", "sumn", "x1p", "x1n", "vrefp", "vrefn", "vcmi", "vcmo", "ea", "eab",
                "eb", "ebb", "phi1", "phi2", "rst", "vdd", "vss"]


def build_int1sc(ly):
    """int1sc (cells/int1sc.spice): C_int1 (A: sump/x1n, B: sumn/x1p, 4 units a side) and DAC1
    (two 13.92u halves a side, Dp: dtp/dbp, Dn: dtn/dbn) in one two-row array, common-centroid
    in both directions: upper row A B Dp Dn B A, lower row B A Dn Dp A B, dummies around; the
    switches in two rows below it."""
    c = Cell(ly, "int1sc")
    pt, nt = dev_tap("p", "vss"), dev_tap("n", "vdd")
    # the outputs' reset tgates in 2 fingers (PMOS 12u, NMOS 4u), the outputs on the middle
    # stripe
    nt = dev_tap("n", "vdd", 12.0)
    c.row([nt, dev_mos("p", 12.0, 0.13, 2, alt("vcmo", "x1p", 2), "rstb"),
           dev_mos("p", 12.0, 0.13, 2, alt("vcmo", "x1n", 2), "rstb"), nt,
           dev_mos("p", 3.0, 0.13, 1, ["vrefp", "dbp"], "eab"),
           dev_mos("p", 3.0, 0.13, 1, ["vrefp", "dbn"], "ebb"),
           dev_mos("p", 1.0, 0.13, 1, ["vdd", "rstb"], "rst"), nt], well="vdd")
    pt = dev_tap("p", "vss", 4.0)
    c.row([pt, dev_mos("n", 4.0, 0.13, 2, alt("vcmo", "x1p", 2), "rst"),
           dev_mos("n", 4.0, 0.13, 2, alt("vcmo", "x1n", 2), "rst"), pt,
           dev_mos("n", 0.7, 0.13, 1, ["vcmi", "dtp"], "phi1"),
           dev_mos("n", 0.7, 0.13, 1, ["sump", "dtp"], "phi2"),
           dev_mos("n", 1.0, 0.13, 1, ["vrefn", "dbp"], "eb"),
           dev_mos("n", 0.7, 0.13, 1, ["vcmi", "dtn"], "phi1"),
           dev_mos("n", 0.7, 0.13, 1, ["sumn", "dtn"], "phi2"),
           dev_mos("n", 1.0, 0.13, 1, ["vrefn", "dbn"], "ea"), pt,
           dev_mos("n", 0.7, 0.13, 1, ["vcmi", "sump"], "rst"),
           dev_mos("n", 0.7, 0.13, 1, ["vcmi", "sumn"], "rst"),
           dev_mos("n", 0.5, 0.13, 1, ["vss", "rstb"], "rst"), pt],
          order=["vss", "sump", "dtp", "vcmi", "dtn", "sumn", "vcmo", "vrefn", "dbp", "rstb",
                 "dbn"])
    A, B = ("sump", "x1n"), ("sumn", "x1p")
    Dp, Dn = ("dtp", "dbp"), ("dtn", "dbn")
    big, dac = 32.86, 13.92
    # channel tracks with vss shields between groups, in an order that the channel's centre
    # mirrors (the p side's below it, the n side's above, as the rows mirror each other): a
    # DAC1 bottom plate (0.6 V steps) couples neither to a summing node nor to a top plate,
    # its own included (that would add to the packet); spines in a mirrored order too
    c.array = CapArray([(big, A, B), (big, B, A), (dac, Dp, Dn), (dac, Dn, Dp), (big, B, A),
                        (big, A, B)], "vss",
                       groups=[A, ("dtp",), ("dbp",), ("dbn",), ("dtn",), ("x1p", "sumn")])
    c.build(INT1SC_PORTS, last=[None, "dtp", None, None, "dbp", "vcmi", "dbn", None, None, "dtn",
                                None, "x1n", "sump", "vss", "sumn", "x1p"])
    return c


TRIM_PORTS = ["sump", "sumn", "vtrimp", "vtrimn", "vcmi", "t4", "t3", "t2", "t1", "t0", "phi1",
              "phi1d", "phi1db", "phi2", "phi2d", "phi2db", "vdd", "vss"]


def build_trim(ly):
    """trim (cells/trim.spice): the 62-unit array (TrimArray) over two rows of switches."""
    c = Cell(ly, "trim")
    pt, nt = dev_tap("p", "vss"), dev_tap("n", "vdd")
    prow, nrow1, nrow2 = [nt], [pt], [pt]
    for k in range(5):
        t, tb, sa, bp, bn = f"t{k}", f"tb{k}", f"sa{k}", f"bp{k}", f"bn{k}"
        # inverter, selection tgate's PMOS, the group switches' PMOS
        prow += [dev_mos("p", 1.0, 0.13, 1, ["vdd", tb], t),
                 dev_mos("p", 3.0, 0.13, 1, ["vtrimp", sa], tb)]
        if k < 4:
            prow += [dev_mos("p", 3.0, 0.13, 1, [sa, bp], "phi2db"),
                     dev_mos("p", 3.0, 0.13, 1, [sa, bn], "phi1db")]
        else:
            prow += [dev_mos("p", 3.0, 0.13, 1, [sa, bp], "phi1db"),
                     dev_mos("p", 3.0, 0.13, 1, [sa, bn], "phi2db")]
        prow.append(nt)
        row = nrow1 if k < 3 else nrow2
        row += [dev_mos("n", 0.5, 0.13, 1, ["vss", tb], t),
                dev_mos("n", 1.0, 0.13, 1, ["vtrimp", sa], t),
                dev_mos("n", 1.0, 0.13, 1, ["vtrimn", sa], tb)]
        if k < 4:
            row += [dev_mos("n", 1.0, 0.13, 1, ["vtrimn", bp], "phi1d"),
                    dev_mos("n", 1.0, 0.13, 1, [sa, bp], "phi2d"),
                    dev_mos("n", 1.0, 0.13, 1, [sa, bn], "phi1d"),
                    dev_mos("n", 1.0, 0.13, 1, ["vtrimn", bn], "phi2d")]
        else:
            row += [dev_mos("n", 1.0, 0.13, 1, [sa, bp], "phi1d"),
                    dev_mos("n", 1.0, 0.13, 1, ["vtrimn", bp], "phi2d"),
                    dev_mos("n", 1.0, 0.13, 1, ["vtrimn", bn], "phi1d"),
                    dev_mos("n", 1.0, 0.13, 1, [sa, bn], "phi2d")]
        row.append(pt)
    # the top-plate switches in a row of their own, next to the array, so that the top-plate
    # and summing-node tracks and spines stay short and away from the bottom plates' (whose
    # coupling to a top plate adds to a group's capacitance)
    trow = [pt, dev_mos("n", 0.7, 0.13, 1, ["vcmi", "tp"], "phi1"),
            dev_mos("n", 0.7, 0.13, 1, ["sump", "tp"], "phi2"),
            dev_mos("n", 0.7, 0.13, 1, ["vcmi", "tn"], "phi1"),
            dev_mos("n", 0.7, 0.13, 1, ["sumn", "tn"], "phi2"), pt]
    # (vcmi's track last: a level between the summing nodes' and the bits' gate tracks of the
    # next row, which coupled t0 0.29 fF to sumn)
    c.row(trow, order=["tp", "sump", "tn", "sumn", "vcmi"])
    c.row(prow, well="vdd")
    c.row(nrow1)
    c.row(nrow2)
    c.array = TrimArray({"p": "tp", "n": "tn"},
                        {"p": {f"bp{k}": 2 ** k for k in range(5)},
                         "n": {f"bn{k}": 2 ** k for k in range(5)}}, "vss")
    c.build(TRIM_PORTS, last=[None, None, "sump", "tp", "tn", "sumn"])
    return c


# int1's nets on its leaf cells' ports where the names differ (cells/int1.spice: XOTA, XSC,
# XTRIM); cmc joins OTA1's two CMFB halves inside INT1 and is no port of int1
INT1_NETS = {"ota1": {"outp": "x1p", "outn": "x1n", "ib": "ib1", "cmcg": "cmc"},
             "int1sc": {"sump": "inp", "sumn": "inn"},
             "trim": {"sump": "inp", "sumn": "inn"}}
INT1_PORTS = ("inp inn x1p x1n vrefp vrefn vtrimp vtrimn vcmi vcmo ib1 ea eab eb ebb t4 t3 t2 t1 "
              "t0 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst vdd vss").split()
# the nets that run in the channel under the trim, from the top down: the outputs between two
# levels, a supply between the clocks and the outputs and between the clocks and vcmi
CHANNEL = ["vcmi", "vdd", "phi1", "phi2", "vss", "vcmo", "x1n", "x1p", "rst"]
WIDE = {"vdd": 1.0, "vss": 1.0}          # Metal4 width; the others 0.3
GAPX = 3.0                              # between the cells


def build_int1(ly, cells):
    """int1: the three leaf cells and the wires between them. ota1 upside down (its spines on
    its right, its caps at the bottom; so its summing nodes' tracks stand high enough for
    int1sc to meet them within ota1's height), then the trim and int1sc mirrored, so that the
    trim's spines face ota1's and int1sc's face the trim. The trim stands as high as puts its summing nodes' tracks in line
    with ota1's; int1sc as high as meets them on its spines 4 um below its top summing-node
    track (its array's tracks start there). Each net of more than one cell is one straight
    Metal4 run at one height, with a Via3 onto each cell's Metal3 spine, the spine lengthened
    in Metal3 to the run where it does not reach it: the summing nodes across the trim at the
    heights of its own tracks for them (over those tracks and bare field), the other nets in a
    channel under the trim and under ota1's caps' Metal4 tracks (vcmi there too: lengthened in
    int1sc, its spine would run between DAC1's bottom plates'). Every port of int1 is labelled in the top cell: on its run, or on
    a Metal3 piece over the one spine that carries it."""
    o, s, t = cells
    top = Cell(ly, "int1")
    bo, bs, bt = (c.c.dbbox() for c in cells)
    place = {"ota1": ("flip", -bo.left, bo.top)}
    yin = bo.top - o.pins["inp"][1]
    dxt = bo.width() + GAPX + bt.right
    place["trim"] = ("mirror", dxt, yin - t.pins["sump"][2])
    place["int1sc"] = ("mirror", dxt - bt.left + GAPX + bs.right, yin + 4.0 - s.pins["sump"][2])
    pins = {}
    for c in cells:
        how, dx, dy = place[c.name]
        dx, dy = snap(dx), snap(dy)
        mir = how == "mirror"                   # mirror: x to -x; flip: y to -y
        top.c.insert(db.CellInstArray(c.c.cell_index(),
                                      db.Trans(2 if mir else 0, True, um(dx), um(dy))))
        for port, (x, y0, y1) in c.pins.items():
            net = INT1_NETS[c.name].get(port, port)
            pins.setdefault(net, []).append(((-x if mir else x) + dx, y0 + dy, y1 + dy) if mir
                                            else (x + dx, dy - y1, dy - y0))
    runs = {"inp": yin, "inn": bo.top - o.pins["inn"][1], "cmc": bo.top - o.pins["cmcg"][2]}
    # the channel: under the trim, and under ota1's caps' Metal4 tracks (at its bottom)
    y = min(snap(place["trim"][2]) + bt.bottom - 1.9, snap(bo.top) - o.m4_top - 1.0)
    for n in CHANNEL:
        w = WIDE.get(n, 0.3)
        runs[n] = y - w / 2
        y -= w + 1.1
    for net, ps in pins.items():
        if len(ps) == 1:
            x, _, y1 = ps[0]
            top.box("M3", x - 0.15, y1 - 0.3, x + 0.15, y1 + 0.3)
            top.label(net, "M3", x, y1)
            continue
        if net not in runs:
            sys.exit(f"int1.py: int1: net {net} joins cells but has no run")
        y, w = runs[net], WIDE.get(net, 0.3)
        for x, y0, y1 in ps:
            if not y0 <= y <= y1:
                top.box("M3", x - 0.15, min(y0, y) - 0.3, x + 0.15, max(y1, y) + 0.3)
            top.via(x, y, "M3", "M4")
        xs = [p[0] for p in ps]
        top.box("M4", min(xs) - 0.3, y - w / 2, max(xs) + 0.3, y + w / 2)
        if net in INT1_PORTS:
            top.label(net, "M4", (min(xs) + max(xs)) / 2, y)
    missing = [n for n in INT1_PORTS if n not in pins]
    if missing:
        sys.exit(f"int1.py: int1: ports {missing} are on no cell")
    return top.c


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")
    os.makedirs(outdir, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    cells = [build_ota1(ly), build_int1sc(ly), build_trim(ly)]
    for c in cells:
        print(write(c, outdir))
    top = build_int1(ly, cells)
    path = os.path.join(outdir, "int1.gds")
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(path, opt)
    print(path)
    bb = top.dbbox()
    print(f"int1: {bb.width():.1f} x {bb.height():.1f} um")


if __name__ == "__main__":
    main()
