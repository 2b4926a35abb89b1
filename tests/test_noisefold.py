"""benches/noisefold.py: one block's thermal share of an integrated .noise (benches/noise.sp's
folded term), on a hand-written ASCII raw file (tests/cases/noisefold/plot.raw)."""
import os
import subprocess
import sys

import pytest

from benches import noisefold as nf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "noisefold")
SCRIPT = os.path.join(ROOT, "benches", "noisefold.py")


def test_known_answer():
    # xota: x0's idid 3 uV and rgate 1 uV, x1's body thermal 2 uV and end thermal 1 uV; its
    # flicker (4 uV twice, 7 uV), the device totals, the inoise vectors and xota2's device out
    sig2, n = nf.block_share(nf.read_ascii_raw(os.path.join(CASES, "plot.raw")), "xota")
    assert n == 2
    assert sig2 == pytest.approx(1.5e-11, rel=1e-6)


def test_other_block():
    sig2, n = nf.block_share(nf.read_ascii_raw(os.path.join(CASES, "plot.raw")), "xsc")
    assert (n, sig2) == (1, pytest.approx(6.4e-11, rel=1e-6))


def test_spaced_names_read_whole():
    v = nf.read_ascii_raw(os.path.join(CASES, "plot.raw"))
    assert "onoise_total_n.xota.x1.nr1_body thermal noise" in v
    assert v["onoise_total_n.xota.x0.nsg13_lv_nmos_flicker#2"] == [4e-6]


def test_script_writes_loadable_raw(tmp_path):
    out = tmp_path / "fold.raw"
    r = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "plot.raw"), "xota",
                        str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    v = nf.read_ascii_raw(str(out))
    assert v["sig2_block"] == [pytest.approx(1.5e-11, rel=1e-6)]
    assert v["n_devices"] == [2.0]


@pytest.mark.parametrize("src,block", [("plot_short.raw", "xota"), ("missing.raw", "xota"),
                                       ("plot.raw", "xtrim")])
def test_bad_input_fails(tmp_path, src, block):
    out = tmp_path / "fold.raw"
    r = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, src), block, str(out)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert not out.exists()
