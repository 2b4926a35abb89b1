"""Tests of the measurement code (model/measure.py) against known answers.

Known answers typed in from the specification's "Measurement code" section and from the ideal
loop equations; the waveform cases are files in tests/cases/ written for these tests.
"""
import os

import numpy as np
import pytest

from model import ideal
from model import measure as m

CASES = os.path.join(os.path.dirname(__file__), "cases")
FS = 256e3
F0 = 984.375          # bin 63 of 16,384 at 256 kHz: coherent
N = 16384


def test_first_order_loop_known_states():
    # input 1/3 from state 0.1: -0.5667 then 0.7667 (first-order DC table of the specification)
    y, x = ideal.first_order_loop([1 / 3, 1 / 3], x0=0.1)
    assert x == pytest.approx([-0.5667, 0.7667], abs=1e-4)
    assert list(y) == [1.0, -1.0]


def test_second_order_gains_15_db_per_octave_of_osr():
    n = 65536
    f0 = 17 * FS / n
    u = ideal.sine(0.5, f0, FS, n)
    y2, _, _ = ideal.second_order_loop(u)
    y1, _ = ideal.first_order_loop(u)
    def gain(y):
        s = [m.sndr_db(y, FS, f0, 0, FS / (2 * osr)) for osr in (64, 128, 256)]
        return np.diff(s).mean()
    g2, g1 = gain(y2), gain(y1)
    assert 13.5 <= g2 <= 16.5          # 15 dB an octave for (1 - z^-1)^2
    assert 7.5 <= g1 <= 10.5           # 9 dB for a first-order loop: told apart
    assert g2 - g1 > 4


def test_ideal_loop_sndr_at_minus_6_dbfs():
    y, x1, x2 = ideal.second_order_loop(ideal.sine(0.5, F0, FS, N))
    s = m.sndr_db(y, FS, F0, 800, 1200)
    assert 78 <= s <= 90                # about 80 dB in the plan's numeric run
    assert np.abs(x1).max() < 3.3 and np.abs(x2).max() < 3.1


def test_halving_the_tone_costs_6_db():
    # catches a factor of 2 in the signal or noise sum: -6 dBFS and -12 dBFS differ by 6 dB
    s6 = m.sndr_db(ideal.second_order_loop(ideal.sine(0.5, F0, FS, N))[0], FS, F0, 800, 1200)
    s12 = m.sndr_db(ideal.second_order_loop(ideal.sine(0.25, F0, FS, N))[0], FS, F0, 800, 1200)
    assert 4 <= s6 - s12 <= 11


def test_rectangular_window_leaks():
    # the plan's numeric check: -12 dBFS, a record that starts after 1,000 cycles of the loop
    skip = 1000
    y = ideal.second_order_loop(ideal.sine(0.25, F0, FS, N + skip))[0][skip:]
    hann = m.sndr_db(y, FS, F0, 800, 1200)
    rect = m.sndr_db(y, FS, F0, 800, 1200, window="rect")
    assert hann > 72
    assert rect < hann - 20


def test_incoherent_tone_refused():
    y = ideal.second_order_loop(ideal.sine(0.5, 1001.0, FS, N))[0]
    with pytest.raises(m.StreamError):
        m.sndr_db(y, FS, 1001.0, 800, 1200)


def test_window_reading_is_charge_balance():
    # A loop's packets plus the charge left on C_int1 balance the input exactly: read a DC input
    # of 0.3 FS over a short window, where the correction term is large, to the last digit.
    u = 0.3
    n = 16
    y, x1, _ = ideal.second_order_loop(np.full(200, u))
    # a window whose first bit differs from the one after its end, so that a shift shows
    n0 = next(k for k in range(40, 150) if y[k] != y[k + n])
    bits = (y[n0:n0 + n] > 0).astype(int)
    k1 = m.I_FS * m.T_S / m.C_INT1            # volts a packet on C_int1
    got = m.window_reading(bits, x1[n0] * k1, x1[n0 + n] * k1)
    assert got == pytest.approx(u * m.I_FS, rel=1e-9)
    # a swapped correction sign, or a window shifted by one cycle, misses by far more than 1 nA
    wrong_sign = m.window_reading(bits, x1[n0 + n] * k1, x1[n0] * k1)
    assert abs(wrong_sign - u * m.I_FS) > 2e-9
    shifted = (y[n0 + 1:n0 + n + 1] > 0).astype(int)
    assert abs(m.window_reading(shifted, x1[n0] * k1, x1[n0 + n] * k1) - u * m.I_FS) > 2e-9


