"""Every via cut of the drawn cells lies wholly inside both layers it joins. The kit's KLayout deck
checks an enclosure (TV1.d: TopMetal1 around TopVia1 at least 0.42 um) only where the two shapes'
edges face each other, so it passes a cut that lies wholly outside its upper metal; the kit's
Magic tech file grows each TopVia1 cut by 0.1 um as it reads the layout, so the extraction joins
such a cut to a metal up to 0.1 um away and LVS passes it too, while on the wafer it joins nothing.
This test stands in for both on the layouts that layout/int1.py, layout/int2.py and layout/comp.py
write."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# cut layer: (lower layer, upper layer), GDS layer/datatype numbers of the kit's layer map
CUTS = {
    "Via1": ((19, 0), (8, 0), (10, 0)),
    "Via2": ((29, 0), (10, 0), (30, 0)),
    "Via3": ((49, 0), (30, 0), (50, 0)),
    "Via4": ((66, 0), (50, 0), (67, 0)),
    "TopVia1": ((125, 0), (67, 0), (126, 0)),
    "Vmim": ((129, 0), (36, 0), (126, 0)),
}
CELLS = ["comp.gds", "int1.gds", "int1sc.gds", "int2.gds", "int2net.gds", "ota1.gds",
         "ota2.gds", "trim.gds"]


def loose_cuts(path):
    """(cut layer, 'lower' or 'upper', centre x, y in um) of every cut in the top cell of the GDS
    at path, its hierarchy flattened, that is not wholly inside that layer."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    top = tops[0]

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))

    out = []
    for name, (cut, lower, upper) in CUTS.items():
        cuts = region(cut)
        cuts.merged_semantics = False          # each cut alone, not merged with its neighbours
        for side, ld in (("lower", lower), ("upper", upper)):
            for p in cuts.not_inside(region(ld)).each():
                c = p.bbox().to_dtype(ly.dbu).center()
                out.append((name, side, round(c.x, 3), round(c.y, 3)))
    return sorted(out)


def _write(path, shapes):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    for ld, (x1, y1, x2, y2) in shapes:
        top.shapes(ly.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    ly.write(str(path))


def test_known_cases(tmp_path):
    m5, tm1, tv1 = (67, 0), (126, 0), (125, 0)
    f = tmp_path / "k.gds"
    _write(f, [(m5, (0, 0, 10, 2)), (tm1, (0, 1, 10, 4)),
               (tv1, (1.0, 1.2, 1.42, 1.62)),      # inside both
               (tv1, (3.0, 0.2, 3.42, 0.62)),      # under M5 only, wholly below TM1
               (tv1, (5.0, 0.8, 5.42, 1.22)),      # across TM1's lower edge
               (tv1, (7.0, 2.5, 7.42, 2.92))])     # under TM1 only, wholly above M5
    assert loose_cuts(f) == [("TopVia1", "lower", 7.21, 2.71),
                             ("TopVia1", "upper", 3.21, 0.41),
                             ("TopVia1", "upper", 5.21, 1.01)]


def test_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        loose_cuts(str(tmp_path / "none.gds"))
    g = tmp_path / "g.gds"
    g.write_bytes(b"not a layout\n" * 8)
    with pytest.raises(RuntimeError):
        loose_cuts(str(g))


def test_drawn_cells(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the layouts can't be built")
    for script in ("int1.py", "int2.py", "comp.py"):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", script), str(tmp_path)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=300)
        assert r.returncode == 0, f"layout/{script} failed:\n{r.stdout[-2000:]}"
    assert sorted(p for p in os.listdir(tmp_path) if p.endswith(".gds")) == CELLS
    loose = {c: loose_cuts(str(tmp_path / c)) for c in CELLS}
    assert all(not v for v in loose.values()), \
        {c: (len(v), v[:3]) for c, v in loose.items() if v}
