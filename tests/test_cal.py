"""Tests of the cal bench's readings (benches/cal.py) and of the model's cycle-by-cycle form
(model/modulator.py Modulator), on known answers worked by hand from the window reading
I = I_FS (mean(y) + (x1_end - x1_start) / N) and the trim's two's-complement weights."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import cal  # noqa: E402
from model import modulator as md  # noqa: E402


def case(bits, x1_start=0.0, x1_end=0.0, ready=2, word=0b11011, dark=5.0, held=True):
    """A power-up record as tb/cal_model.py writes it: ready in cycle `ready`, then the window."""
    return {"case": "t", "dark_na": dark, "ready_cycle": ready, "held": held,
            "words": [0b10000] * ready + [word] * len(bits), "bits": [0] * ready + list(bits),
            "x1_start": x1_start, "x1_end": x1_end}


def test_residual_known_answer():
    # three ones in four: mean(y) = 0.5, so 45 nA; x1 down by 0.4 packet over 4 cycles: -9 nA
    b = md.with_ideal(cap_scale=0.9)
    nominal, actual, static = cal.residual(case([1, 1, 0, 1], 0.1, -0.3), b, settle=0, read=4)
    assert nominal == pytest.approx(36.0)
    assert actual == pytest.approx(0.9 * 36.0)
    # word 11011 is code -5: 5 nA of dark current plus 0.9 x -5 nA
    assert static == pytest.approx(5.0 - 4.5)


def test_residual_sign_follows_the_bits():
    b = md.IDEAL
    up = cal.residual(case([1, 1, 0, 1]), b, settle=0, read=4)[0]
    down = cal.residual(case([0, 0, 1, 0]), b, settle=0, read=4)[0]
    assert up == pytest.approx(45.0) and down == pytest.approx(-45.0)


def test_residual_window_starts_settle_cycles_after_ready():
    # the two cycles after ready are all ones, the window of four after them half ones
    r = cal.residual(case([1, 1, 1, 0, 1, 0]), md.IDEAL, settle=2, read=4)[0]
    assert r == pytest.approx(0.0)


@pytest.mark.parametrize("bad", [dict(ready=None), dict(held=False), dict(x1_end=None)])
def test_residual_refuses_a_power_up_without_a_reading(bad):
    c = case([1, 0, 1, 0])
    if "ready" in bad:
        c["ready_cycle"] = None
    else:
        c.update({k: v for k, v in bad.items()})
    with pytest.raises(cal.CalError):
        cal.residual(c, md.IDEAL, settle=0, read=4)


def test_residual_refuses_a_short_window():
    with pytest.raises(cal.CalError):
        cal.residual(case([1, 0, 1]), md.IDEAL, settle=0, read=4)


def test_r7_cases_place_the_net_offset_at_both_ends():
    # own offset: code 0 reads +0.5 nA of nominal full scale, 0.45 nA at c = 0.9
    b = md.with_ideal(cap_scale=0.9, trim_code0_na=0.5)
    got = dict(cal.cases(b))
    assert got["dark5"] == 5.0
    assert got["r7_pos"] == pytest.approx(12.0 - 0.45)
    assert got["r7_neg"] == pytest.approx(-12.0 - 0.45)
    for name in ("r7_pos", "r7_neg"):
        assert got[name] + 0.9 * b.trim_na(0) == pytest.approx(12.0 if name == "r7_pos" else -12.0)


def test_modulator_steps_as_run_does():
    b = md.with_ideal(noise_sampled=0.2e-12, comp_hyst_v=1e-3, trim_code0_na=0.3)
    i_in = 20e-9 * np.sin(np.arange(300) / 7.0)
    y, x1s, _ = md.run(b, i_in, code=-3, seed=5)
    mod = md.Modulator(b, 300, seed=5)
    ys = [mod.step(i, -3) for i in i_in]
    assert np.array_equal(ys, y) and mod.x1 == pytest.approx(x1s[-1])


def test_modulator_reset_holds_zero_and_bs_low():
    mod = md.Modulator(md.IDEAL, 10)
    for _ in range(3):
        mod.step(60e-9)
    mod.reset()
    assert (mod.x1, mod.x2) == (0.0, 0.0)
    # the first decision after reset follows bs = 0 (y = -1) at x2 = 0 with no hysteresis: +1
    assert mod.step(0.0) == 1.0


def test_modulator_refuses_cycles_past_its_noise():
    mod = md.Modulator(md.IDEAL, 2)
    mod.step(0.0)
    mod.step(0.0)
    with pytest.raises(md.ModelError):
        mod.step(0.0)


def test_parameters_survive_json_and_garbled_ones_are_refused():
    b = md.with_ideal(trim_code0_na=0.2, ota1=md.Gain((0.0, 0.2), (60.0, 40.0)))
    assert md.from_dict(md.to_dict(b)) == b
    d = md.to_dict(b)
    del d["a1"]
    d["a_one"] = 1.0
    with pytest.raises(md.ModelError):
        md.from_dict(d)
    d = md.to_dict(b)
    d["ota1"] = {"levels": [0.0]}
    with pytest.raises(md.ModelError):
        md.from_dict(d)


def test_plots_name_what_the_run_simulated(tmp_path):
    import plot_sndr
    (tmp_path / "cells.spice").write_text("* The cells\n* ota1, extracted by Magic\n.subckt ota1\n"
                                          "* trim, extracted by Magic\n* tgate\n")
    assert plot_sndr.netlist_source(str(tmp_path)) == "ota1, trim extracted"
    # the merged extraction (signoff's "extracted = path") is named "by the project"
    (tmp_path / "cells.spice").write_text("* ota1, extracted by the project\n.subckt ota1\n"
                                          "* comp, extracted by the project\n* tgate\n"
                                          "* inv, extracted by nobody\n")
    assert plot_sndr.netlist_source(str(tmp_path)) == "ota1, comp extracted"
    (tmp_path / "cells.spice").write_text("* tgate\n.subckt tgate a b\n")
    assert plot_sndr.netlist_source(str(tmp_path)) == "schematic"
    with pytest.raises(SystemExit):
        plot_sndr.netlist_source(str(tmp_path / "nothing"))


# benches/cal_sweep.py (design review N6): the worst point of a sweep and the static residual
import cal_sweep  # noqa: E402


def test_sweep_worst_both_orders_and_signs():
    assert cal_sweep.worst([1.0, 2.0, 3.0], [0.2, -0.7, 0.5]) == (-0.7, 2.0)
    assert cal_sweep.worst([3.0, 2.0, 1.0], [0.5, -0.7, 0.2]) == (-0.7, 2.0)
    assert cal_sweep.worst([1.0, 2.0], [0.7, -0.6]) == (0.7, 1.0)
    assert cal_sweep.worst([1.0, 2.0], [-0.6, 0.7]) == (0.7, 2.0)


@pytest.mark.parametrize("d, r", [([], []), ([1.0, 2.0], [0.1]), ([1.0], [float("nan")]),
                                  ([float("inf")], [0.1])])
def test_sweep_worst_refuses_garbled_sweeps(d, r):
    with pytest.raises(ValueError):
        cal_sweep.worst(d, r)


def test_sweep_residual_known_answer():
    # word 11011 is code -5: 5.2 nA of dark current plus 0.9 x -5 nA is +0.7 nA
    assert cal_sweep.residual(md.with_ideal(cap_scale=0.9), 5.2, 0b11011) == pytest.approx(0.7)


def test_sweep_power_up_on_the_ideal_model():
    # the search of model/search.py on the ideal model: 5 nA -> code -5; -12.45 nA -> +12
    assert cal_sweep.power_up(md.IDEAL, 5.0, 1, cal_sweep.sr.search) == 0b11011
    assert cal_sweep.power_up(md.IDEAL, -12.45, 1, cal_sweep.sr.search) == 12