def test_window_reading_sign():
    # a negative input reads negative
    y, x1, _ = ideal.second_order_loop(np.full(300, -0.2))
    k1 = m.I_FS * m.T_S / m.C_INT1
    bits = (y[50:250] > 0).astype(int)
    assert m.window_reading(bits, x1[50] * k1, x1[250] * k1) == pytest.approx(-0.2 * m.I_FS)


def swapped_sign_stream(u):
    """The test's own broken loop: the product's second-order loop with both feedback signs
    swapped (a DAC wired the wrong way round), whose states run away."""
    x1 = x2 = 0.0
    ys = []
    for uk in u:
        y = ideal.sgn(x2)
        ys.append(y)
        x1, x2 = x1 + uk + y, x2 + 0.5 * (x1 + 2.0 * y)
    return np.array(ys)


def test_swapped_feedback_sign_refused():
    y = swapped_sign_stream(np.full(200, 0.1))
    bits = (y > 0).astype(int)
    with pytest.raises(m.StreamError):
        m.check_feedback(bits)
    with pytest.raises(m.StreamError):
        m.window_reading(bits[:32], 0.0, 0.0)


def test_larger_magnitude_both_orders():
    assert m.larger_magnitude(14.5e-9, 16.0e-9) == 16.0e-9
    assert m.larger_magnitude(16.0e-9, 14.5e-9) == 16.0e-9
    assert m.larger_magnitude(-16.0e-9, 14.5e-9) == -16.0e-9
    assert m.larger_magnitude(14.5e-9, -16.0e-9) == -16.0e-9


def test_read_wrdata_case():
    t, v = m.read_wrdata(os.path.join(CASES, "wrdata_ok.txt"), ["bs", "x1p"])
    assert len(t) == 5
    assert m.sample(t, v["x1p"], [1.5e-6])[0] == pytest.approx(0.65)
    assert list(m.bits_from_levels(v["bs"], 1.2)) == [0, 1, 1, 0, 1]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_ragged.txt", "wrdata_nan.txt",
                                  "wrdata_missing.txt", "wrdata_time.txt"])
def test_bad_files_refused(name):
    with pytest.raises(m.StreamError):
        m.read_wrdata(os.path.join(CASES, name), ["bs", "x1p"])


def test_mid_level_bit_refused():
    with pytest.raises(m.StreamError):
        m.bits_from_levels([0.0, 0.6, 1.2], 1.2)


def test_sample_outside_refused():
    with pytest.raises(m.StreamError):
        m.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


def test_decision_errors_known_answer():
    x2 = [0.2, -0.2, 0.01, -0.01, 0.3]
    good = [1, 0, 0, 1, 1]             # the two small inputs may go either way
    assert m.decision_errors(x2, good, good) == 0
    # a decision against a 0.2 V input, in either direction, counts once
    assert m.decision_errors(x2, [0, 0, 0, 1, 1], [0, 0, 0, 1, 1]) == 1
    assert m.decision_errors(x2, [1, 1, 0, 1, 1], [1, 1, 0, 1, 1]) == 1
    # a bit that changes within its cycle counts, whichever way it turns
    assert m.decision_errors(x2, good, [1, 0, 0, 1, 0]) == 1
    assert m.decision_errors(x2, good, [1, 1, 0, 1, 1]) == 1


