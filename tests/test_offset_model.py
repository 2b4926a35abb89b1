"""benches/offset_model.py: the model's own offset against the offset bench's reading.

Test inputs written for this test (tests/cases/offset_model/run): a values table and four
calibration run folders. Known answers: tt sample 1 reads 5.30 - 5 = 0.30 nA against the model's
1.1 x 0.25 = 0.275 nA (difference +0.025); tt sample 2 reads -0.50 against 0.9 x -0.7 = -0.63
(+0.13, the worst at tt); ff sample 1 reads 0.00 against -0.20 (+0.20, the worst at ff, before a
smaller one), ff sample 2 reads 1.00 against 1.04 (-0.04)."""
import json
import os
import shutil

import pytest

from benches import offset_model as om

RUN = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "offset_model", "run")


def test_known_answer():
    table, worst = om.compare(om.readings(os.path.join(RUN, "values.csv")),
                              om.models(os.path.join(RUN, "cal")))
    d = {(c, k): (r, mo, x) for c, k, r, mo, x in table}
    assert d[("tt_1p20V_27C", 1)] == pytest.approx((0.30, 0.275, 0.025))
    assert d[("tt_1p20V_27C", 2)] == pytest.approx((-0.50, -0.63, 0.13))
    assert d[("ff_1p32V_m40C", 1)] == pytest.approx((0.0, -0.2, 0.2))
    assert d[("ff_1p32V_m40C", 2)] == pytest.approx((1.0, 1.04, -0.04))
    # the worst in both orders: tt's comes second, ff's first
    assert worst["tt_1p20V_27C"] == pytest.approx((0.13, 2))
    assert worst["ff_1p32V_m40C"] == pytest.approx((0.2, 1))


def test_main_prints(capsys):
    om.main(["offset_model.py", RUN])
    out = capsys.readouterr().out
    assert "offset_model_within = 2 of 4 within 0.05 nA" in out


def test_unpaired_sample_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.rmtree(run / "cal" / "ff_1p32V_m40C_sample_2")
    with pytest.raises(om.OffsetModelError):
        om.compare(om.readings(str(run / "values.csv")), om.models(str(run / "cal")))


def test_garbled_fit_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    with open(run / "cal" / "tt_1p20V_27C_sample_1" / "cal_input.json", "w") as f:
        json.dump({"blocks": {"cap_scale": "x"}}, f)
    with pytest.raises(om.OffsetModelError):
        om.models(str(run / "cal"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        om.main(["offset_model.py", str(tmp_path / "none")])
