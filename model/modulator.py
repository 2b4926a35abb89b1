"""Stiloop's modulator model: the loop of architecture section 1 with each measured non-ideality a
named parameter (architecture section 5). States in units of the nominal packet voltage a side,
k1 = Q_FS / C_int1 = 54.1 mV, so that the ideal parameters give the ideal loop of model/ideal.py:

    y[n]    = sgn(x2[n] - v_os + h y[n-1])                          comparator, offset, hysteresis
    x1[n+1] = clip1(p1 x1[n] + u[n] / c + t + e[n] - a1 y[n])       INT1: CT input, SC DAC, trim
    x2[n+1] = clip2(p2 x2[n] + b2 x1[n] - a2 y[n] + o2)             INT2: C_s2 sample, DAC2

    u = I_in / I_FS                input current in nominal full scales
    c                              the corner's MIM capacitance over typical: C_int1 takes the
                                   input charge, so the input's gain in x1 is 1 / c, while the
                                   packet a1 (DAC1 charge over C_int1) does not move with it
    a1                             DAC1's packet over C_int1, in k1 (ideal 1)
    t = I_trim(code) / I_FS        the trim current read as the int1 bench reads it (code 0 is
                                   the offset of the DAC and the switches; each bit its step)
    p = 1 - C_sw / (A C_int)       leak from the OTA's finite gain A at the output level (Schreier
                                   and Temes, section 4.2: the switched caps take C_sw x1/A a cycle)
    clip                           the integrator's output held within the OTA's swing (Malcovati
                                   et al., behavioural modelling of SC sigma-delta modulators)
    b2 = C_s2 / C_int2             INT2's sampling gain (ideal 0.5); a2 = DAC2's packet in k1
                                   (ideal g / k1 = 54 mV / 54.1 mV); o2 its offset a cycle
    e[n]                           input-referred current noise, from a seeded generator: the
                                   switched-capacitor terms (OTA noise sampled by C_sw, kT/C of
                                   DAC1 and the trim) white, the OTA's noise on the input
                                   capacitance rising with frequency, each at the noise bench's
                                   1 kHz density

INT2's own noise is shaped by the first integrator's gain and left out (under 1e-3 of INT1's
in the band). A window of N cycles is read as the step row reads the transistors:
I = I_FS (mean(y) + (x1[k0 + N] - x1[k0]) / N), nominal I_FS and C_int1.
"""
import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np

from model import measure as m

I_FS = m.I_FS                         # nominal feedback full scale, A
F_S = m.F_S
K1 = I_FS / F_S / m.C_INT1            # nominal packet voltage a side, V (54.09 mV)
C_SW1 = 586e-15 + 31 * 13.02e-15      # INT1's switched capacitance a side, F (DAC1 and trim)
C_INT1 = m.C_INT1
C_SW2 = 0.5e-12 + 90e-15              # INT2's: C_s2 and C_r2
C_INT2 = 1e-12
TRIM_WEIGHTS = (1, 2, 4, 8, -16)      # t0..t4, two's complement
NOMINAL = {"cap_scale": 1.0, "a1": 1.0, "b2": 0.5, "a2": 1.0}   # the ratios' ideal values


class ModelError(ValueError):
    """A parameter set that the model refuses."""


@dataclass(frozen=True)
class Gain:
    """An OTA's DC gain (dB) at output levels a side (V, rising from 0), and its swing: the level
    a side at which the gain has fallen 20 dB below its value at zero, or the last level swept."""
    levels: tuple = (0.0, 1.0)
    gains_db: tuple = (200.0, 200.0)

    def __post_init__(self):
        lv, g = np.asarray(self.levels, float), np.asarray(self.gains_db, float)
        if len(lv) < 2 or len(lv) != len(g) or lv[0] != 0 or np.any(np.diff(lv) <= 0):
            raise ModelError(f"gain table: levels {self.levels} must rise from 0, one gain each")
        if not np.all(np.isfinite(g)):
            raise ModelError(f"gain table: gains {self.gains_db} not finite")

    def swing(self):
        lv, g = np.asarray(self.levels, float), np.asarray(self.gains_db, float)
        floor = g[0] - 20.0
        for k in range(1, len(lv)):
            if g[k] < floor:
                frac = (g[k - 1] - floor) / (g[k - 1] - g[k])
                return float(lv[k - 1] + (lv[k] - lv[k - 1]) * frac)
        return float(lv[-1])

    def at(self, v):
        """The linear gain at the output level |v| a side (interpolated in dB)."""
        return 10.0 ** (np.interp(abs(v), self.levels, self.gains_db) / 20.0)


def leak(a, c_sw, c_int):
    """The integrator's pole p = 1 - C_sw / (A C_int) for a linear gain A."""
    return 1.0 - c_sw / (a * c_int)


