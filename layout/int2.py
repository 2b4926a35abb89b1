#!/usr/bin/env python3
"""INT2's layout (Stiloop's second integrator) in IHP SG13G2, with klayout.db and the kit's PCells.

    python3 layout/int2.py [OUTDIR]     writes OUTDIR/{ota2,int2net}.gds (default build/gds);
                                        needs klayout's Python module (klayout.db) and the kit
                                        under $PDK_ROOT

Two leaf cells, each one GDS file with its ports labelled on Metal3 in its top cell
(signoff/int2.toml holds them to cells/ota2.spice and cells/int2.spice's int2net):

- ota2: the two-stage Miller OTA. Its four MIM caps stand in one row above the transistors,
  mirror-symmetric about the cell's axis (CMFB sense cap, Miller cap | Miller cap, sense cap);
  the rows below are mirror-symmetric too: the PMOS (second stage M5 and M6 outermost, the loads
  M3 and M4, the CMFB diodes in the middle), the input pair (four single 4u fingers a side,
  ABBAABBA about a centre tap, a shorted dummy at each end), the NMOS sinks M7 and M8 at the ends
  of their row with the tail and the bias diode between them, the CMFB error amplifier, the
  nulling resistors, and the CMFB sense resistors as two meanders of 40 rhigh bars.
- int2net: C_int2, C_s2 and DAC2 in one two-row CapArray with a dummy ring (12.86u units of
  250 fF: C_int2 four a side, C_s2 two a side, common-centroid; DAC2's 7.69u unit a side in the
  middle column), bottom plates on the driven side (x2, the sampled x1, the references); below
  it the switches' PMOS and NMOS rows (each side's devices mirrored about the row's centre, the
  reset inverter on the axis) and the bottom-plate resistors as rhigh meanders. The array
  stands over the cell's spines (their Metal3 under its ring and last column), so that the cell
  is as wide as the array.

Both cells draw their channel tracks and spines at 0.6 um and their rows' devices closer than the
shared module's defaults, and int2 puts them 1.5 um apart: the architecture's area budget for
INT2 (section 9.1; docs/design-notes/int2-layout.md).

The wiring of each cell is written out below, device by device, with the schematic's net names,
on the shared primitives of layout/draw.py. Dimensions in um.
"""
import os
import sys

import klayout.db as db

from draw import Cell, CapArray, alt, dev_mos, dev_tap, snap, spacer, stack, tg_n, tg_p, um, \
    units, write

OTA2_PORTS = ["inp", "inn", "outp", "outn", "vcmo", "ib", "cms", "cmi", "vdd", "vss"]


def tg3_n(a, b, en):
    """A three-unit tgate's NMOS (C_s2's phi2 switches): one 3u finger, as high as the row's
    PMOS, so no wider than the unit's."""
    return dev_mos("n", 3.0, 0.13, 1, [a, b], en)


def tg3_p(a, b, enb):
    """A three-unit tgate's PMOS: three 3u fingers, a on the first and third stripes, b on the
    second and fourth."""
    return dev_mos("p", 3.0, 0.13, 3, [a, b, a, b], enb)


def pad(dev, d):
    """A device with d of empty place on either side (its width in the row 2 d more)."""
    def f(c, x):
        w, h, pins = dev(c, x + d)
        return w + 2 * d, h, pins
    return f


