"""The model's parameters from the block runs (benches/char_int.sp, char_ota.sp, char_comp.sp and
noise.sp, run by benches/blockchar.py at the run's corner and sample). Product code: its tests
are in tests/test_modulator.py.

INT1 and INT2 (char_int): with x1, x2 the differential outputs in k1 a side (x / 2 / K1),
    x1[k+1] - x1[k] = q[k] / c + t(code[k]) - a1 y[k]      cycles 3-4 and 6-17
    x2[k] - x2[k-1] = b2 x1[k] - a2 y[k] + o2 + e on[k]    cycles 3-17; x1 at the end of phi1
                                                           of cycle k, x2 at the end of phi2;
                                                           e the test current's share (below)
both solved by least squares. q[k] is the test current's charge over a nominal packet (0 before
cycle 5, a quarter from cycle 6 on), so that 1 / c is its gain on x1: C_int1 as built over
nominal, the kit's capacitor corner and the extracted wiring together. The trim steps are
t(bit) - t(00000), read as int1_packet reads them (nominal C_int1, so in nA of the nominal full
scale).
"""
import math
import re

import numpy as np

from model import measure as m
from model import modulator as md

T_S = m.T_S
HPER = T_S / 2
# the pattern of benches/char_int.sp: cycles 2..17
CYCLES = range(3, 18)                       # INT2's fit
FIT1 = [3, 4] + list(range(6, 18))          # INT1's: cycle 5, where the test current rises, out
BS = {k: b for k, b in zip(range(2, 18), (0, 1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1))}
CODE_WINDOWS = ((3, 0), (6, 0), (8, 1), (10, 2), (12, 4), (14, 8), (16, -16))   # (cycle, code)
TEST_CURRENT = 22.5e-9                      # from the middle of cycle 5 on, A


def test_charge(k):
    """The test current's charge from x1's reading in cycle k to the next, in nominal packets."""
    return TEST_CURRENT / md.I_FS if k >= 6 else 0.0
OTA_LEVELS = (0.0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45)
# the largest residual of either fit, in k1 (0.11 mV a side, 0.18 nA a cycle); clean runs give
# 0.0002-0.001, a solver at too loose a tolerance 0.002-0.018 (docs/design-notes/model.md)
FIT_RESIDUAL = 0.002


class CharError(ValueError):
    """A block run whose output the model cannot take: the bench prints no figure."""


def figures(text, names):
    """The values printed as 'name = number' in an ngspice log, for each of names (the last one
    printed); a name missing or not a finite number is refused."""
    out = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if not hits:
            raise CharError(f"{name}: not printed")
        try:
            v = float(hits[-1])
        except ValueError as e:
            raise CharError(f"{name}: not a number: {hits[-1]!r}") from e
        if not math.isfinite(v):
            raise CharError(f"{name}: not finite")
        out[name] = v
    return out


def figure_list(text, name, count):
    """The values printed as 'name = number', in order; exactly count of them, each finite."""
    hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(hits) != count:
        raise CharError(f"{name}: {len(hits)} values printed, expected {count}")
    try:
        vals = [float(h) for h in hits]
    except ValueError as e:
        raise CharError(f"{name}: not a number among {hits}") from e
    if not all(math.isfinite(v) for v in vals):
        raise CharError(f"{name}: a value not finite")
    return vals


def x1_times():
    """End of phi1 of cycles 3..18 (60 ns before phi1 falls), as int1_packet reads x1."""
    return [k * T_S + HPER - 60e-9 for k in range(3, 19)]


def x2_times():
    """End of phi2 of cycles 2..17 (40 ns before phi2 falls)."""
    return [(k + 1) * T_S - 40e-9 for k in range(2, 18)]


def fit_integrators(x1d, x2d, bs=BS, windows=CODE_WINDOWS):
    """The two fits of the module's docstring.

    x1d: x1p - x1n (V) at the end of phi1 of cycles 3..18; x2d: x2p - x2n (V) at the end of
    phi2 of cycles 2..17. Returns a dict: a1, gain (1 / c), trim_na {code: nA}, b2, a2, o2 and
    the largest residual of each fit (in k1)."""
    x1 = np.asarray(x1d, float) / (2 * md.K1)
    x2 = np.asarray(x2d, float) / (2 * md.K1)
    ks = list(CYCLES)
    if len(x1) != len(ks) + 1 or len(x2) != len(ks) + 1:
        raise CharError(f"{len(x1)} x1 and {len(x2)} x2 samples, expected {len(ks) + 1} each")
    if not (np.all(np.isfinite(x1)) and np.all(np.isfinite(x2))):
        raise CharError("a sample is not finite")
    y = np.array([2.0 * bs[k] - 1.0 for k in ks])
    # INT1: unknowns a1, the input's gain, t(code) for each code (00000 in two windows)
    codes = sorted({c for _, c in windows}, key=lambda c: (c != 0, c))
    a = np.zeros((len(FIT1), 2 + len(codes)))
    for j, (k0, c) in enumerate(windows):
        for k in (k0, k0 + 1):
            a[FIT1.index(k), 2 + codes.index(c)] = 1.0
    rows = [ks.index(k) for k in FIT1]
    a[:, 0] = -y[rows]
    a[:, 1] = [test_charge(k) for k in FIT1]
    d1 = np.diff(x1)[rows]
    sol1, res1 = _solve(a, d1)
    # INT2: unknowns b2, a2, o2 and the test current's share; x1 at cycle k is x1[k - 3], every
    # cycle 3..17. INT2 samples x1 some 45 ns after its reading, and from cycle 6 on the test
    # current moves x1 in between (0.16 mV of the differential at 22.5 nA): a fourth column
    a = np.column_stack([x1[:-1], -y, np.ones(len(ks)), [1.0 if k >= 6 else 0.0 for k in ks]])
    d2 = np.diff(x2)
    sol2, res2 = _solve(a, d2)
    t_na = {c: sol1[2 + j] * md.I_FS * 1e9 for j, c in enumerate(codes)}
    return {"a1": sol1[0], "gain": sol1[1], "trim_na": t_na, "b2": sol2[0], "a2": sol2[1], "o2": sol2[2],
            "res1": res1, "res2": res2}