def test_decision_error_mask_marks_the_cycle():
    x2 = [0.2, -0.2, 0.01, -0.01, 0.3]
    assert list(m.decision_error_mask(x2, [1, 1, 0, 1, 1], [1, 1, 0, 1, 1])) == \
        [False, True, False, False, False]
    assert list(m.decision_error_mask(x2, [1, 0, 0, 1, 0], [1, 0, 0, 1, 0])) == \
        [False, False, False, False, True]
    # just past the 50 mV margin counts, just inside does not
    assert list(m.decision_error_mask([0.051, 0.049], [0, 0], [0, 0])) == [True, False]


def test_decision_errors_refuse_bad_input():
    with pytest.raises(m.StreamError):
        m.decision_errors([0.1, 0.2], [1], [1])
    with pytest.raises(m.StreamError):
        m.decision_errors([], [], [])


def test_spread_of_the_mismatch_run():
    # three samples 4, 6, -16 nA of one row (the other row's 99 is not read): mean -2, sample
    # sigma sqrt(148) = 12.166, worst -16 (outside -15..15, the least margin), one failure
    vals = m.read_row_values(os.path.join(CASES, "values_mc.csv"), "offset_before_trim")
    assert [v for _, v in vals] == [4.0, 6.0, -16.0]
    mean, sigma, worst, fails = m.spread(vals, -15, 15)
    assert mean == pytest.approx(-2.0)
    assert sigma == pytest.approx(12.1655, abs=1e-3)
    assert worst == ("ff_1p32V_m40C sample 3", -16.0)
    assert fails == [("ff_1p32V_m40C sample 3", -16.0)]


def test_spread_worst_in_both_orders_and_either_side():
    a = [("s1", 14.0), ("s2", -10.0)]
    assert m.spread(a, -15, 15)[2] == ("s1", 14.0)
    assert m.spread(a[::-1], -15, 15)[2] == ("s1", 14.0)
    b = [("s1", 10.0), ("s2", -14.5)]
    assert m.spread(b, -15, 15)[2] == ("s2", -14.5)
    assert m.spread(b[::-1], -15, 15)[2] == ("s2", -14.5)


def test_spread_refuses_missing_garbled_and_short_input():
    with pytest.raises(m.StreamError):
        m.read_row_values(os.path.join(CASES, "no_such_values.csv"), "offset_before_trim")
    with pytest.raises(m.StreamError):
        m.read_row_values(os.path.join(CASES, "values_garbled.csv"), "offset_before_trim")
    with pytest.raises(m.StreamError):
        m.read_row_values(os.path.join(CASES, "values_mc.csv"), "no_such_row")
    with pytest.raises(m.StreamError):
        m.read_row_values(os.path.join(CASES, "wrdata_ok.txt"), "offset_before_trim")
    with pytest.raises(m.StreamError):
        m.spread([("s1", 1.0)], -15, 15)


def test_first_rising_known_answer():
    # a 1.2 V strobe that rises from 0 to 1.2 V over 1 ns starting 10 ns into each 100 ns window
    # and falls at 60 ns: the crossing of 0.6 V is 10.5 ns into each window
    t, v = [], []
    for k in range(3):
        t0 = k * 100e-9
        t += [t0, t0 + 10e-9, t0 + 11e-9, t0 + 60e-9, t0 + 61e-9]
        v += [0.0, 0.0, 1.2, 1.2, 0.0]
    t.append(300e-9)
    v.append(0.0)
    got = m.first_rising(t, v, 0.6, [0.0, 100e-9, 200e-9], 50e-9)
    assert np.allclose(got, [10.5e-9, 110.5e-9, 210.5e-9], atol=1e-13)
    # the falling edge at 60 ns is no rising crossing: a window round it alone is refused
    with pytest.raises(m.StreamError):
        m.first_rising(t, v, 0.6, [40e-9], 30e-9)
    # a lower threshold crosses earlier: 0.3 V at 10.25 ns (an edge's sign or scale swapped
    # would not give it)
    assert m.first_rising(t, v, 0.3, [0.0], 50e-9)[0] == pytest.approx(10.25e-9, abs=1e-13)