def build_ota2(ly):
    """ota2 (cells/ota2.spice)."""
    # channel tracks and spines at 0.6 um (0.3 wide, 0.3 apart: Metal2 and Metal3 keep 0.21)
    c = Cell(ly, "ota2", track=0.6, spine=0.6)
    # PMOS in one n-well on vdd, L = 1u, 2u fingers: M5 (6) and M3 (2) on the left, M4 and M6
    # mirrored on the right, the CMFB diodes MC3 (g3) and MC4 (dc2) on the axis with a tap
    nt = dev_tap("n", "vdd", 2.0)
    c.row([nt, dev_mos("p", 2.0, 1.0, 6, alt("vdd", "outp", 6), "o1n"),
           dev_mos("p", 2.0, 1.0, 2, alt("vdd", "o1n", 2), "g3"),
           dev_mos("p", 2.0, 1.0, 1, ["vdd", "g3"], "g3"), nt,
           dev_mos("p", 2.0, 1.0, 1, ["dc2", "vdd"], "dc2"),
           dev_mos("p", 2.0, 1.0, 2, alt("vdd", "o1p", 2), "g3"),
           dev_mos("p", 2.0, 1.0, 6, alt("vdd", "outn", 6), "o1p"), nt], well="vdd",
          order=["outp", "o1n", "g3", "vdd", "dc2", "o1p", "outn"],
          gorder=["o1n", "g3", "dc2", "o1p"])
    # input pair: XM1 (A: o1n, gate inp) and XM2 (B: o1p, gate inn), 4u x 2u single fingers
    # ABBAABBA about a centre tap, both centroids on it; a shorted dummy at each end; the CMFB
    # error amplifier's pair either side (MC1: cmi, drain g3; MC2: vcmo, drain dc2)
    pt = dev_tap("p", "vss", 4.0)
    c.row([pt, dev_mos("n", 2.0, 1.0, 1, ["g3", "ctail"], "cmi")] +
          units("n", 2.0, "ABBAABBA", {"A": ("o1n", "tail"), "B": ("o1p", "tail")},
                {"A": "inp", "B": "inn"}, "vss", {"A": 4.0, "B": 4.0}, dummy=True) +
          [dev_mos("n", 2.0, 1.0, 1, ["ctail", "dc2"], "vcmo"), pt],
          order=["g3", "o1n", "tail", "o1p", "dc2", "ctail", "vss"],
          gorder=["cmi", "vss", "inp", "inn", "vcmo"])
    # NMOS sinks M7 (outp) and M8 (outn), 6 x 2u/2u, at the row's ends; between them the tail
    # XMT and the bias diode XMB (4 x 2u/2u each) about the error amplifier's tail MC0 (2 x
    # 2u/2u) on the axis; taps between
    pt = dev_tap("p", "vss", 2.0)
    c.row([pt, dev_mos("n", 2.0, 2.0, 6, alt("vss", "outp", 6), "ib"), pt,
           dev_mos("n", 2.0, 2.0, 4, alt("vss", "tail", 4), "ib"),
           dev_mos("n", 2.0, 2.0, 2, alt("vss", "ctail", 2), "ib"),
           dev_mos("n", 2.0, 2.0, 4, alt("vss", "ib", 4), "ib"), pt,
           dev_mos("n", 2.0, 2.0, 6, alt("vss", "outn", 6), "ib"), pt],
          order=["outp", "tail", "ctail", "vss", "ib", "outn"], gap=0.4)
    # resistors in one row, mirror-symmetric: the nulling resistors (rppd 27u, each two bars of
    # 13.43u) at the ends, the CMFB sense resistors (rhigh 676u, each a meander of 40 bars of
    # 16.9u: outp-cms and cms-outn) between them; bars at 0.7 um (poly 0.2 apart, over 0.18;
    # their Metal1 end pads 0.24 apart): the row no wider than the NMOS row above it. The
    # nulling bars 13.43u, not 13.5u: the joint's two extra heads count as 0.27u of rppd body,
    # so the meander is 27.13u of resistance (+0.5%) on 26.86u of bars (-0.5%); at 13.5u it was
    # 27.27u (+1.0%), beyond the extraction's 1% of the schematic
    c.row([stack("rppd", 0.5, 13.43, 2, "outp", "zca", pitch=0.7),
           stack("rhigh", 0.5, 16.9, 40, "outp", "cms", pitch=0.7),
           stack("rhigh", 0.5, 16.9, 40, "cms", "outn", pitch=0.7),
           stack("rppd", 0.5, 13.43, 2, "zcb", "outn", pitch=0.7)], gap=2.0)
    # caps in one row, mirror-symmetric: sense cap XCSA (outp/cms), Miller XCCA (o1n/zca) |
    # Miller XCCB (o1p/zcb), sense cap XCSB (outn/cms); 2 um between MIM edges
    c.cap("outp", "cms", 8.1, 0.0, 0.0)
    c.cap("o1n", "zca", 25.77, 10.1, 0.0)
    c.cap("o1p", "zcb", 25.77, 37.87, 0.0)
    c.cap("outn", "cms", 8.1, 65.64, 0.0)
    # spines: the inputs at the far right, the outputs apart from them beyond the supplies
    c.build(OTA2_PORTS, last=["ib", "vcmo", "outp", "outn", "zca", "zcb", "o1n", "o1p", "vdd",
                              "cms", "cmi", "vss", "inp", "inn"])
    return c


