"""Tests of the controller's search as the model plays it (model/search.py; the ctrl bench checks
the RTL against it cycle by cycle). Known answers from the loop equations with a trim table typed
in here; the weights and threshold worked by hand: W_HALF = 200 x 201 / 2 = 20,100, half an LSB
20,100 / 180 = 111.7 counts."""
import numpy as np
import pytest

from model import loop as lp
from model import search as sr

# a trim whose -1/0 carry is 1.8 LSB wide (t4 at -16.8 nA): code -1 is -1.8 nA, code 0 is 0
WIDE_CARRY = lp.trim_table((1.0, 2.0, 4.0, 8.0, -16.8))


def play(offset_na, table=None, noise=0.0, seed=1):
    loop = lp.Loop(offset_na, table, 90.0, noise, seed)
    return sr.search(lambda k, w: loop.step(w))


def test_weights_and_threshold():
    w = [sr.weight(j) for j in range(sr.WIN)]
    assert (w[0], w[199], w[200], w[399]) == (1, 200, 200, 1)
    assert sum(w) == 2 * sr.W_HALF == 40200
    assert sr.THR == 20211 and sr.READY == 2500 <= 2560
    for bad in (-1, sr.WIN):
        with pytest.raises(ValueError):
            sr.weight(bad)


def test_nominal_offsets_reach_the_nearest_code():
    for off, code in ((5.0, -5), (-3.2, 3), (0.3, 0), (12.4, -12), (-14.7, 15)):
        words, held = play(off)
        assert lp.signed(held) == code, off
        assert len(words) == sr.READY + 1 and words[-1] == held
        assert words[:sr.RST_CYC] == [lp.word(0)] * sr.RST_CYC


def test_weighted_reading_known_answer():
    # a slot at code 0 with 3.3 nA of offset: A - W_HALF = W_HALF x 3.3 / 90 = 737 counts,
    # within 0.05 nA (2.2 counts per 0.01 nA: the plain count's misread is up to 0.46 nA)
    for off in (3.3, -7.7, 0.45):
        loop = lp.Loop(off, None, 90.0, 0.0, 1)
        a = sr.read(lambda k, w: loop.step(w), 0, 0b10000)
        assert (a - sr.W_HALF) / sr.W_HALF * 90.0 == pytest.approx(off, abs=0.05)


def test_final_comparison_mends_the_wide_carry():
    # 0.6 nA of offset: code 0 reads +0.6 nA, above half an LSB, so the binary search clears
    # the MSB and ends at code -1 (-1.2 nA); its neighbour code 0 reads +0.6, the midpoint
    # -0.3 nA is below zero and the higher code, 0, is held
    words, held = play(0.6, WIDE_CARRY)
    t_cycle = sr.RST_CYC + 4 * sr.SLOT                # the LSB's trial
    f_cycle = sr.RST_CYC + 5 * sr.SLOT                # the final slot
    assert lp.signed(words[t_cycle]) == -1 and lp.signed(words[f_cycle]) == 0
    assert lp.signed(held) == 0


def test_wide_carry_never_worse_than_half_its_gap():
    for off in np.round(np.arange(-1.5, 1.5, 0.1), 2):
        held = play(off, WIDE_CARRY)[1]
        assert abs(off + WIDE_CARRY[held]) <= 0.9 + 0.02, off


def test_choose_both_orders_and_ties():
    assert sr.choose(3, 4, +10, 4) == 3
    assert sr.choose(3, 4, -10, 3) == 4
    assert sr.choose(4, 5, +1, 5) == 4 and sr.choose(4, 5, -1, 4) == 5
    assert sr.choose(3, 4, 0, 3) == 3 and sr.choose(3, 4, 0, 4) == 4


def test_garbled_bits_refused():
    with pytest.raises(ValueError):
        sr.search(lambda k, w: 2)
    with pytest.raises(ValueError):
        sr.search(lambda k, w: None)
    bits = [0, 1] * 100                               # a bitstream that stops short

    def short(k, w):
        if k >= len(bits):
            raise IndexError(f"no bit in cycle {k}")
        return bits[k]
    with pytest.raises(IndexError):
        sr.search(short)
