#!/usr/bin/env python3
"""The comparator's layout (Stiloop's quantiser, cells/comp.spice) in IHP SG13G2, on the shared
drawing primitives of layout/draw.py (klayout.db and the kit's PCells).

    python3 layout/comp.py [OUTDIR]     writes OUTDIR/comp.gds (default build/gds)

Four rows from the top down: the two input resistors (rhigh 0.5u x 37u, one a row: at 38 um they
set the cell's width), the NMOS and the PMOS. In the device rows the SR latch with its buffers
stands beside the StrongARM, on the left; the StrongARM's half of each row is mirror-symmetric
about one vertical axis, on which the tail switch stands and phic's spine runs, so that the strobe
reaches both halves at once. The input pair is common-centroid in one line, C D A B T B A D C
(A: XM1 on ginp, B: XM2 on ginn, two 2u fingers each; C, D: the kickback dummies XMD1, XMD2;
T: the tail switch XMT), with a shorted dummy at each end and the cross-coupled NMOS XM3, XM4
beyond them; the cross-coupled PMOS XM5, XM6 stand either side of the axis in the PMOS row with
the precharge devices XM7-XM10 mirrored outside them. Single-finger devices throughout (Magic
extracts each finger as a device), the schematic's sizes; the nets as cells/comp.spice names them.
Dimensions in um.
"""
import os
import sys

import klayout.db as db

from draw import Cell, dev_mos, dev_res, dev_tap, spacer, write

GAP = 0.45          # between devices in a row (Activ 0.21 apart and more; the channels' stubs
                    # stand 0.5 um apart or more)
TRACK = 0.51        # channel track pitch (Metal2 0.3 wide, 0.21 apart: M2.b)
SPINE = 0.51        # spine pitch (Metal3 0.3 wide, 0.21 apart)
PORTS = ["inp", "inn", "phic", "q", "qb", "vdd", "vss"]


def n1(sd, g, w=1.0):
    """A single-finger NMOS of l = 0.13 um; sd: its left and right stripe nets."""
    return dev_mos("n", w, 0.13, 1, sd, g)


def p1(sd, g, w=1.0):
    return dev_mos("p", w, 0.13, 1, sd, g)


def pair(sd, g):
    """One 2u x 0.25u finger of the input pair or of a kickback dummy (XM1, XM2, XMD1, XMD2 are
    two such fingers each, w = 4u ng = 2 in the schematic)."""
    return dev_mos("n", 2.0, 0.25, 1, sd, g)


def width(items, gap=GAP):
    """The width that a row's items take (each item and the gap after it), from a scratch
    layout."""
    ly = db.Layout()
    ly.dbu = 0.001
    host = Cell(ly, "scratch")
    x = 0.0
    for f in items:
        x += f(host, x)[0] + gap
    return x


