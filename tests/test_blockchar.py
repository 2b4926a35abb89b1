"""benches/blockchar.py run_ngspice and run_deck's reading: figures come from ngspice's standard
output only, with its standard error in a file of its own (a note written to standard error in
the middle of a figure's line cost the cal bench a figure at ff_1p32V_m40C sample 5)."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blockchar  # noqa: E402
from model import characterise as ch  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "blockchar", "two_streams.sp")


def test_streams_apart(tmp_path):
    deck = tmp_path / "two_streams.sp"
    shutil.copy(CASE, deck)
    rc, out, err = blockchar.run_ngspice(str(deck), str(tmp_path))
    assert rc == 0
    # known answers: 1.5 V across 1 kOhm is 1.5 mA (not 3 or 0.75, nor -1.5)
    figs = ch.figures(out, ["first_ma", "second_v"])
    assert figs["first_ma"] == pytest.approx(1.5, rel=1e-6)
    assert figs["second_v"] == pytest.approx(1.5, rel=1e-6)
    assert "Note: on standard error" in err
    assert "Note: on standard error" not in out
    assert (tmp_path / "two_streams.log").read_text() == out
    assert (tmp_path / "two_streams.err").read_text() == err


def test_note_in_a_line_is_refused():
    # what one file held at ff_1p32V_m40C sample 5: the garbled line is no figure
    text = "ota1_gain_db = 63.1Note: Starting source stepping\nota2_gain_db = 59.2\n"
    with pytest.raises(ch.CharError):
        ch.figures(text, ["ota1_gain_db"])
    assert ch.figures(text, ["ota2_gain_db"]) == {"ota2_gain_db": 59.2}


def test_missing_deck_fails(tmp_path):
    rc, out, err = blockchar.run_ngspice(str(tmp_path / "none.sp"), str(tmp_path))
    assert rc != 0