class Array2(CapArray):
    """CapArray with a ring of 4 um dummies (the shared module's 5 um would add about 500 um^2
    to a cell whose area is budgeted; at 3 um the kit's PCell sets a dummy's TopMetal1 0.24 um
    in from its MIM edge, 0.01 um short of the inner dummies' TopMetal1 tabs: DRC TM1.b)."""
    RING = 4.0
    OUT = 2.0          # a dummy's TopMetal1 ends 0.37 um inside the ring's Metal5 (3 um: 1.37)
    PITCH = 0.9        # channel tracks 0.4 um apart (1.2 um: the array 4.5 um higher)


INT2NET_PORTS = ("x1p x1n sump sumn x2p x2n vrefp vrefn vcmo ea eab eb ebb phi1 phi1b phi1d "
                 "phi1db phi2 phi2b phi2d phi2db rst vdd vss").split()


def build_int2net(ly):
    """int2net (cells/int2.spice)."""
    # channel tracks and spines at 0.6 um, as ota2's; the array over the spines' Metal3 (only
    # the array's own nets' spines reach up under it, to their channel tracks; the clocks' spines
    # end in the gate channel below the array)
    c = Cell(ly, "int2net", track=0.6, spine=0.6, array_over_spines=True)
    # the switches in one row: their PMOS in one n-well on vdd (side a, the reset inverter's
    # PMOS between two taps on the PMOS half's axis, side b mirrored), then their NMOS in the
    # same order, then the bottom-plate resistors: C_s2's (18.5u: two bars of 9.25u) and
    # DAC2's (73.5u: ten bars of 7.3u), side a then side b mirrored
    nt = dev_tap("n", "vdd", 3.0)
    # C_s2's phi2 switches (S2: vcmo-bsas, S4: tsa-sump) three units (cells/int2net.spice)
    pa = [tg_p("x1n", "bsas", "phi1db"), tg3_p("vcmo", "bsas", "phi2db"),
          tg_p("vcmo", "tsa", "phi1b"), tg3_p("sump", "tsa", "phi2b"),
          tg_p("sump", "tra", "phi2b"), tg_p("vcmo", "tra", "phi1b"),
          tg_p("vrefp", "bras", "eab"), tg_p("vcmo", "sump", "rstb"), tg_p("x2n", "sump", "rstb")]
    pb = [tg_p("bsbs", "x1p", "phi1db"), tg3_p("bsbs", "vcmo", "phi2db"),
          tg_p("tsb", "vcmo", "phi1b"), tg3_p("tsb", "sumn", "phi2b"),
          tg_p("trb", "sumn", "phi2b"), tg_p("trb", "vcmo", "phi1b"),
          tg_p("brbs", "vrefp", "ebb"), tg_p("sumn", "vcmo", "rstb"), tg_p("sumn", "x2p", "rstb")]
    pt = dev_tap("p", "vss", 3.0)
    na = [tg_n("x1n", "bsas", "phi1d"), tg3_n("vcmo", "bsas", "phi2d"),
          tg_n("vcmo", "tsa", "phi1"), tg3_n("sump", "tsa", "phi2"),
          tg_n("sump", "tra", "phi2"), tg_n("vcmo", "tra", "phi1"),
          tg_n("vrefn", "bras", "eb"), tg_n("vcmo", "sump", "rst"), tg_n("x2n", "sump", "rst")]
    nb = [tg_n("bsbs", "x1p", "phi1d"), tg3_n("bsbs", "vcmo", "phi2d"),
          tg_n("tsb", "vcmo", "phi1"), tg3_n("tsb", "sumn", "phi2"),
          tg_n("trb", "sumn", "phi2"), tg_n("trb", "vcmo", "phi1"),
          tg_n("brbs", "vrefn", "ea"), tg_n("sumn", "vcmo", "rst"), tg_n("sumn", "x2p", "rst")]
    # the row 0.3 um between devices; the PMOS 0.1 um more (their pSD 0.34 apart, over pSD.b's
    # 0.31), the inverter's PMOS 0.3 um more (the taps either side: their nBuLay 1.53 apart, over
    # NBL.b's 1.5)
    pa, pb = [pad(d, 0.05) for d in pa], [pad(d, 0.05) for d in pb]
    pmos = [nt] + pa + [nt, pad(dev_mos("p", 1.0, 0.13, 1, ["vdd", "rstb"], "rst"), 0.15), nt] + \
        pb[::-1] + [nt]
    nmos = [pt] + na + [pt, dev_mos("n", 0.5, 0.13, 1, ["vss", "rstb"], "rst"), pt] + nb[::-1] + [pt]
    # the resistors' bars at 0.7 um as ota2's; 1.2 um between the meanders (their SalBlock 0.8
    # um apart, over Sal.b's 0.42); 2.0 um between the n-well's last tap and the first ptap (the
    # n-well drawn 0.7 um beyond its tap), 1.6 um between the last ptap and the first meander.
    # DAC2's bars 7.3u, not 7.35u: its nine joints' extra heads count as 0.97u of rhigh body, so
    # the meander is 73.97u of resistance (+0.6%) on 73.0u of bars (-0.7%); at 7.35u it was
    # 74.47u (+1.3%), beyond the extraction's 1% of the schematic
    G = 0.3
    res = [stack("rhigh", 0.5, 9.25, 2, "bsas", "bsa", pitch=0.7), spacer(1.2 - 2 * G),
           stack("rhigh", 0.5, 7.3, 10, "bras", "bra", pitch=0.7), spacer(1.2 - 2 * G),
           stack("rhigh", 0.5, 7.3, 10, "brb", "brbs", pitch=0.7), spacer(1.2 - 2 * G),
           stack("rhigh", 0.5, 9.25, 2, "bsb2", "bsbs", pitch=0.7)]
    n = len(pmos)
    c.row(pmos + [spacer(2.0 - 2 * G)] + nmos + [spacer(1.6 - 2 * G)] + res, well=[(0, n - 1)],
          gap=G,
          order=["x1n", "x1p", "bsas", "bsbs", "bsa", "bsb2", "tsa", "tsb", "sump", "sumn",
                 "tra", "trb", "x2n", "x2p", "bras", "brbs", "bra", "brb", "rstb", "vrefp",
                 "vrefn", "vdd", "vss", "vcmo"],
          gorder=["rst", "rstb", "ea", "eab", "eb", "ebb", "phi1", "phi1b", "phi2", "phi2b",
                  "phi1d", "phi1db", "phi2d", "phi2db"])
    # the array: 12.86u units, columns left to right (upper unit, lower unit); a net pair is
    # (top plate, bottom plate). IA: C_int2 a (sump/x2n), IB: C_int2 b (sumn/x2p), SA, SB: C_s2,
    # RA, RB: DAC2. IA at upper 0, 2 and lower 4, 6; IB the other way; SA upper 1, lower 5;
    # SB the other way: each side's centroid on the array's centre
    IA, IB = ("sump", "x2n"), ("sumn", "x2p")
    SA, SB = ("tsa", "bsa"), ("tsb", "bsb2")
    RA, RB = ("tra", "bra"), ("trb", "brb")
    u, r = 12.86, 7.69
    # channel tracks: side a's output, summing node, top and bottom plates, a vss shield, then
    # side b's in the mirrored order (vss shields at both ends too)
    c.array = Array2([(u, IA, IB), (u, SA, SB), (u, IA, IB), (r, RA, RB), (u, IB, IA),
                        (u, SB, SA), (u, IB, IA)], "vss",
                      groups=[("x2n", "sump", "tsa", "tra", "bsa", "bra"),
                              ("brb", "bsb2", "trb", "tsb", "sumn", "x2p")])
    # spines: the clocks and enables at the left, then the supplies and references, then the
    # signals, the summing nodes and outputs at the far right
    c.build(INT2NET_PORTS,
            last=["phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "ea",
                  "eab", "eb", "ebb", "rst", "rstb", None, "vdd", "vrefp", "vrefn", "vss",
                  "x1n", "x1p", "bsas", "bsbs", "bsa", "bsb2", "bras", "brbs", "bra", "brb",
                  "vcmo", "tsa", "tsb", "tra", "trb", "sump", "sumn", "x2n", "x2p"])
    return c


