"""benches/extraction_offset.py: the offset row with INT1 alone extracted against all drawn.

Test inputs written for this test (tests/cases/extraction_offset): two values tables. Known
answers (all drawn less INT1 alone): sample 1 5.26 - 5.30 = -0.04, sample 2 4.56 - 4.50 = +0.06
(the worst), sample 3 5.08 - 5.10 = -0.02; two of three within 0.05 nA. The other row
(offset_actual_capacitance, 9.9 against 1.0) is not read."""
import os
import shutil

import pytest

from benches import extraction_offset as eo

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "extraction_offset")
ALONE = os.path.join(CASES, "alone.csv")
DRAWN = os.path.join(CASES, "drawn.csv")


def test_known_answer(capsys):
    table, (w, key) = eo.compare(eo.readings(ALONE), eo.readings(DRAWN))
    d = {k: (a, b, x) for _, k, a, b, x in table}
    assert d[1] == pytest.approx((5.30, 5.26, -0.04))
    assert d[2] == pytest.approx((4.50, 4.56, 0.06))
    assert d[3] == pytest.approx((5.10, 5.08, -0.02))
    assert (w, key) == (pytest.approx(0.06), ("tt_1p20V_27C", 2))
    eo.main(["x", ALONE, DRAWN])
    out = capsys.readouterr().out
    assert "extraction_offset_worst_na = 0.0600 (tt_1p20V_27C sample 2)" in out
    assert "extraction_offset_within = 2 of 3 within 0.05 nA" in out


def test_worst_in_both_orders():
    """The larger difference wins whether it comes first or second."""
    a = {("tt", 1): 0.0, ("tt", 2): 0.0}
    assert eo.compare(a, {("tt", 1): 0.3, ("tt", 2): -0.1})[1] == (pytest.approx(0.3), ("tt", 1))
    assert eo.compare(a, {("tt", 1): 0.1, ("tt", 2): -0.3})[1] == (pytest.approx(0.3), ("tt", 2))


def test_unpartnered_sample_fails():
    with pytest.raises(eo.ExtractionOffsetError):
        eo.compare({("tt", 1): 0.0, ("tt", 2): 0.0}, {("tt", 1): 0.0})


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(SystemExit) as e:
        eo.main(["x", ALONE, str(tmp_path / "none.csv")])
    assert e.value.code != 0
    bad = tmp_path / "bad.csv"
    shutil.copy(DRAWN, bad)
    bad.write_text(bad.read_text().replace("5.08", "five"))
    with pytest.raises(SystemExit) as e:
        eo.main(["x", ALONE, str(bad)])
    assert e.value.code != 0
    with pytest.raises(SystemExit):
        eo.main(["x", ALONE])