def _solve(a, d):
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise CharError("the fit's equations do not determine its unknowns")
    sol = np.linalg.lstsq(a, d, rcond=None)[0]
    return sol, float(np.abs(a @ sol - d).max())


def ota_gains(text):
    """Both OTAs' gains (dB) at OTA_LEVELS from char_ota's log: {1: [...], 2: [...]}."""
    return {o: figure_list(text, f"ota{o}_gain_db", len(OTA_LEVELS)) for o in (1, 2)}


def gain_table(gains):
    """An OTA's Gain from its gains (dB) at OTA_LEVELS."""
    return md.Gain(levels=OTA_LEVELS, gains_db=tuple(gains))

COMP_NAMES = ["thr_after1_mv", "thr_after0_mv", "pre_wrong"]
NOISE_NAMES = ["ota_capacitive_pa_rthz", "ota_sampled_pa_rthz", "ktc_dac_pa_rthz",
               "ktc_trim_pa_rthz", "in_pa_rthz"]


def check_fit(fit):
    """Refuse a fit whose residual is over FIT_RESIDUAL: the run is not the linear integrator
    (or the solver's tolerance, not the circuit, moved the charge)."""
    for key in ("res1", "res2"):
        if not fit[key] <= FIT_RESIDUAL:
            raise CharError(f"integrator fit residual {key} = {fit[key]:.4g} k1 (at most "
                            f"{FIT_RESIDUAL}): the block run is not the linear integrator")


def blocks(fit, ota_gains, comp_figs, noise_figs):
    """The model's parameters (model/modulator.py Blocks) from the fitted and printed figures.
    A fit whose residual is over FIT_RESIDUAL, or a comparator whose set-up strobes did not
    decide as set (+/-60 mV), is refused; Blocks refuses a ratio or trim step off by a factor
    1.5."""
    check_fit(fit)
    if comp_figs["pre_wrong"] != 0:
        raise CharError(f"{comp_figs['pre_wrong']:.0f} set-up strobes of char_comp decided "
                        "against their 60 mV")
    if not fit["gain"] > 0:
        raise CharError(f"the test current's gain on x1 is {fit['gain']:.4g}: not positive")
    cap_scale = 1.0 / fit["gain"]
    t = fit["trim_na"]
    steps = tuple(t[w] - t[0] for w in md.TRIM_WEIGHTS)
    after1, after0 = comp_figs["thr_after1_mv"] * 1e-3, comp_figs["thr_after0_mv"] * 1e-3
    try:
        return md.Blocks(
            cap_scale=cap_scale, a1=fit["a1"], trim_code0_na=t[0], trim_steps_na=steps,
            ota1=gain_table(ota_gains[1]), b2=fit["b2"], a2=fit["a2"], o2=fit["o2"],
            ota2=gain_table(ota_gains[2]),
            comp_offset_v=(after1 + after0) / 2, comp_hyst_v=(after0 - after1) / 2,
            noise_sampled=noise_figs["ota_sampled_pa_rthz"] * 1e-12,
            noise_ktc_dac=noise_figs["ktc_dac_pa_rthz"] * 1e-12,
            noise_ktc_trim=noise_figs["ktc_trim_pa_rthz"] * 1e-12,
            noise_capacitive=noise_figs["ota_capacitive_pa_rthz"] * 1e-12)
    except md.ModelError as e:
        raise CharError(str(e)) from e


def describe(b):
    """The parameters as 'name = value' lines for the bench's log (units in the names)."""
    lines = [("cap_scale", b.cap_scale), ("packet1_k1", b.a1), ("trim_code0_na", b.trim_code0_na)]
    lines += [(f"trim_step_t{k}_na", s) for k, s in enumerate(b.trim_steps_na)]
    lines += [("ota1_a0_db", b.ota1.gains_db[0]), ("ota1_swing_v", b.ota1.swing()),
              ("leak1", md.C_SW1 / md.C_INT1 / b.ota1.at(0)),
              ("gain_s2", b.b2), ("packet2_k1", b.a2), ("offset2_k1", b.o2),
              ("ota2_a0_db", b.ota2.gains_db[0]), ("ota2_swing_v", b.ota2.swing()),
              ("leak2", md.C_SW2 / md.C_INT2 / b.ota2.at(0)),
              ("comp_offset_mv", b.comp_offset_v * 1e3), ("comp_hyst_mv", b.comp_hyst_v * 1e3),
              ("noise_white_pa_rthz", 1e12 * math.sqrt(b.noise_sampled ** 2 + b.noise_ktc_dac ** 2
                                                       + b.noise_ktc_trim ** 2)),
              ("noise_capacitive_pa_rthz", b.noise_capacitive * 1e12)]
    return [f"{n} = {v:.6g}" for n, v in lines]