# int2's nets on its leaf cells' ports where the names differ (cells/int2_drawn.spice: XNET,
# XOTA); cms2 joins OTA2's CM sense to its error amplifier inside INT2 and is no port of int2
INT2_NETS = {"ota2": {"inp": "sump", "inn": "sumn", "outp": "x2p", "outn": "x2n", "ib": "ib2",
                      "cms": "cms2", "cmi": "cms2"},
             "int2net": {}}
INT2_PORTS = ("x1p x1n x2p x2n vrefp vrefn vcmo ib2 ea eab eb ebb phi1 phi1b phi1d phi1db phi2 "
              "phi2b phi2d phi2db rst vdd vss").split()
# the runs between the cells, from the top down, in the rows' height of both cells (no Metal4
# there): the supplies outermost, vcmo between the outputs and the summing nodes, cms2 (inside
# OTA2 alone) last
RUNS = ["vdd", "x2n", "x2p", "vcmo", "sump", "sumn", "vss", "cms2"]
WIDE = {"vdd": 1.0, "vss": 1.0}          # Metal4 width; the others 0.3
GAPX = 1.5                              # between the cells


def build_int2(ly, cells):
    """int2: int2net, then ota2 mirrored (x to -x) GAPX to its right, so that the two cells'
    spines face each other. Each net of both cells (and cms2, which joins two of OTA2's spines)
    is one straight Metal4 run at one height across the spines, with a Via3 onto each spine,
    the spine lengthened in Metal3 to the run where it does not reach it; the runs lie below
    both cells' Metal4 (int2net's array, ota2's cap tracks), over their rows. Every port of int2
    is labelled in the top cell: on its run, or on a Metal3 piece over the one spine that
    carries it."""
    n, o = cells
    top = Cell(ly, "int2")
    bn, bo = n.c.dbbox(), o.c.dbbox()
    # ota2 as high as puts its top at int2net's: its rows (below its caps) then stand beside
    # int2net's (below its array)
    place = {"int2net": (False, 0.0, 0.0),
             "ota2": (True, bn.right + GAPX + bo.right, bn.top - bo.top)}
    pins = {}
    for c in cells:
        mir, dx, dy = place[c.name]
        dx, dy = snap(dx), snap(dy)
        top.c.insert(db.CellInstArray(c.c.cell_index(),
                                      db.Trans(2 if mir else 0, mir, um(dx), um(dy))))
        for port, (x, y0, y1) in c.pins.items():
            net = INT2_NETS[c.name].get(port, port)
            pins.setdefault(net, []).append(((-x if mir else x) + dx, y0 + dy, y1 + dy))
    # the runs: from 2 um below int2net's rows' top (its array's Metal4 above) downwards, over
    # ota2's rows too (its caps' Metal4 tracks stand higher)
    y = -2.0
    runs = {}
    for net in RUNS:
        w = WIDE.get(net, 0.3)
        runs[net] = y - w / 2
        y -= w + 1.1
    for net, ps in pins.items():
        if len(ps) == 1:
            x, _, y1 = ps[0]
            top.box("M3", x - 0.15, y1 - 0.3, x + 0.15, y1 + 0.3)
            top.label(net, "M3", x, y1)
            continue
        if net not in runs:
            sys.exit(f"int2.py: int2: net {net} joins cells but has no run")
        y, w = runs[net], WIDE.get(net, 0.3)
        for x, y0, y1 in ps:
            if not y0 <= y <= y1:
                top.box("M3", x - 0.15, min(y0, y) - 0.3, x + 0.15, max(y1, y) + 0.3)
            top.via(x, y, "M3", "M4")
        xs = [p[0] for p in ps]
        top.box("M4", min(xs) - 0.3, y - w / 2, max(xs) + 0.3, y + w / 2)
        if net in INT2_PORTS:
            top.label(net, "M4", (min(xs) + max(xs)) / 2, y)
    missing = [p for p in INT2_PORTS if p not in pins]
    if missing:
        sys.exit(f"int2.py: int2: ports {missing} are on no cell")
    return top.c


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")
    os.makedirs(outdir, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    cells = [build_int2net(ly), build_ota2(ly)]
    for c in cells:
        print(write(c, outdir))
        bb = c.c.dbbox()
        print(f"{c.name}: {bb.width():.1f} x {bb.height():.1f} um = {bb.area():.0f} um^2")
    top = build_int2(ly, cells)
    path = os.path.join(outdir, "int2.gds")
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(path, opt)
    print(path)
    bb = top.dbbox()
    print(f"int2: {bb.width():.1f} x {bb.height():.1f} um = {bb.area():.0f} um^2")


if __name__ == "__main__":
    main()
