"""Tests of the modulator's model (model/modulator.py) and of its block-run fits
(model/characterise.py): known answers tight enough to catch a factor of 2 or a swapped sign,
unequal values in both orders where a sign or a worst is picked, and garbled inputs refused."""
import math

import numpy as np
import pytest

from model import characterise as ch
from model import ideal
from model import measure as m
from model import modulator as md

FS = 256e3
F0 = 984.375
N = 16384


def test_ideal_parameters_are_the_ideal_loop():
    u = ideal.sine(0.5, F0, FS, 4096)
    yi, x1i, x2i = ideal.second_order_loop(u)
    y, x1s, x2s = md.run(md.IDEAL, u * md.I_FS)
    assert np.array_equal(y, yi)
    # the ideal table's 200 dB of gain leaves a leak of 1.5e-11 a cycle
    assert np.allclose(x1s[:-1], x1i, atol=1e-6) and np.allclose(x2s[:-1], x2i, atol=1e-5)


def test_leak_known_answer():
    # 60 dB and C_sw / C_int1 = 0.99 / 6.5: 1.523e-4 a cycle
    assert md.leak(1000.0, 0.99e-12, 6.5e-12) == pytest.approx(1 - 1.5231e-4, abs=1e-8)
    assert md.leak(316.2, 0.59e-12, 1e-12) == pytest.approx(1 - 1.866e-3, abs=1e-6)


def test_leak_loses_state_each_cycle():
    # no input and no feedback packet: x1 decays by p a cycle (a1 tiny, y alternates)
    g = md.Gain(levels=(0.0, 1.0), gains_db=(40.0, 40.0))     # A = 100
    b = md.with_ideal(ota1=g)
    p = md.leak(100.0, md.C_SW1, md.C_INT1)
    # one cycle from x1 = 1 with the packet's own effect removed
    y, x1s, _ = md.run(b, [0.0], x1=1.0, x2=0.0)
    assert x1s[1] + b.a1 * y[0] == pytest.approx(p, abs=1e-12)
    assert 1 - p == pytest.approx(0.001523, abs=1e-6)


def test_swing_from_the_gain_table():
    g = md.Gain(levels=(0.0, 0.1, 0.2, 0.3), gains_db=(60.0, 59.0, 50.0, 30.0))
    assert g.swing() == pytest.approx(0.25)         # 40 dB half way from 0.2 to 0.3 V
    assert md.Gain(levels=(0.0, 0.4), gains_db=(60.0, 55.0)).swing() == pytest.approx(0.4)
    assert g.at(0.25) == pytest.approx(10 ** (40 / 20))
    assert g.at(-0.25) == g.at(0.25)


@pytest.mark.parametrize("levels,gains", [((0.0, 0.2, 0.1), (60, 50, 40)),
                                          ((0.1, 0.2), (60, 50)),
                                          ((0.0, 0.1), (60, float("nan"))),
                                          ((0.0,), (60,))])
def test_garbled_gain_table_refused(levels, gains):
    with pytest.raises(md.ModelError):
        md.Gain(levels=levels, gains_db=gains)


def test_step_reads_60_na_ideal_and_tracks_the_packet():
    s, i0, i1 = md.step_na(md.IDEAL)
    assert s == pytest.approx(60.0, abs=0.01) and i0 == pytest.approx(0.0, abs=0.01)
    # a packet 10% small reads 10% high; the capacitors' corner (C_int1 takes the input) alike;
    # a packet 10% large reads low: both orders. Within 0.2 nA: the reading corrects the
    # window's charge with the nominal packet, so a packet off by 10% leaves 10% of the charge
    # term (up to 2 packets over the 32-cycle window, 0.6 nA) uncorrected, as in the transistors
    assert md.step_na(md.with_ideal(a1=0.9))[0] == pytest.approx(66.667, abs=0.2)
    assert md.step_na(md.with_ideal(a1=1.1))[0] == pytest.approx(54.545, abs=0.2)
    assert md.step_na(md.with_ideal(cap_scale=0.9))[0] == pytest.approx(66.667, abs=0.2)
    assert md.step_na(md.with_ideal(cap_scale=1.1))[0] == pytest.approx(54.545, abs=0.2)