@dataclass(frozen=True)
class Blocks:
    """The measured parameters of one corner (and sample); the defaults are the ideal loop."""
    cap_scale: float = 1.0                  # c: MIM capacitance over typical
    a1: float = 1.0                         # DAC1 packet over C_int1, in k1
    trim_code0_na: float = 0.0              # trim current at code 00000 (offset), nA
    trim_steps_na: tuple = (1.0, 2.0, 4.0, 8.0, -16.0)   # each bit's step t0..t4, nA
    ota1: Gain = field(default_factory=Gain)
    b2: float = 0.5                         # C_s2 / C_int2
    a2: float = 1.0                         # DAC2 packet, in k1
    o2: float = 0.0                         # INT2 offset a cycle, in k1
    ota2: Gain = field(default_factory=Gain)
    comp_offset_v: float = 0.0              # comparator threshold (differential input), V
    comp_hyst_v: float = 0.0                # half the threshold's shift with the last decision, V
    noise_sampled: float = 0.0              # OTA1 noise sampled by C_sw, A/rtHz (white)
    noise_ktc_dac: float = 0.0              # DAC1 kT/C, A/rtHz (white)
    noise_ktc_trim: float = 0.0             # trim kT/C, A/rtHz (white)
    noise_capacitive: float = 0.0           # OTA1 noise on the input capacitance at 1 kHz, A/rtHz

    def __post_init__(self):
        for name, ideal in NOMINAL.items():
            v = getattr(self, name)
            if not (math.isfinite(v) and 0.5 < v / ideal < 1.5):
                raise ModelError(f"{name} = {v}: not within a factor 1.5 of its ideal {ideal}")
        if len(self.trim_steps_na) != 5:
            raise ModelError(f"trim steps: {len(self.trim_steps_na)} values, five bits")
        for name in ("trim_code0_na", "o2", "comp_offset_v", "comp_hyst_v", "noise_sampled",
                     "noise_ktc_dac", "noise_ktc_trim", "noise_capacitive"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} not finite")
        for w, s in zip(TRIM_WEIGHTS, self.trim_steps_na):
            if not (math.isfinite(s) and 0.5 < s / w < 1.5):
                raise ModelError(f"trim step {s} nA for weight {w}: not within a factor 1.5")
        if min(self.noise_sampled, self.noise_ktc_dac, self.noise_ktc_trim,
               self.noise_capacitive) < 0:
            raise ModelError("a noise density below zero")

    def trim_na(self, code):
        """The trim current (nA) at a two's-complement code from -16 to 15."""
        if not -16 <= code <= 15:
            raise ModelError(f"trim code {code} outside -16..15")
        bits = [(code >> k) & 1 for k in range(5)]
        return self.trim_code0_na + sum(b * s for b, s in zip(bits, self.trim_steps_na))


IDEAL = Blocks()


def quantise(x2, y_last, v_os=0.0, h=0.0):
    """The comparator: +1 for x2 - v_os + h y_last >= 0, else -1 (x2, v_os and h in one unit):
    it moves away from its last decision only past v_os -/+ h."""
    return 1.0 if x2 - v_os + h * y_last >= 0 else -1.0


def noise(blocks, n, seed):
    """n cycles of the input-referred noise current, A: the white terms and the capacitive term
    (a first difference of white noise, scaled to its density at 1 kHz), from one seeded
    generator. A one-sided density S of a white sequence at f_s has sigma S sqrt(f_s / 2)."""
    rng = np.random.default_rng(seed)
    white = math.sqrt(blocks.noise_sampled ** 2 + blocks.noise_ktc_dac ** 2 +
                      blocks.noise_ktc_trim ** 2)
    e = white * math.sqrt(F_S / 2) * rng.standard_normal(n)
    w = rng.standard_normal(n + 1)
    d1k = 2.0 * math.sin(math.pi * 1e3 / F_S)          # |1 - z^-1| at 1 kHz
    e += blocks.noise_capacitive * math.sqrt(F_S / 2) * np.diff(w) / d1k
    return e


