"""Tests of the controller bench's loop model and its readings (model/loop.py), on known answers.

The known answers come from the loop equations of architecture section 1 worked by hand and from
the trim port's two's-complement weights (1, 2, 4, 8, -16 units).
"""
import numpy as np
import pytest

from model import loop as lp


def test_signed_and_word_are_twos_complement():
    assert [lp.signed(w) for w in (0b00000, 0b00001, 0b01111, 0b10000, 0b11111)] == \
        [0, 1, 15, -16, -1]
    assert [lp.word(c) for c in (0, 1, 15, -16, -1)] == [0, 1, 15, 16, 31]
    for w in range(32):
        assert lp.word(lp.signed(w)) == w


@pytest.mark.parametrize("bad", [32, -1, 1.0, "3", None, True])
def test_signed_refuses_other_words(bad):
    with pytest.raises(ValueError):
        lp.signed(bad)


@pytest.mark.parametrize("bad", [16, -17, 0.5, None])
def test_word_refuses_other_codes(bad):
    with pytest.raises(ValueError):
        lp.word(bad)


def test_trim_table_known_words():
    t = lp.trim_table()
    # word 10000 is -16 nA (bit 4 weighs -16), 11111 is -1 nA, 01111 +15 nA
    assert t[0b10000] == -16.0 and t[0b11111] == -1.0 and t[0b01111] == 15.0 and t[0] == 0.0
    m = lp.trim_table((0.994, 1.988, 3.975, 7.949, -15.897), -0.006)
    assert m[0b00101] == pytest.approx(-0.006 + 0.994 + 3.975)
    assert m[0b10011] == pytest.approx(-0.006 + 0.994 + 1.988 - 15.897)


@pytest.mark.parametrize("bad", [(1, 2, 4, 8), (1, 2, 4, 8, -16, 32), (1, 2, float("nan"), 8, -16)])
def test_trim_table_refuses_garbled_steps(bad):
    with pytest.raises(ValueError):
        lp.trim_table(bad)


def test_loop_first_cycles_by_hand():
    # offset 9 nA = 0.1 FS, code 0: y0 = sgn(0) = +1;
    # x1: 0 -> 0.1 - 1 = -0.9; x2: 0 -> 0.5 (0 - 2) = -1.0
    # y1 = -1; x1 -> -0.9 + 0.1 + 1 = 0.2; x2 -> -1.0 + 0.5 (-0.9 + 2) = -0.45
    # y2 = -1; x1 -> 0.2 + 0.1 + 1 = 1.3; x2 -> -0.45 + 0.5 (0.2 + 2) = 0.65; y3 = +1
    loop = lp.Loop(9.0)
    bits = [loop.step(0) for _ in range(4)]
    assert bits == [1, 0, 0, 1]
    assert loop.x1 == pytest.approx(1.3 + 0.1 - 1.0)


def test_loop_sign_more_ones_for_positive_current_and_trim():
    # +5 nA gives more ones than zeros; code -5 (word 11011) nulls it; code +5 doubles it
    def ones(offset, w, n=2000):
        loop = lp.Loop(offset)
        return sum(loop.step(w) for _ in range(n)) / n
    assert ones(5.0, 0) == pytest.approx(0.5 + 5 / 180, abs=2e-3)
    assert ones(-5.0, 0) == pytest.approx(0.5 - 5 / 180, abs=2e-3)
    assert ones(5.0, lp.word(-5)) == pytest.approx(0.5, abs=2e-3)
    assert ones(5.0, lp.word(5)) == pytest.approx(0.5 + 10 / 180, abs=2e-3)


def test_loop_noise_is_seeded():
    a = lp.Loop(1.0, noise_na=2.0, seed=3)
    b = lp.Loop(1.0, noise_na=2.0, seed=3)
    c = lp.Loop(1.0, noise_na=2.0, seed=4)
    sa = [a.step(0) for _ in range(500)]
    assert sa == [b.step(0) for _ in range(500)]
    assert sa != [c.step(0) for _ in range(500)]


def test_loop_refuses_garbled_table():
    with pytest.raises(ValueError):
        lp.Loop(0.0, table_na=[0.0] * 31)
    with pytest.raises(ValueError):
        lp.Loop(0.0, i_fs_na=0.0)


def test_window_reading_known_answers():
    # 3 ones and 1 zero: mean(y) = 0.5 -> 45 nA; INT1 up by 0.4 packet over 4 cycles: +9 nA
    assert lp.window_na([1, 1, 0, 1], 0.1, 0.5) == pytest.approx(54.0)
    assert lp.window_na([0, 0, 1, 0], 0.5, 0.1) == pytest.approx(-54.0)
    # the full scale scales it
    assert lp.window_na([1, 1, 0, 1], 0.0, 0.0, i_fs_na=81.0) == pytest.approx(40.5)


def test_window_reading_of_the_loop_is_its_net_current():
    # the reading over any window equals offset plus trim exactly (charge balance)
    loop = lp.Loop(3.7)
    assert lp.read_code(loop, lp.word(-2), n=448) == pytest.approx(1.7, abs=1e-9)
    assert lp.read_code(loop, lp.word(-6), n=448) == pytest.approx(-2.3, abs=1e-9)


@pytest.mark.parametrize("bits,x1a,x1b", [([], 0.0, 0.0), ([1, 2, 0], 0.0, 0.0),
                                          ([1, 0], float("nan"), 0.0), ([[1, 0], [0, 1]], 0, 0)])
def test_window_reading_refuses_garbled_input(bits, x1a, x1b):
    with pytest.raises(ValueError):
        lp.window_na(bits, x1a, x1b)


def test_sweep_rises_one_na_a_code():
    r = lp.sweep(lp.Loop(0.0))
    assert r[0] == pytest.approx(-16.0, abs=1e-9) and r[-1] == pytest.approx(15.0, abs=1e-9)
    assert np.diff(r) == pytest.approx(np.ones(31), abs=1e-9)


def test_sweep_of_the_plain_offset_binary_port_falls_at_the_carry():
    # design review R2: a port read as offset binary (bit 4 weighing +16) is not this trim;
    # the two's-complement table swept in rising code order has no fall
    tc = lp.sweep(lp.Loop(0.0))
    assert lp.least_step(tc)[1] == pytest.approx(1.0)
    ob = lp.trim_table((1, 2, 4, 8, 16))
    r = lp.sweep(lp.Loop(0.0, table_na=ob))
    k, d = lp.least_step(r)
    assert (k, d) == (16, pytest.approx(-31.0))   # from code -1 (31 nA) to code 0 (0 nA)


def test_least_step_picks_the_smallest_in_either_order():
    assert lp.least_step([0.0, 1.0, 1.4, 3.0]) == (2, pytest.approx(0.4))
    assert lp.least_step([3.0, 1.8, 1.6, 0.0]) == (3, pytest.approx(-1.6))
    assert lp.least_step([0.0, 0.2, 1.5, 3.0]) == (1, pytest.approx(0.2))
    assert lp.least_step([0.0, 1.3, 1.5, 3.0]) == (2, pytest.approx(0.2))


@pytest.mark.parametrize("bad", [[], [1.0], [0.0, float("nan"), 2.0]])
def test_least_step_refuses_garbled_sweeps(bad):
    with pytest.raises(ValueError):
        lp.least_step(bad)