def build_comp(ly):
    c = Cell(ly, "comp", track=TRACK, spine=SPINE)
    pt, nt = dev_tap("p", "vss"), dev_tap("n", "vdd")
    ptp = dev_tap("p", "vss", 2.0)          # as high as the pair's fingers
    # the input resistors XRIP, XRIN, inp and inn at the right-hand end beside their spines
    c.row([dev_res("rhigh", 0.5, 37, "inp", "ginp")], gap=GAP)
    c.row([dev_res("rhigh", 0.5, 37, "inn", "ginn")], gap=GAP)
    # NMOS. The latch's side: the buffers' NMOS (XBN1N, XBP1N, XBN2N, XBP2N), then each NAND's
    # series pair with its inner node between its two devices
    latch_n = [pt, n1(["vss", "son"], "on", 0.5), n1(["vss", "sop"], "op", 0.5),
               n1(["vss", "onb"], "son", 0.5), n1(["vss", "opb"], "sop", 0.5),
               n1(["vss", "nq"], "qb"), n1(["nq", "q"], "onb"),
               n1(["qb", "nqb"], "opb"), n1(["nqb", "vss"], "q"), pt]
    # the StrongARM's side, mirror-symmetric about the tail switch: shorted dummy | XMD1 XMD2
    # XM1 XM2 | XM3 XMT XM4 | XM2 XM1 XMD2 XMD1 | shorted dummy; the pair's sources face the
    # middle, the kickback dummies' drains and sources are both on phic, and the cross-coupled
    # NMOS stand either side of the tail switch, so that their gate tracks (op, on) end at the
    # same distance from the axis
    dum = pair(["vss", "vss"], "vss")
    sa_n = [ptp, dum,
            pair(["phic", "phic"], "ginp"), pair(["phic", "phic"], "ginn"),
            pair(["dn", "tail"], "ginp"), pair(["dp", "tail"], "ginn"),
            n1(["on", "dn"], "op"), dev_mos("n", 2.0, 0.13, 1, ["vss", "tail"], "phic"),
            n1(["dp", "op"], "on"),
            pair(["tail", "dp"], "ginn"), pair(["tail", "dn"], "ginp"),
            pair(["phic", "phic"], "ginn"), pair(["phic", "phic"], "ginp"),
            dum, ptp]
    # the channels' tracks from the top, in an order that maps onto itself when each net is
    # exchanged with its mirror image (on/op, dn/dp, son/sop, onb/opb, q/qb, nq/nqb), so that
    # each net of a pair has its mirror's neighbours; the strobe's track nearest the gate
    # straps (they are its own or static), the latch's nets around the StrongARM's. Two earlier
    # orders gave the extraction 26 mV of offset (dn beside phic's track) and then more than
    # 1 mV of hysteresis (q two tracks from on, nothing as near op): design note on the
    # comparator's layout. ginp and ginn stand beside q, which stands still until the
    # decision: behind 120 kOhm the gates are high-impedance while the comparator decides, and
    # beside phic's track they read 15-23 mV of offset (the same note)
    n_gate = ["qb", "son", "onb", None, "on", "op", None, "opb", "sop", "q", "ginp", "ginn",
              "vss", "phic"]
    n_sd = ["phic", "vss", "nq", "qb", "son", "onb", None, "on", "dn", "tail", "dp", "op", None,
            "opb", "sop", "q", "nqb"]
    p_gate = ["qb", "son", "onb", None, "on", "op", None, "opb", "sop", "q", "phic"]
    p_sd = ["qb", "son", "onb", "on", "dn", "vdd", "dp", "op", "opb", "sop", "q"]
    # PMOS: the latch's side (buffers XBN1P ... XBP2P, the NANDs' parallel pairs), then the
    # StrongARM's, mirrored about a centre tap: XM9 XM7 XM5 | tap | XM6 XM8 XM10
    latch_p = [nt, p1(["vdd", "son"], "on"), p1(["vdd", "sop"], "op"),
               p1(["vdd", "onb"], "son"), p1(["vdd", "opb"], "sop"),
               p1(["vdd", "q"], "onb"), p1(["q", "vdd"], "qb"),
               p1(["vdd", "qb"], "opb"), p1(["qb", "vdd"], "q")]
    sa_p = [nt, p1(["vdd", "dn"], "phic", 0.5), p1(["vdd", "on"], "phic", 0.5),
            p1(["vdd", "on"], "op"), nt, p1(["op", "vdd"], "on"),
            p1(["op", "vdd"], "phic", 0.5), p1(["dp", "vdd"], "phic", 0.5), nt]
    # the StrongARM's axis: the NMOS row's StrongARM side ends at the rows' right-hand end; the
    # PMOS row's stands as far in as centres it on the same axis (a spacer after it)
    nrow, wn, wp = latch_n + sa_n, width(sa_n), width(sa_p)
    axis = GAP + (wn - GAP) / 2             # from the rows' right-hand end
    pad = axis - (wp - GAP) / 2 - 2 * GAP
    c.row(nrow, gap=GAP, order=n_sd, gorder=n_gate)
    c.row(latch_p + sa_p + [spacer(pad)], well="vdd", gap=GAP, order=p_sd, gorder=p_gate)
    # spines: the ports at the right-hand end; each inner net's spine stands among its devices,
    # the StrongARM's in mirrored pairs about phic's on the axis (ginp and ginn over their
    # gates, dn and dp, on and op), the latch's over the buffer whose output it is
    wrow = width(nrow)

    def over(k):
        """Distance from the rows' right-hand end to the centre of the NMOS row's item k."""
        return wrow - width(nrow[:k]) - (width(nrow[k:k + 1]) - GAP) / 2
    inner = {"phic": axis}
    for k, (a, b) in enumerate([("ginp", "ginn"), ("dn", "dp"), ("on", "op")]):
        d = 1.1 * (k + 1)
        inner[a], inner[b] = axis + d, axis - d
    for k, n in enumerate(["son", "sop", "onb", "opb"]):
        inner[n] = over(1 + k)
    c.build(PORTS, inner=inner)
    return c


def main():
    outdir = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")
    os.makedirs(outdir, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    c = build_comp(ly)
    print(write(c, outdir))
    bb = c.c.dbbox()
    print(f"comp: {bb.width():.2f} x {bb.height():.2f} um, {bb.width() * bb.height():.0f} um^2")


if __name__ == "__main__":
    main()
