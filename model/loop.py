"""Stiloop's loop, one cycle at a time, for the calibration controller's bench (architecture,
sections 1 and 4). Currents in nA; states in full-scale packets.

    u[n]    = (I_in[n] + I_off + e[n]) / I_FS        (detector, offset plus dark current, noise)
    t       = trim(code) / I_FS                      (the code's current, from the trim table)
    y[n]    = sgn(x2[n])                             bs = 1 for y = +1 (a packet removed)
    x1[n+1] = x1[n] + u[n] + t - y[n]                (INT1)
    x2[n+1] = x2[n] + 0.5 * (x1[n] - 2 * y[n])       (INT2)

e[n] is white input noise, nA rms a cycle, from a generator with a fixed seed. During the
modulator's reset both states are held at zero and bs at 0, as the circuit holds them.

The trim table gives the current of each code word, indexed by the 5-bit word as the port
carries it (two's complement: bit 4 weighs -16 units), built from the five bit steps and the
current of code 0 (int1_packet measures exactly these six figures). The window reading, the
sweep and the worst step below are measurement code, tested in tests/test_loop.py.
"""
import numpy as np

from model.ideal import sgn

I_FS_NA = 90.0                                  # feedback full scale, nA (C_dac V_ref f_s)
NOMINAL_STEPS_NA = (1.0, 2.0, 4.0, 8.0, -16.0)  # bits t0..t4, 1 nA a unit


def signed(word):
    """The trim port's 5-bit word (0..31) as its two's-complement code, -16..15."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word <= 31:
        raise ValueError(f"trim word {word!r}: not a 5-bit integer")
    return int(word) - 32 if word & 0x10 else int(word)


def word(code):
    """The 5-bit word of a two's-complement code, -16..15."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -16 <= code <= 15:
        raise ValueError(f"trim code {code!r}: outside -16..15")
    return int(code) & 0x1F


def trim_table(steps_na=NOMINAL_STEPS_NA, code0_na=0.0):
    """Current of every trim word 0..31, nA: code 0's current plus the steps of the bits set."""
    steps = [float(s) for s in steps_na]
    if len(steps) != 5 or not all(np.isfinite(steps)) or not np.isfinite(code0_na):
        raise ValueError(f"trim steps {steps_na!r}: need five finite bit steps t0..t4")
    return [code0_na + sum(s for k, s in enumerate(steps) if w >> k & 1) for w in range(32)]


class Loop:
    """The double-integration loop with an offset, a trim table and seeded input noise."""

    def __init__(self, offset_na, table_na=None, i_fs_na=I_FS_NA, noise_na=0.0, seed=1):
        self.table = list(trim_table() if table_na is None else table_na)
        if len(self.table) != 32:
            raise ValueError(f"trim table of {len(self.table)} entries, need 32")
        if not i_fs_na > 0:
            raise ValueError(f"full scale {i_fs_na!r} nA: must be positive")
        self.offset = float(offset_na)
        self.i_fs = float(i_fs_na)
        self.noise = float(noise_na)
        self.rng = np.random.default_rng(seed)
        self.reset()

    def reset(self):
        """The modulator's reset: both integrators at zero."""
        self.x1 = 0.0
        self.x2 = 0.0

    def step(self, trim_word, i_in_na=0.0):
        """One cycle at the trim word and input current; returns bs (1 = a packet removed)."""
        e = self.rng.normal(0.0, self.noise) if self.noise > 0 else 0.0
        u = (i_in_na + self.offset + e) / self.i_fs
        t = self.table[trim_word] / self.i_fs
        y = sgn(self.x2)
        self.x1, self.x2 = self.x1 + u + t - y, self.x2 + 0.5 * (self.x1 - 2.0 * y)
        return 1 if y > 0 else 0


def window_na(bits, x1_start, x1_end, i_fs_na=I_FS_NA):
    """Net input current over a window of bits, nA: I_FS (mean(y) + (x1_end - x1_start) / N).

    The loop's charge balance over N cycles, sum(u + t) = sum(y) + x1_end - x1_start: the
    step and offset rows' reading (architecture, section 1) in the model's units.
    """
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise ValueError("empty or ragged bit window")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits other than 0 and 1 in the window")
    if not (np.isfinite(x1_start) and np.isfinite(x1_end)):
        raise ValueError("INT1 state not finite")
    y = 2.0 * b - 1.0
    return i_fs_na * (y.mean() + (x1_end - x1_start) / b.size)


def read_code(loop, trim_word, settle=16, n=448):
    """The loop's net current at one trim word: settle, then a window reading of n cycles."""
    loop.reset()
    for _ in range(settle):
        loop.step(trim_word)
    x1_start = loop.x1
    bits = [loop.step(trim_word) for _ in range(n)]
    return window_na(bits, x1_start, loop.x1, loop.i_fs)


def sweep(loop, settle=16, n=448):
    """Reading of every code in rising order -16..15 (the R2 sweep), nA."""
    return [read_code(loop, word(c), settle, n) for c in range(-16, 16)]


def least_step(readings):
    """The smallest rise between neighbouring codes of a sweep: (index of the upper code, nA)."""
    r = np.asarray(readings, dtype=float)
    if r.ndim != 1 or r.size < 2 or not np.all(np.isfinite(r)):
        raise ValueError("a sweep needs two or more finite readings")
    d = np.diff(r)
    k = int(np.argmin(d))
    return k + 1, float(d[k])