def test_trim_code_table_and_its_sign_in_the_loop():
    b = md.with_ideal(trim_code0_na=0.1, trim_steps_na=(0.99, 2.0, 4.0, 8.0, -15.9))
    assert b.trim_na(0) == pytest.approx(0.1)
    assert b.trim_na(1) == pytest.approx(1.09)
    assert b.trim_na(-16) == pytest.approx(-15.8)
    assert b.trim_na(-1) == pytest.approx(0.1 + 0.99 + 2 + 4 + 8 - 15.9)
    assert b.trim_na(15) == pytest.approx(0.1 + 0.99 + 2 + 4 + 8)
    with pytest.raises(md.ModelError):
        b.trim_na(16)
    # a positive code adds positive input current: the zero-input window reads it
    _, i0, _ = md.step_na(md.with_ideal(), code=3)
    assert i0 == pytest.approx(3.0, abs=0.05)
    _, i0, _ = md.step_na(md.with_ideal(), code=-5)
    assert i0 == pytest.approx(-5.0, abs=0.05)


def test_quantiser_offset_and_hysteresis():
    assert md.quantise(0.01, -1, v_os=0.02) == -1.0
    assert md.quantise(0.03, -1, v_os=0.02) == 1.0
    assert md.quantise(-0.01, 1, v_os=-0.02) == 1.0
    # hysteresis: it keeps its last decision within +/-h of the threshold
    assert md.quantise(-0.005, 1, h=0.01) == 1.0
    assert md.quantise(-0.005, -1, h=0.01) == -1.0
    assert md.quantise(0.005, -1, h=0.01) == -1.0
    assert md.quantise(0.015, -1, h=0.01) == 1.0


def test_comparator_offset_enters_in_k1_of_the_differential():
    # a threshold of 2 k1 (differential 4 K1 volts) at x2 = 1.5 decides -1 from either side
    b = md.with_ideal(comp_offset_v=4 * md.K1)
    y, _, _ = md.run(b, [0.0], x1=0.0, x2=1.5)
    assert y[0] == -1.0
    y, _, _ = md.run(md.IDEAL, [0.0], x1=0.0, x2=1.5)
    assert y[0] == 1.0


def test_clipping_holds_x1_within_the_swing():
    g = md.Gain(levels=(0.0, 0.1, 0.11), gains_db=(60.0, 60.0, 30.0))   # swing 0.1033 V a side
    b = md.with_ideal(ota1=g)
    u = 0.95 * np.sin(2 * np.pi * F0 / FS * np.arange(4096)) * md.I_FS
    _, x1s, _ = md.run(b, u)
    s1 = g.swing() / md.K1
    assert np.abs(x1s).max() <= s1 + 1e-12
    _, x1i, _ = md.run(md.IDEAL, u)
    assert np.abs(x1i).max() > 1.5 * s1
    # clipped at 1.9 packets, the loop loses its -6 dBFS tone's resolution
    assert md.sndr(b)[0] < md.sndr(md.IDEAL)[0] - 10


def test_noise_density_known_answer():
    # a white 1 pA/rtHz: sigma = S sqrt(f_s / 2); the capacitive term: S at 1 kHz, S/2 at 500 Hz
    n = 1 << 16
    e = md.noise(md.with_ideal(noise_sampled=1e-12), n, seed=3)
    assert e.std() == pytest.approx(1e-12 * math.sqrt(FS / 2), rel=0.02)
    e = md.noise(md.with_ideal(noise_capacitive=1e-12), n, seed=3)
    f = np.fft.rfftfreq(n, 1 / FS)
    psd = 2 * np.abs(np.fft.rfft(e)) ** 2 / (n * FS)          # one-sided, A^2/Hz
    def dens(fc):
        sel = (f > fc * 0.8) & (f < fc * 1.2)
        return math.sqrt(psd[sel].mean())
    assert dens(1e3) == pytest.approx(1e-12, rel=0.1)
    assert dens(500) == pytest.approx(0.5e-12, rel=0.12)


def test_noise_limited_sndr_known_answer():
    # 1 pA/rtHz white against a -6 dBFS tone (31.9 nA rms) over the 22 noise bins of 15.6 Hz
    # (0.8-1.2 kHz less the tone's three): 64.7 dB; twice the noise would read 6 dB less
    expect = 10 * math.log10((10 ** (-6 / 20) * md.I_FS) ** 2 / 2 / (1e-24 * 22 * FS / N))
    got = np.mean([md.sndr(md.with_ideal(noise_sampled=1e-12), seed=s)[0] for s in (1, 2, 3)])
    assert got == pytest.approx(expect, abs=1.2)


