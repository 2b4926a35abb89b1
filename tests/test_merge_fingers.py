"""layout/merge_fingers.py: an extracted cell's parallel fingers as one device.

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