def test_first_rising_refuses_outside_and_flat():
    t = np.array([0.0, 1e-6])
    with pytest.raises(m.StreamError):
        m.first_rising(t, np.array([0.0, 0.0]), 0.6, [0.0], 0.5e-6)
    with pytest.raises(m.StreamError):
        m.first_rising(t, np.array([0.0, 1.2]), 0.6, [0.8e-6], 0.5e-6)


# The cm rows' reading (design review N1). tests/cases/cm_glitch.txt: x2p, x2n and vcmo (0.6 V);
# the common-mode error, typed in by hand, is +0.5, +1.0, +25, -1.0, -30, +1.5, 0, -1.0 and 0 mV
# at 1 .. 9 us, with +100 mV at 0 us and -150 mV at 10 us, outside the window 1 .. 9 us. The
# phase ends are 2, 4, 6 and 8 us; the -30 mV glitch at 5 us lies between two of them.
CM_NAMES = ["x2p", "x2n", "vcmo"]
CM_ENDS = [2e-6, 4e-6, 6e-6, 8e-6]


def test_cm_error_glitch_between_phase_ends_wins():
    t, v = m.read_wrdata(os.path.join(CASES, "cm_glitch.txt"), CM_NAMES)
    peak, at_ends = m.cm_error(t, v["x2p"], v["x2n"], v["vcmo"], 1e-6, 9e-6, CM_ENDS)
    assert peak == pytest.approx(30e-3, abs=1e-6)        # the glitch at 5 us, not +/-100 mV
    assert at_ends == pytest.approx(1.5e-3, abs=1e-6)    # +1.5 mV at 6 us


def test_cm_error_window_edges_interpolated():
    # the window's ends fall between time points: 0.5 us is halfway from +100 to +0.5 mV
    t, v = m.read_wrdata(os.path.join(CASES, "cm_glitch.txt"), CM_NAMES)
    peak, _ = m.cm_error(t, v["x2p"], v["x2n"], v["vcmo"], 0.5e-6, 2.5e-6, [2e-6])
    assert peak == pytest.approx(50.25e-3, abs=1e-6)


def test_peak_abs_both_orders_and_signs():
    t = np.arange(5) * 1e-6
    for err, want in (([0, 35e-3, 0, -30e-3, 0], 35e-3), ([0, -30e-3, 0, 35e-3, 0], 35e-3),
                      ([0, 30e-3, 0, -35e-3, 0], 35e-3), ([0, -35e-3, 0, 30e-3, 0], 35e-3)):
        assert m.peak_abs(t, np.array(err), 0.0, 4e-6) == pytest.approx(want)


@pytest.mark.parametrize("ta, tb, ends", [(1e-6, 1e-6, [1e-6]),          # empty interval
                                          (5e-6, 2e-6, [3e-6]),          # reversed
                                          (1e-6, 11e-6, [2e-6]),         # past the waveform
                                          (1e-6, 9e-6, []),              # no phase end
                                          (1e-6, 9e-6, [0.5e-6, 2e-6])])  # an end outside
def test_cm_error_refuses_bad_windows(ta, tb, ends):
    t, v = m.read_wrdata(os.path.join(CASES, "cm_glitch.txt"), CM_NAMES)
    with pytest.raises(m.StreamError):
        m.cm_error(t, v["x2p"], v["x2n"], v["vcmo"], ta, tb, ends)


def test_cm_error_refuses_garbled_input():
    with pytest.raises(m.StreamError):                    # a nan in the file
        m.read_wrdata(os.path.join(CASES, "cm_glitch_nan.txt"), CM_NAMES)
    with pytest.raises(m.StreamError):                    # a missing file
        m.read_wrdata(os.path.join(CASES, "cm_missing.txt"), CM_NAMES)
    t = np.arange(4) * 1e-6
    with pytest.raises(m.StreamError):                    # a nan handed in directly
        m.peak_abs(t, np.array([0.0, np.nan, 0.0, 0.0]), 0.0, 3e-6)