def test_noise_is_seeded():
    b = md.with_ideal(noise_ktc_dac=0.05e-12, noise_capacitive=0.03e-12)
    u = 0.5 * md.I_FS * np.sin(2 * np.pi * F0 / FS * np.arange(2048))
    assert np.array_equal(md.run(b, u, seed=7)[0], md.run(b, u, seed=7)[0])
    assert not np.array_equal(md.run(b, u, seed=7)[1], md.run(b, u, seed=8)[1])


def test_sndr_ideal_parameters():
    s = md.sndr(md.IDEAL)[0]
    assert 76 <= s <= 90


@pytest.mark.parametrize("kw", [dict(a1=-1.0), dict(a1=float("nan")), dict(b2=0.2),
                                dict(cap_scale=2.0),
                                dict(trim_steps_na=(1.0, 2.0, 4.0, 8.0, 16.0)),
                                dict(trim_steps_na=(1.0, 2.0, 4.0, 8.0)),
                                dict(noise_sampled=-1e-12), dict(comp_offset_v=float("inf"))])
def test_bad_parameters_refused(kw):
    with pytest.raises(md.ModelError):
        md.with_ideal(**kw)


# ---- the block-run fits ----

def synthetic_char(a1=0.995, trims=None, b2=0.49, a2=1.01, o2=0.002, x1_0=0.1, x2_0=-0.2,
                   bs=ch.BS, c=1.01):
    """x1 and x2 (V, differential) as char_int samples them, from the module's equations (cycle
    5, which the fit leaves out, with half the test charge and a stray 0.05 packet; INT2 sampling
    x1 0.003 k1 higher than read from cycle 6 on, as the test current moves it)."""
    trims = trims or {0: -0.005, 1: 0.99, 2: 1.98, 4: 3.97, 8: 7.95, -16: -15.9}
    code = {2: 0, 5: 0}
    for k0, cw in ch.CODE_WINDOWS:
        code[k0] = code[k0 + 1] = cw
    x1 = [x1_0]
    for k in ch.CYCLES:
        y = 2.0 * bs[k] - 1.0
        q = ch.test_charge(k) if k != 5 else 0.5 * ch.test_charge(6) + 0.05
        x1.append(x1[-1] + q / c + trims[code[k]] * 1e-9 / md.I_FS - a1 * y)
    x1.append(x1[-1])
    x2 = [x2_0]
    for j, k in enumerate(ch.CYCLES):
        y = 2.0 * bs[k] - 1.0
        x2.append(x2[-1] + b2 * (x1[j] + (0.003 if k >= 6 else 0.0)) - a2 * y + o2)
    return np.array(x1[:-1]) * 2 * md.K1, np.array(x2) * 2 * md.K1


def test_fit_recovers_known_parameters():
    x1d, x2d = synthetic_char()
    f = ch.fit_integrators(x1d, x2d)
    assert f["a1"] == pytest.approx(0.995, abs=1e-9)
    assert f["gain"] == pytest.approx(1 / 1.01, abs=1e-9)
    assert f["b2"] == pytest.approx(0.49, abs=1e-9)
    assert f["a2"] == pytest.approx(1.01, abs=1e-9)
    assert f["o2"] == pytest.approx(0.002, abs=1e-9)
    assert f["trim_na"][-16] == pytest.approx(-15.9, abs=1e-6)
    assert f["trim_na"][1] == pytest.approx(0.99, abs=1e-6)
    assert f["res1"] < 1e-9 and f["res2"] < 1e-9


def test_fit_with_the_pattern_inverted_gives_a_negative_packet_and_is_refused():
    # x1 made by a DAC that follows bs the wrong way round: the fit reads a1 < 0 and the
    # parameters are refused
    inverted = {k: 1 - b for k, b in ch.BS.items()}
    x1d, x2d = synthetic_char(bs=inverted)
    f = ch.fit_integrators(x1d, x2d)
    assert f["a1"] == pytest.approx(-0.995, abs=1e-9)
    with pytest.raises(ch.CharError):
        ch.blocks(f, OTA_FIGS, COMP_FIGS, NOISE_FIGS)


def test_fit_refuses_short_or_garbled_samples():
    x1d, x2d = synthetic_char()
    with pytest.raises(ch.CharError):
        ch.fit_integrators(x1d[:-1], x2d)
    bad = x2d.copy()
    bad[4] = float("nan")
    with pytest.raises(ch.CharError):
        ch.fit_integrators(x1d, bad)


