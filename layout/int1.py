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
drawn the same way: the kit's MOSFET PCells in rows (one single-finger device a finger where
devices are interleaved, the schematic's fingers otherwise: few and wide, since Magic extracts
each finger as a device of its own), each row with a gate channel above it and a
source/drain channel below it (Metal2 tracks, Metal1 stubs); a net that leaves its channel runs
on a Metal3 spine at the cell's right-hand side; the MIM capacitors sit above the rows (ota1's
four alone, int1sc's and trim's in arrays with dummy rings) and reach the spines through Metal4
tracks. The wiring of each cell is written out below, device by device, with the schematic's
net names (cells/*.spice). Dimensions in um.
"""
import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

PDK = os.environ.get("PDK_ROOT")
if not PDK:
    sys.exit("int1.py: PDK_ROOT is not set")
_KL = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_KL, os.path.join(_KL, "pycell4klayout-api", "source", "python")]
# the kit's PCell library writes each preprocessed PCell module to a fixed name in the temporary
# directory, imports it and deletes it; two builds at once (sign-off builds its planted faults
# side by side) then delete each other's file, and one fails with FileNotFoundError. A private
# temporary directory for this process keeps the names apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="int1-gds-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LIB = "SG13_dev"
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
     "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2)}
VIA = {("M1", "M2"): "V1", ("M2", "M3"): "V2", ("M3", "M4"): "V3", ("M4", "M5"): "V4"}
METALS = ["M1", "M2", "M3", "M4", "M5"]

TRACK = 0.7          # channel track pitch (Metal2 0.3 wide, 0.4 apart)
SPINE = 0.8          # spine pitch (Metal3 0.3 wide)
GAP = 0.8            # between devices in a row


def um(v):
    """um to database units (1 nm), on the kit's 5 nm grid."""
    return 5 * int(round(v * 200))


def snap(v):
    return um(v) / 1000


class Cell:
    """One drawn cell: rows of devices with their channels, spines, caps and port labels."""

    def __init__(self, layout, name):
        self.ly = layout
        self.c = layout.create_cell(name)
        self.name = name
        self.rows = []
        self.caps = []
        self.ports = []
        self.array = None

    # ---- primitives ----
    def box(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*L[layer])
        self.c.shapes(li).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                        um(max(x1, x2)), um(max(y1, y2))))

    def pcell(self, name, x, y, rot=0, **params):
        pc = self.ly.create_cell(name, LIB, {k: v for k, v in params.items()})
        if pc is None:
            sys.exit(f"int1.py: the kit has no PCell {name}")
        self.c.insert(db.CellInstArray(pc.cell_index(),
                                       db.Trans(rot, False, um(x), um(y))))
        return pc

    def via(self, x, y, lo, hi):
        """A via stack at (x, y) from metal lo to metal hi: 0.19 um cuts, pads 0.29 x 0.5 on the
        layers between (minimum area), 0.29 square on the end layers."""
        i, j = METALS.index(lo), METALS.index(hi)
        x, y = snap(x), snap(y)
        for k in range(i, j):
            a, b = METALS[k], METALS[k + 1]
            self.box(VIA[(a, b)], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for k in range(i, j + 1):
            m = METALS[k]
            if i < k < j:
                self.box(m, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
            elif m == "M1":
                self.box(m, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            else:
                self.box(m, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def label(self, net, layer, x, y):
        li = self.ly.layer(*PIN[layer])
        self.c.shapes(li).insert(db.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
        self.c.shapes(li).insert(db.Text(net, db.Trans(um(x), um(y))))

    # ---- devices: each returns (width, height, pins); pins (net, x, 'up'|'down', y_edge) ----
    def mos(self, kind, wf, l, ng, x, sd, g):
        """A MOSFET PCell at x (active from y = 0 to wf), ng fingers of wf; sd: the ng + 1
        stripe nets from left to right; g: the gate net, a poly strap with contacts above the
        active, its Metal1 strap the gate pin."""
        assert len(sd) == ng + 1
        self.pcell("nmos" if kind == "n" else "pmos", x, 0, w=f"{wf * ng:.3f}u", l=f"{l}u",
                   ng=str(ng))
        pitch = l + 0.38
        pins = [(n, x + 0.15 + i * pitch, "down", 0.3) for i, n in enumerate(sd)]
        g0, g1 = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
        self.box("GatPoly", g0, wf + 0.10, g1, wf + 0.48)
        xs = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
        if ng == 1 and l < 0.3:
            xs = [x + 0.34 + l / 2]
        for xc in xs:
            self.box("Cont", xc - 0.08, wf + 0.21, xc + 0.08, wf + 0.37)
        self.box("GatPoly", min(g0, xs[0] - 0.15), wf + 0.10, max(g1, xs[-1] + 0.15), wf + 0.48)
        self.box("M1", xs[0] - 0.13, wf + 0.21, xs[-1] + 0.13, wf + 0.37)
        pins.append((g, (xs[0] + xs[-1]) / 2, "up", wf + 0.3))
        width = 0.15 + ng * pitch + 0.15 + 0.3
        return width, wf + 0.5, pins

    def tap(self, kind, x, net, h=1.0):
        """A substrate (p) or n-well (n) tap, 1 um wide and h high (as high as its row's
        fingers, for the latch-up distance); its Metal1 to the channel below."""
        self.pcell("ptap1" if kind == "p" else "ntap1", x, 0, w="1u", l=f"{h}u")
        return 1.0, h, [(net, x + 0.5, "down", 0.5)]

    def res(self, kind, w, l, x, a, b):
        """A resistor PCell turned along x (a at the left end, b at the right); both ends'
        Metal1 pads reach down into the channel."""
        self.pcell(kind, x + l + 0.41, 0, rot=1, w=f"{w}u", l=f"{l}u", b="0")
        # turned by 90 degrees: the body from x to x + l, 0 to w in y... (PCell's -y is +x)
        return l + 0.82 + 0.3, w, [(a, x + l + 0.41 + 0.28, "down", w / 2),
                                   (b, x + 0.41 - 0.28 + 0.0, "down", w / 2)]

    # ---- rows ----
    def row(self, items, well=None, gap=GAP, order=(), gorder=()):
        """items: callables f(x) -> (width, height, pins), placed left to right. well: an
        n-well over the whole row (its net), or over the items first to last of each pair given
        (one n-well each; their taps set the nets). order, gorder: the source/drain and the gate
        channel's tracks from the top, None an empty track; nets not named follow."""
        self.rows.append((items, well, gap, (order, gorder)))

    def cap(self, top, bot, w, x, y):
        """A cap_cmim (MIM from (x, y), w square), top plate net first as in the schematic."""
        self.caps.append((top, bot, w, x, y))

    # ---- build ----
    def build(self, ports, last=()):
        """Places the rows from the top down, their channels, spines, caps and labels. last: the
        spines to stand at the right-hand end in this order, None an empty place (a net that
        must stay apart from its neighbours)."""
        ly = self.ly
        placed = []
        ytop = 0.0
        for items, well, gap, order in self.rows:
            # place into a scratch offset first: devices at y = 0 of a fresh cell
            sub = ly.create_cell(f"{self.name}_r{len(placed)}")
            host = Cell.__new__(Cell)
            host.ly, host.c, host.name = ly, sub, sub.name
            x, pins, hmax, xs = 0.0, [], 0.0, []
            for f in items:
                wd, ht, ps = f(host, x)
                pins += ps
                hmax = max(hmax, ht)
                xs.append((x, x + wd))
                x += wd + gap
            spans = [(0, len(items) - 1)] if isinstance(well, str) else well or []
            wells = [(xs[i][0], xs[j][1]) for i, j in spans]
            placed.append((sub, pins, hmax, x, wells, order))
        xmax = max(p[3] for p in placed)
        if self.array:
            xmax = max(xmax, self.array.width + 1.0)
        # channel nets per row
        layout_rows = []
        y = 0.0
        for sub, pins, hmax, wdt, well, order in placed:
            up = [p for p in pins if p[2] == "up"]
            dn = [p for p in pins if p[2] == "down"]
            unets = list(dict.fromkeys(p[0] for p in up))
            dnets = list(dict.fromkeys(p[0] for p in dn))
            named = [n for n in order[0] if n is None or n in dnets]
            dnets = named + [n for n in dnets if n not in named]
            named = [n for n in order[1] if n is None or n in unets]
            unets = named + [n for n in unets if n not in named]
            # gate channel on top (tracks from y downwards), then the row, then the SD channel
            gch = [y - 0.8 - k * TRACK for k in range(len(unets))]
            ybase = (gch[-1] if gch else y) - 1.0 - hmax
            dch = [ybase - 1.2 - k * TRACK for k in range(len(dnets))]
            dtracks = {n: y for n, y in zip(dnets, dch) if n is not None}
            gtracks = {n: y for n, y in zip(unets, gch) if n is not None}
            layout_rows.append((sub, up, dn, gtracks, dtracks,
                                ybase, hmax, wdt, well))
            y = (dch[-1] if dch else ybase) - 1.2
        # nets that need a spine: on more than one channel, ports, caps
        count = {}
        for r in layout_rows:
            for n in list(r[3]) + list(r[4]):
                count[n] = count.get(n, 0) + 1
        capnets = [n for c in self.caps for n in c[:2]]
        if self.array:
            capnets += self.array.nets
        spined = [n for n in ports if n in count or n in capnets]
        spined += [n for n in count if count[n] > 1 and n not in spined]
        spined += [n for n in capnets if n not in spined]
        missing = [n for n in ports if n not in spined]
        if missing:
            sys.exit(f"int1.py: {self.name}: ports {missing} are on no device")
        spined = [n for n in spined if n not in last] + [n for n in last if n is None or
                                                          n in spined]
        sx = {n: xmax + 2.0 + k * SPINE for k, n in enumerate(spined) if n is not None}
        spined = [n for n in spined if n is not None]
        span = {n: [] for n in spined}
        for sub, up, dn, gt, dt, ybase, hmax, wdt, well in layout_rows:
            xo = xmax - wdt                     # rows end at the spines: short tracks
            self.c.insert(db.CellInstArray(sub.cell_index(),
                                           db.Trans(0, False, um(xo), um(ybase))))
            for pins, tracks in ((up, gt), (dn, dt)):
                for n, px, _, yedge in pins:
                    ty = tracks[n]
                    y0 = ybase + yedge
                    self.box("M1", xo + px - 0.08, min(y0, ty), xo + px + 0.08, max(y0, ty))
                    self.via(xo + px, ty, "M1", "M2")
                for n, ty in tracks.items():
                    xs = [xo + p[1] for p in pins if p[0] == n]
                    x1, x2 = min(xs) - 0.2, max(xs) + 0.2
                    if n in sx:
                        x2 = sx[n] + 0.2
                        self.via(sx[n], ty, "M2", "M3")
                        span[n].append(ty)
                    self.box("M2", x1, ty - 0.15, x2, ty + 0.15)
            for x1, x2 in well:
                self.box("NWell", xo + x1 - 0.7, ybase - 0.7, xo + x2 + 0.7, ybase + hmax + 0.4)
        # caps above the rows: an Metal4 track a cap net, tabs down from the plates
        ycap_tracks = {}
        if self.caps:
            ytr = 2.0
            for k, n in enumerate(dict.fromkeys(capnets)):
                ycap_tracks[n] = ytr + k * 1.2
            ycap = ytr + len(ycap_tracks) * 1.2 + 2.5
            for top, bot, w, cx, cy in self.caps:
                x0, y0 = cx, ycap + cy
                self.pcell("cmim", x0, y0, w=f"{w}u", l=f"{w}u")
                # bottom plate (Metal5) tab down to its Metal4 track
                tb = ycap_tracks[bot]
                self.box("M5", x0 + 0.5, tb - 0.3, x0 + 1.1, y0 - 0.3)
                self.via(x0 + 0.8, tb, "M4", "M5")
                self.box("M4", x0 + 0.5, tb - 0.25, sx[bot] + 0.25, tb + 0.25)
                # top plate (TopMetal1) tab down to a Metal5 island on its Metal4 track
                tt = ycap_tracks[top]
                xt = x0 + w - 1.2
                self.box("TM1", xt - 0.82, tt - 0.85, xt + 0.82, y0 + 1.5)
                self.box("M5", xt - 0.35, tt - 0.45, xt + 0.35, tt + 0.45)
                self.box("TV1", xt - 0.21, tt - 0.21, xt + 0.21, tt + 0.21)
                self.via(xt, tt, "M4", "M5")
                self.box("M4", x0 + 0.5, tt - 0.25, sx[top] + 0.25, tt + 0.25)
            for n, ty in ycap_tracks.items():
                self.via(sx[n], ty, "M3", "M4")
                span[n].append(ty)
            self.m4_top = max(ycap_tracks.values()) + 0.25      # the caps' Metal4 tracks' top
        if self.array:
            for n, ty in self.array.draw(self, 3.0, sx):
                self.via(sx[n], ty, "M3", "M4")
                span[n].append(ty)
        self.pins = {}
        for n in spined:
            ys = span[n] or [0.0]
            self.box("M3", sx[n] - 0.15, min(ys) - 0.3, sx[n] + 0.15, max(ys) + 0.3)
            if n in ports:
                self.label(n, "M3", sx[n], max(ys))
                self.pins[n] = (sx[n], min(ys), max(ys))    # the port's spine: x, y from, to
        return self.c


class CapArray:
    """A MIM array in two rows facing a channel of Metal4 tracks between them, with a ring of
    dummies (both plates on the ring's net) around it. columns: (size, upper net pair, lower net
    pair) left to right; a net pair is (top plate, bottom plate); a column narrower than the
    widest holds its unit next to the channel and a dummy of its own width on the far side."""

    G = 2.0            # between MIM edges
    RING = 5.0         # ring dummies' MIM width
    OUT = 3.0          # the ring's Metal5 beyond its dummies, for their top-plate vias

    def __init__(self, columns, ring_net, groups=None):
        self.columns = columns
        self.ring = ring_net
        self.groups = groups
        self.S = max(c[0] for c in columns)
        nets = []
        for _, up, lo in columns:
            nets += list(up) + list(lo)
        self.nets = list(dict.fromkeys(nets + [ring_net]))
        self.xs = []
        x = 0.0
        for size, _, _ in columns:
            self.xs.append(x)
            x += size + self.G
        self.xend = x - self.G
        left = self.G + self.RING + 0.6 + self.OUT
        self.x0 = left                          # the array's origin from its left edge
        self.width = left + self.xend + left

    def dummy(self, c, x, y, wx, wy, out):
        """A dummy MIM (wx x wy at x, y) whose top plate reaches the Metal5 below it through a
        TopVia1 beyond its edge on side out ('l', 'r', 'b', 't'); the Metal5 there is the
        ring's."""
        c.pcell("cmim", x, y, w=f"{wx:.3f}u", l=f"{wy:.3f}u")
        cx, cy = x + wx / 2, y + wy / 2
        if out in "lr":
            e = x if out == "l" else x + wx
            d = -1 if out == "l" else 1
            xv = e + d * 1.6
            c.box("TM1", e - d * 1.0, cy - 0.82, xv + d * 0.63, cy + 0.82)
            c.box("TV1", xv - 0.21, cy - 0.21, xv + 0.21, cy + 0.21)
        else:
            e = y if out == "b" else y + wy
            d = -1 if out == "b" else 1
            yv = e + d * 1.6
            c.box("TM1", cx - 0.82, e - d * 1.0, cx + 0.82, yv + d * 0.63)
            c.box("TV1", cx - 0.21, yv - 0.21, cx + 0.21, yv + 0.21)

    def tab(self, c, top, bot, w, x0, y0, face, tracks):
        """The unit's plates to their tracks: face 'down' (tracks below y0) or 'up' (above
        y0 + w); Metal5 tab from the bottom plate, TopMetal1 tab from the top plate to a Metal5
        island, each with a Via4 onto its Metal4 track."""
        tb, tt = tracks[bot], tracks[top]
        if face == "down":
            xb, xt, edge = x0 + 0.8, x0 + w - 1.2, y0
            c.box("M5", xb - 0.3, tb - 0.3, xb + 0.3, edge - 0.3)
            c.box("TM1", xt - 0.82, tt - 0.85, xt + 0.82, edge + 1.5)
        else:
            xb, xt, edge = x0 + w / 2, x0 + 2.5, y0 + w
            c.box("M5", xb - 0.3, edge + 0.3, xb + 0.3, tb + 0.3)
            c.box("TM1", xt - 0.82, edge - 1.5, xt + 0.82, tt + 0.85)
        c.via(xb, tb, "M4", "M5")
        c.box("M5", xt - 0.35, tt - 0.45, xt + 0.35, tt + 0.45)
        c.box("TV1", xt - 0.21, tt - 0.21, xt + 0.21, tt + 0.21)
        c.via(xt, tt, "M4", "M5")
        return [(bot, xb, tb), (top, xt, tt)]

    def draw(self, c, ybase, sx):
        """Draws the array with its lower ring's bottom at ybase; returns each net's track y."""
        G, S, R, O = self.G, self.S, self.RING, self.OUT
        ox = self.x0
        ylo = ybase + O + 0.6 + R + G           # lower row's MIM bottom
        # channel tracks: the groups given, a ring-net shield between two groups and at both
        # ends (each reaches the ring's Metal5 at both ends), else every net in turn and the
        # ring's last
        if self.groups:
            tnets = [None]
            for g in self.groups:
                tnets += list(g) + [None]
        else:
            tnets = [n for n in self.nets if n != self.ring] + [None]
        t0 = ylo + S + 0.6 + 2.4
        tys = [t0 + k * 1.2 for k in range(len(tnets))]
        tracks = {n: y for n, y in zip(tnets, tys) if n is not None}
        shields = [y for n, y in zip(tnets, tys) if n is None]
        yup = tys[-1] + 2.5 + 0.6                           # upper row MIM bottom
        ytop = yup + S                                      # upper row's MIM top
        vias = []
        for (size, up, lo), x in zip(self.columns, self.xs):
            x0 = ox + x
            # lower row: the unit against the channel, a dummy below it if narrower
            vias += self.tab(c, lo[0], lo[1], size, x0, ylo + S - size, "up", tracks)
            c.pcell("cmim", x0, ylo + S - size, w=f"{size}u", l=f"{size}u")
            if size < S - G - 1.2:
                self.dummy(c, x0, ylo, size, S - size - G, "b")
                c.box("M5", x0 - 0.6, ybase + O + 0.6 + R, x0 + size + 0.6, ylo + 0.6)
            c.pcell("cmim", x0, yup, w=f"{size}u", l=f"{size}u")
            vias += self.tab(c, up[0], up[1], size, x0, yup, "down", tracks)
            if size < S - G - 1.2:
                self.dummy(c, x0, yup + size + G, size, S - size - G, "t")
                c.box("M5", x0 - 0.6, yup + size + G - 0.6, x0 + size + 0.6, ytop + G)
            # ring dummies above and below the column
            self.dummy(c, x0, ybase + O + 0.6, size, R, "b")
            self.dummy(c, x0, ytop + G, size, R, "t")
        # ring dummies left and right of each row
        for yr in (ylo, yup):
            self.dummy(c, ox - G - R, yr, R, S, "l")
            self.dummy(c, ox + self.xend + G, yr, R, S, "r")
        # the ring's Metal5 (every dummy's bottom plate and its top plate's via)
        xl, xr = 0.0, self.width
        yb, yt = ybase, ytop + G + R + 0.6 + O
        c.box("M5", xl, yb, xr, yb + O + 0.6 + R + 0.6)
        c.box("M5", xl, yt - (O + 0.6 + R + 0.6), xr, yt)
        c.box("M5", xl, yb, xl + O + 0.6 + R + 0.6, yt)
        c.box("M5", xr - (O + 0.6 + R + 0.6), yb, xr, yt)
        # the shields: Metal4 across the channel and out past the last spine, a Via4 to the ring
        # at both ends of the array, a Via3 to the ring net's spine
        xmax = max(sx[n] for n in self.nets) + 0.25
        for ty in shields:
            c.via(xl + 1.0, ty, "M4", "M5")
            c.via(xr - 1.0, ty, "M4", "M5")
            c.box("M4", xl + 0.7, ty - 0.25, xmax, ty + 0.25)
        for n, ty in tracks.items():
            xs = [v[1] for v in vias if v[0] == n]
            c.box("M4", min(xs) - 0.3, ty - 0.25, sx[n] + 0.25, ty + 0.25)
        self.top = yt
        return list(tracks.items()) + [(self.ring, ty) for ty in shields]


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
            # the row's top-plate strap, its via to a Metal5 island beyond the last unit
            c.box("TM1", self.cx0 - 0.02, yr - 0.02, self.xend + 1.79, yr + U + 0.02)
            xv, yc = self.xend + 1.16, tr[top]
            c.box("M5", xv - 0.31, yc - 0.45, xv + 0.31, yc + 0.45)
            c.box("TV1", xv - 0.21, yc - 0.21, xv + 0.21, yc + 0.21)
            c.via(xv, yc, "M4", "M5")
            xs[top].append(xv)
            # Metal5 on the ring's net over the groups' tracks between the last unit and the
            # ring's right-hand band, where the strap would see them
            c.box("M5", self.xend + 0.85, yr + 0.4, xr - 0.5, yr + U + 0.6)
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


def dev_mos(kind, wf, l, ng, sd, g):
    return lambda c, x: c.mos(kind, wf, l, ng, x, sd, g)


def dev_tap(kind, net, h=1.0):
    return lambda c, x: c.tap(kind, x, net, h)


def dev_res(kind, w, l, a, b):
    return lambda c, x: c.res(kind, w, l, x, a, b)


def write(cell, outdir):
    path = os.path.join(outdir, f"{cell.name}.gds")
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.c.cell_index())
    cell.ly.write(path, opt)
    return path


def units(kind, l, pattern, nets, gates, well_net, wf, dummy=False):
    """One single-finger device a letter of pattern (common centroid in one row), a tap to
    well_net in the middle (latch-up distance) and, with dummy, a dummy at each end as wide as
    the finger beside it, all its terminals on well_net (a shorted dummy: no device in LVS).
    nets: letter -> (drain, source); gates: letter -> gate net; wf: letter -> finger width.
    Sources face the same way in every unit."""
    h = max(wf.values())
    devs = []
    for k, ch in enumerate(pattern):
        if k == len(pattern) // 2:
            devs.append(dev_tap("n" if kind == "p" else "p", well_net, h))
        d, s_ = nets[ch]
        devs.append(dev_mos(kind, wf[ch], l, 1, [s_, d], gates[ch]))
    if dummy:
        ends = [wf[pattern[0]], wf[pattern[-1]]]
        devs = [dev_mos(kind, ends[0], l, 1, [well_net] * 2, well_net)] + devs + \
               [dev_mos(kind, ends[1], l, 1, [well_net] * 2, well_net)]
    return devs


def alt(s, d, ng):
    """Stripe nets of an ng-finger device, sources at both ends for even ng."""
    return [s if i % 2 == 0 else d for i in range(ng + 1)]


def tg_n(a, b, en):
    return dev_mos("n", 1.0, 0.13, 1, [a, b], en)


def tg_p(a, b, enb):
    return dev_mos("p", 3.0, 0.13, 1, [a, b], enb)


OTA1_PORTS = ["inp", "inn", "outp", "outn", "vcmo", "ib", "phi1", "phi1b", "phi2", "phi2b",
              "rst", "vdd", "vss", "cmc", "cmcg"]


def spacer(w):
    """An empty place w wide in a row (between two n-wells)."""
    return lambda c, x: (w, 0.0, [])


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
