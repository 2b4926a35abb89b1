"""Drawing primitives for Stiloop's layouts in IHP SG13G2, on klayout.db and the kit's PCells;
each block's script (layout/int1.py, int2.py, comp.py) imports this module and writes its own
cells and wiring, device by device.

A Cell is drawn as rows of devices (the kit's MOSFET PCells, taps, resistors), each row with a gate
channel above it and a source/drain channel below it (Metal2 tracks, Metal1 stubs); a net that
leaves its channel runs on a Metal3 spine at the cell's right-hand side, and the ports are
labelled on their spines. MIM capacitors stand above the rows, one at a time (Cell.cap) or in a
two-row common-centroid array with a dummy ring (CapArray), and reach the spines through Metal4
tracks. A block may set a cell's track and spine pitch tighter (Cell's track, spine), stand a
spine inside the rows (build's inner) and its array over its spines instead of beside them
(Cell's array_over_spines). Helpers: via stacks, labels, single-finger device rows in a given
pattern (units), the stripe nets of a multi-finger device (alt), and write(). Dimensions in um;
the kit's 5 nm grid.
"""
import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

_ME = os.path.basename(sys.argv[0]) or "draw.py"   # the block script, in messages
PDK = os.environ.get("PDK_ROOT")
if not PDK:
    sys.exit(f"{_ME}: PDK_ROOT is not set")
_KL = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_KL, os.path.join(_KL, "pycell4klayout-api", "source", "python")]
# the kit's PCell library writes each preprocessed PCell module to a fixed name in the temporary
# directory, imports it and deletes it; two builds at once (sign-off builds its planted faults
# side by side) then delete each other's file, and one fails with FileNotFoundError. A private
# temporary directory for this process keeps the names apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="gds-")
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

    def __init__(self, layout, name, track=TRACK, spine=SPINE, array_over_spines=False):
        self.track = track          # this cell's channel track pitch (a small cell: 0.55 fits)
        self.spine = spine          # and its spine pitch
        # the array's right edge at the last spine, its Metal4 and MIMs over the spines' Metal3
        # (not beside them)
        self.array_over_spines = array_over_spines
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
            sys.exit(f"{_ME}: the kit has no PCell {name}")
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
    def build(self, ports, last=(), inner=None):
        """Places the rows from the top down, their channels, spines, caps and labels. last: the
        spines to stand at the right-hand end in this order, None an empty place (a net that
        must stay apart from its neighbours). inner: net -> distance left of the rows' right
        end at which that net's spine stands instead (a net that enters on a block's axis)."""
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
        if self.array and not self.array_over_spines:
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
            gch = [y - 0.8 - k * self.track for k in range(len(unets))]
            ybase = (gch[-1] if gch else y) - 1.0 - hmax
            dch = [ybase - 1.2 - k * self.track for k in range(len(dnets))]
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
            sys.exit(f"{_ME}: {self.name}: ports {missing} are on no device")
        spined = [n for n in spined if n not in last] + [n for n in last if n is None or
                                                          n in spined]
        inner = inner or {}
        right = [n for n in spined if n not in inner]
        sx = {n: xmax + 2.0 + k * self.spine for k, n in enumerate(right) if n is not None}
        sx.update({n: xmax - d for n, d in inner.items() if n in spined})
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
                        x1, x2 = min(x1, sx[n] - 0.2), max(x2, sx[n] + 0.2)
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
                self.box("M4", min(x0 + 0.5, sx[bot] - 0.25), tb - 0.25,
                         max(x0 + 1.1, sx[bot] + 0.25), tb + 0.25)
                # top plate (TopMetal1) tab down to a Metal5 island on its Metal4 track
                tt = ycap_tracks[top]
                xt = x0 + w - 1.2
                self.box("TM1", xt - 0.82, tt - 0.85, xt + 0.82, y0 + 1.5)
                self.box("M5", xt - 0.35, tt - 0.45, xt + 0.35, tt + 0.45)
                self.box("TV1", xt - 0.21, tt - 0.21, xt + 0.21, tt + 0.21)
                self.via(xt, tt, "M4", "M5")
                self.box("M4", min(x0 + 0.5, sx[top] - 0.25), tt - 0.25,
                         max(xt + 0.3, sx[top] + 0.25), tt + 0.25)
            for n, ty in ycap_tracks.items():
                self.via(sx[n], ty, "M3", "M4")
                span[n].append(ty)
            self.m4_top = max(ycap_tracks.values()) + 0.25      # the caps' Metal4 tracks' top
        if self.array and self.array_over_spines:
            # drawn in a cell of its own, placed with its right edge at the last spine's
            ax = snap(max(sx.values()) + 0.15 - self.array.width)
            sub = ly.create_cell(f"{self.name}_array")
            host = Cell.__new__(Cell)
            host.ly, host.c, host.name = ly, sub, sub.name
            for n, ty in self.array.draw(host, 3.0, {n: x - ax for n, x in sx.items()}):
                self.via(sx[n], ty, "M3", "M4")
                span[n].append(ty)
            self.c.insert(db.CellInstArray(sub.cell_index(), db.Trans(0, False, um(ax), 0)))
        elif self.array:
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
    PITCH = 1.2        # the channel's Metal4 tracks (0.5 wide)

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
        tys = [t0 + k * self.PITCH for k in range(len(tnets))]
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
            c.box("M4", xl + 0.7, ty - 0.25, max(xmax, xr - 0.7), ty + 0.25)
        for n, ty in tracks.items():
            xs = [v[1] for v in vias if v[0] == n]
            c.box("M4", min(min(xs) - 0.3, sx[n] - 0.25), ty - 0.25,
                  max(max(xs) + 0.3, sx[n] + 0.25), ty + 0.25)
        self.top = yt
        return list(tracks.items()) + [(self.ring, ty) for ty in shields]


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


def spacer(w):
    """An empty place w wide in a row (between two n-wells)."""
    return lambda c, x: (w, 0.0, [])


def stack(kind, w, l, n, a, b, pitch=0.85):
    """One resistor drawn as n bars (n even) of the kit's resistor PCell, upright side by side
    at pitch and joined end to end by Metal1 straps into a meander (LVS merges series
    resistors): a on the first bar's lower pad, b on the last's, both reaching down into the
    channel; the bars' implant and block layers overlap into one. l: one bar's length."""
    assert n % 2 == 0

    def f(c, x):
        y0 = 0.43                               # the bars' bodies from y0 to y0 + l
        xs = [x + k * pitch for k in range(n)]
        for xb in xs:
            c.pcell(kind, xb, y0, w=f"{w}u", l=f"{l}u", b="0")
        for k in range(n - 1):
            yp = y0 + l + 0.15 if k % 2 == 0 else y0 - 0.41
            c.box("M1", xs[k] + 0.02, yp, xs[k + 1] + w - 0.02, yp + 0.26)
        return (n - 1) * pitch + w, l + 0.86, [(a, xs[0] + w / 2, "down", 0.15),
                                               (b, xs[-1] + w / 2, "down", 0.15)]
    return f