OTA_FIGS = {o: [60.0, 59.8, 59.0, 58.0, 55.0, 45.0, 30.0, 10.0] for o in (1, 2)}
COMP_FIGS = {"thr_after1_mv": -1.0, "thr_after0_mv": 3.0, "pre_wrong": 0.0}
NOISE_FIGS = {"ota_capacitive_pa_rthz": 0.03, "ota_sampled_pa_rthz": 0.02,
              "ktc_dac_pa_rthz": 0.03, "ktc_trim_pa_rthz": 0.025, "in_pa_rthz": 0.05}


def test_blocks_from_figures():
    # C_int1 10% under nominal: the test current moves x1 1 / 0.9 as far, and c reads 0.9
    f = ch.fit_integrators(*synthetic_char(c=0.9))
    b = ch.blocks(f, OTA_FIGS, COMP_FIGS, NOISE_FIGS)
    assert b.cap_scale == pytest.approx(0.9, abs=1e-9) and b.a1 == pytest.approx(0.995)
    assert ch.blocks(ch.fit_integrators(*synthetic_char(c=1.1)), OTA_FIGS, COMP_FIGS,
                     NOISE_FIGS).cap_scale == pytest.approx(1.1, abs=1e-9)
    assert b.trim_steps_na[0] == pytest.approx(0.995, abs=1e-6)     # 0.99 - (-0.005)
    assert b.trim_steps_na[4] == pytest.approx(-15.895, abs=1e-6)
    assert b.ota1.swing() == pytest.approx(0.35 + 0.05 * 5 / 15)     # 40 dB between 45 and 30
    # threshold -1 mV after a 1 and +3 mV after a 0: offset +1 mV, hysteresis +2 mV; the other
    # way round, hysteresis -2 mV
    assert b.comp_offset_v == pytest.approx(1e-3) and b.comp_hyst_v == pytest.approx(2e-3)
    swapped = dict(COMP_FIGS, thr_after1_mv=3.0, thr_after0_mv=-1.0)
    assert ch.blocks(f, OTA_FIGS, swapped, NOISE_FIGS).comp_hyst_v == pytest.approx(-2e-3)
    assert b.noise_ktc_dac == pytest.approx(0.03e-12)


def test_blocks_refuses_a_bad_fit_or_comparator():
    f = ch.fit_integrators(*synthetic_char())
    # the limit between the clean runs (under 0.0007 k1) and a solver's error (0.0023 and up)
    ch.check_fit(dict(f, res1=0.0007))
    with pytest.raises(ch.CharError):
        ch.check_fit(dict(f, res1=0.0023))
    with pytest.raises(ch.CharError):
        ch.check_fit(dict(f, res2=float("nan")))
    with pytest.raises(ch.CharError):
        ch.blocks(dict(f, res2=0.05), OTA_FIGS, COMP_FIGS, NOISE_FIGS)
    with pytest.raises(ch.CharError):
        ch.blocks(f, OTA_FIGS, dict(COMP_FIGS, pre_wrong=1.0), NOISE_FIGS)


def test_figures_from_a_log():
    text = "Circuit: x\nthr_after1_mv = -1.25\nmxp                 =  5.99e-01\nthr_after1_mv = -1.5\n"
    assert ch.figures(text, ["thr_after1_mv", "mxp"]) == {"thr_after1_mv": -1.5, "mxp": 0.599}
    with pytest.raises(ch.CharError):
        ch.figures(text, ["thr_after0_mv"])
    with pytest.raises(ch.CharError):
        ch.figures("a = nan\n", ["a"])
    with pytest.raises(ch.CharError):
        ch.figures("a = 1.2.3\n", ["a"])


def test_ota_gains_from_a_log():
    good = "".join(f"ota1_gain_db = {60 - k}\nota2_gain_db = {55 - k}\n" for k in range(8))
    g = ch.ota_gains(good)
    assert g[1][0] == 60 and g[1][7] == 53 and g[2][3] == 52
    # a level missing, or a value garbled, is refused
    with pytest.raises(ch.CharError):
        ch.ota_gains(good.replace("ota2_gain_db = 48\n", ""))
    with pytest.raises(ch.CharError):
        ch.ota_gains(good.replace("ota1_gain_db = 57", "ota1_gain_db = nan"))
