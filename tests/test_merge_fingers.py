"""layout/merge_fingers.py: an extracted cell's parallel fingers as one device, and a kit resistor's
bars in series as one.

Known answer (tests/cases/merge_fingers/three_fingers.spice): X0, X1 and X3 are one PMOS of three
4 um fingers between a and b (X1 drawn the other way round), so one device of w = 12 um, ng = 3,
with the junctions summed by net: 2 + 3 + 0.5 = 5.5 um^2 on the a side, 1 + 1 + 0.25 = 2.25 um^2
on the b side; X2 (another gate) and X4 (another bulk) stay apart; the MIM capacitor and
the wire capacitance are copied."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "merge_fingers")
_spec = importlib.util.spec_from_file_location("merge_fingers",
                                               os.path.join(ROOT, "layout", "merge_fingers.py"))
mf = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mf)


def lines(name):
    with open(os.path.join(CASES, name)) as f:
        return f.readlines()


def devices(text):
    out = {}
    for line in text:
        f = line.split()
        if f and f[0].startswith("X") and len(f) > 5 and f[5].startswith("sg13"):
            out[f[0]] = (f[1:5], dict(p.split("=") for p in f[6:]))
    return out


def test_known_answer():
    text, n_in, n_out = mf.merge(lines("three_fingers.spice"))
    assert (n_in, n_out) == (5, 3)
    d = devices(text)
    assert sorted(d) == ["X0", "X2", "X4"]
    nets, p = d["X0"]
    assert nets == ["a", "g", "b", "vdd"]
    assert mf.value(p["w"]) == pytest.approx(12e-6)
    assert p["ng"] == "3" and p["l"] == "0.5u"
    # drain (a) side: X0's ad, X1's as (drawn the other way), X3's ad
    assert mf.value(p["ad"]) == pytest.approx(5.5e-12)
    assert mf.value(p["as"]) == pytest.approx(2.25e-12)
    assert mf.value(p["pd"]) == pytest.approx(24e-6)
    assert mf.value(p["ps"]) == pytest.approx(11e-6)
    assert mf.value(d["X2"][1]["w"]) == pytest.approx(4e-6)
    assert d["X4"][0] == ["a", "g", "b", "vss"]
    assert "X5 a vss cap_cmim l=10u w=10u" in text
    assert "Cw0 a b 1.5e-15" in text
    first = [t.split()[0] for t in text if t.startswith("X")]
    assert first == ["X0", "X2", "X4", "X5"]          # the merged device in its first finger's place


def test_values():
    assert mf.value("6.8p") == pytest.approx(6.8e-12)
    assert mf.value("2Meg") == pytest.approx(2e6)
    assert mf.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(mf.MergeError):
        mf.value("4uu")


def test_garbled_fails():
    with pytest.raises(mf.MergeError):
        mf.merge(lines("garbled.spice"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        mf.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


# Series joining (merge_series), tests/cases/merge_fingers/series_bars.spice: three rhigh bars
# of 10 um, w = 0.5 um, become one of 30 um (the two joints' heads, each head_length = 2 * (80e-6
# / 0.5e-6) * (0.5e-6 - 0.04e-6) / 1360 = 0.10824 um of body, dropped and written in a comment);
# n1 sits 1/3 of the way from a, n2 2/3.
def resistors(text):
    out = {}
    for line in text:
        f = line.split()
        if f and f[0].startswith("X") and len(f) > 4 and f[4] in ("rhigh", "rppd", "rsil"):
            out[f[0]] = (f[1:4], dict(p.split("=") for p in f[5:]))
    return out


def caps(text):
    return {tuple(sorted(ln.split()[1:3])): mf.value(ln.split()[3])
            for ln in text if ln[:1] in "cC"}


def test_series_known_answer():
    text, n_in, n_out = mf.merge_series([ln.rstrip("\n") for ln in lines("series_bars.spice")])
    text = "\n".join(text).splitlines()
    assert (n_in, n_out) == (8, 6)
    r = resistors(text)
    assert sorted(r) == ["X0", "X3", "X4", "X5", "X6", "X7"]
    nets, p = r["X0"]
    assert nets == ["a", "b", "vss"]
    assert mf.value(p["l"]) == pytest.approx(30e-6, rel=1e-6)
    assert "* X0: 3 bars joined; the heads of their 2 joints, 0.2165 um of body (0.72%), dropped" \
        in "\n".join(text)
    assert mf.head_length("rhigh", 0.5e-6) == pytest.approx(0.10824e-6, rel=1e-4)
    c = caps(text)
    # C0 (3 fF, n1 to vss): 2 fF at a (the nearer end), 1 fF at b; C1 (3 fF, n2 to c): 1 at a, 2 at b
    assert c[("a", "vss")] == pytest.approx(2e-15)
    assert c[("b", "vss")] == pytest.approx(1e-15)
    assert c[("a", "c")] == pytest.approx(1e-15)
    assert c[("b", "c")] == pytest.approx(2e-15)
    assert c[("a", "b")] == pytest.approx(1e-15)       # untouched
    assert sum(c.values()) == pytest.approx(7e-15)     # no capacitance lost
    assert not any(ln.startswith("R0") for ln in text)  # the removed net's tie is gone
    assert not any(" n1 " in f" {ln} " or " n2 " in f" {ln} " for ln in text if ln[:1] != "*")


def test_series_refuses_bent_or_garbled():
    with pytest.raises(mf.MergeError):
        mf.merge_series([".subckt s a b", "X0 a n vss rhigh l=5u w=0.5u b=1",
                         "X1 n b vss rhigh l=5u w=0.5u b=0", ".ends s"])
    with pytest.raises(mf.MergeError):
        mf.merge_series([".subckt s a b", "X0 a n vss rhigh w=0.5u", ".ends s"])