class Modulator:
    """The loop one cycle at a time, for a controller that sets the trim code and resets the
    modulator between cycles (the cal bench). Its noise is the seeded sequence of noise() for
    n cycles, so that run() over the same inputs gives the same bits."""

    def __init__(self, blocks, n, seed=1, x1=0.0, x2=0.0, y_last=-1.0):
        b = self.b = blocks
        self.e = noise(b, n, seed) / I_FS / b.cap_scale
        self.k = 0
        self.s1, self.s2 = b.ota1.swing() / K1, b.ota2.swing() / K1
        self.r1, self.r2 = C_SW1 / C_INT1, C_SW2 / C_INT2
        self.v_os, self.h = b.comp_offset_v / (2 * K1), b.comp_hyst_v / (2 * K1)  # in k1
        self.x1, self.x2, self.y = x1, x2, y_last

    def reset(self):
        """The modulator's reset: both integrators held at zero and bs at 0 (y = -1); the
        cycle's noise sample is used up."""
        self._take_noise()
        self.x1, self.x2, self.y = 0.0, 0.0, -1.0

    def _take_noise(self):
        if self.k >= len(self.e):
            raise ModelError(f"cycle {self.k}: past the {len(self.e)} cycles of noise drawn")
        self.k += 1
        return self.e[self.k - 1]

    def step(self, i_in, code=0):
        """One cycle with the input current i_in (A) at a trim code; returns y (+1: bs = 1)."""
        b = self.b
        e = self._take_noise()
        x1, x2 = self.x1, self.x2
        y = self.y = quantise(x2, self.y, self.v_os, self.h)
        p1 = 1.0 - self.r1 / b.ota1.at(x1 * K1)
        p2 = 1.0 - self.r2 / b.ota2.at(x2 * K1)
        u = i_in / I_FS / b.cap_scale
        t = b.trim_na(code) * 1e-9 / I_FS
        self.x1 = min(max(p1 * x1 + u + t + e - b.a1 * y, -self.s1), self.s1)
        self.x2 = min(max(p2 * x2 + b.b2 * x1 - b.a2 * y + b.o2, -self.s2), self.s2)
        return y


def run(blocks, i_in, code=0, seed=1, x1=0.0, x2=0.0, y_last=-1.0):
    """Run the loop over the input currents i_in (A, one a cycle) at a trim code.

    Returns (y, x1s, x2s): y[n] the decisions, x1s[n] and x2s[n] the states before cycle n, with
    one more state at the end (len(i_in) + 1), so that a window k0..k0+N-1 reads x1s[k0] and
    x1s[k0 + N].
    """
    i_in = np.asarray(i_in, dtype=float)
    n = len(i_in)
    mod = Modulator(blocks, n, seed, x1, x2, y_last)
    ys = np.empty(n)
    x1s = np.empty(n + 1)
    x2s = np.empty(n + 1)
    for k in range(n):
        x1s[k], x2s[k] = mod.x1, mod.x2
        ys[k] = mod.step(i_in[k], code)
    x1s[n], x2s[n] = mod.x1, mod.x2
    return ys, x1s, x2s


def reading(y, x1s, k0, n):
    """The window reading of cycles k0..k0+n-1, A (the step and offset rows' formula)."""
    if k0 < 0 or k0 + n > len(y) or k0 + n >= len(x1s):
        raise ModelError(f"window {k0}..{k0 + n - 1} outside the run of {len(y)} cycles")
    return I_FS * (float(np.mean(y[k0:k0 + n])) + (x1s[k0 + n] - x1s[k0]) / n)


def step_na(blocks, windows=((12, 32), (44, 200)), step=60e-9, code=0, seed=1):
    """The 60 nA step as the step bench reads the transistors: zero input, the step at the start
    of the second window's first cycle (the transistors' step rises 100 ns after mid-phi1 of
    it); returns (step, zero reading, step reading), nA."""
    (k1, n1), (k2, n2) = windows
    i_in = np.zeros(k2 + n2 + 1)
    i_in[k2:] = step
    y, x1s, _ = run(blocks, i_in, code=code, seed=seed)
    i0, i1 = reading(y, x1s, k1, n1), reading(y, x1s, k2, n2)
    return (i1 - i0) * 1e9, i0 * 1e9, i1 * 1e9


def sndr(blocks, dbfs=-6.0, f0=984.375, n=16384, settle=1024, code=0, seed=1,
         f_lo=800.0, f_hi=1200.0):
    """SNDR (dB) of a tone at f0 (coherent over n points) at dbfs of the nominal full scale, over
    f_lo..f_hi, Hann window (model/measure.py sndr_db); the record starts after settle cycles."""
    amp = 10 ** (dbfs / 20.0) * I_FS
    k = np.arange(settle + n)
    i_in = amp * np.sin(2 * np.pi * f0 / F_S * k)
    y, x1s, x2s = run(blocks, i_in, code=code, seed=seed)
    return m.sndr_db(y[settle:], F_S, f0, f_lo, f_hi), y, x1s, x2s


def to_dict(blocks):
    """The parameters as plain numbers and lists (JSON), for a process that runs the model."""
    return asdict(blocks)


def from_dict(d):
    """Blocks from to_dict()'s form; a missing, unknown or bad parameter raises ModelError."""
    try:
        kw = dict(d)
        for ota in ("ota1", "ota2"):
            g = kw[ota]
            kw[ota] = Gain(levels=tuple(g["levels"]), gains_db=tuple(g["gains_db"]))
        kw["trim_steps_na"] = tuple(kw["trim_steps_na"])
        return Blocks(**kw)
    except (KeyError, TypeError) as e:
        raise ModelError(f"parameter set: {e!r}") from e


def with_ideal(**kw):
    """The ideal parameters with some replaced (for tests and what-ifs)."""
    return replace(IDEAL, **kw)
