"""Stiloop's measurement code: the window reading of the step and offset rows, a windowed SNDR,
and the reading of a bench's waveform file. Product code, with its tests in tests/test_measure.py.

Window reading (architecture, section 1): over N cycles,

    I = I_FS * mean(y) + C_int1 * (v1(end) - v1(start)) / (N * T_s)

with y = +1 for bs = 1 (a packet removed) and v1 one side of INT1's output, signed so that a
positive input reads positive: the charge that the packets did not balance is still on C_int1.
"""
import math

import numpy as np

I_FS = 90e-9          # feedback full scale, A (C_dac * V_ref * f_s)
C_INT1 = 6.5e-12      # first integrator capacitor, F a side
F_S = 256e3           # sample rate, Hz
T_S = 1.0 / F_S
MAX_RUN = 32          # longest run of equal bits that a working loop makes at up to 0.67 FS


class StreamError(ValueError):
    """A waveform or bitstream that the measurement must refuse."""


def read_columns(path, ncols):
    """Read a whitespace table of exactly ncols numeric columns (ngspice wrdata); refuse any other."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise StreamError(f"{path}: cannot read: {e}") from e
    rows = []
    for lineno, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != ncols:
            raise StreamError(f"{path}:{lineno}: {len(fields)} columns, expected {ncols}")
        try:
            row = [float(v) for v in fields]
        except ValueError as e:
            raise StreamError(f"{path}:{lineno}: not a number: {line.strip()!r}") from e
        if not all(math.isfinite(v) for v in row):
            raise StreamError(f"{path}:{lineno}: not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise StreamError(f"{path}: {len(rows)} rows, no waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StreamError(f"{path}: time does not rise")
    return data


def read_wrdata(path, names):
    """Read ngspice's wrdata output of the vectors named (each written as a time, value pair).

    Returns (t, {name: values}). Every pair must carry the same time column.
    """
    data = read_columns(path, 2 * len(names))
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], t, rtol=0, atol=1e-15):
            raise StreamError(f"{path}: vector {names[k]} has another time column")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def sample(t, v, times):
    """Values of the waveform (t, v) at the given times, linearly interpolated; inside t only."""
    times = np.asarray(times, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise StreamError(f"sample times {times.min():.4g}..{times.max():.4g} s outside the "
                          f"waveform {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, v)


def first_rising(t, v, level, starts, width):
    """For each start time, the first time in [start, start + width] at which the waveform (t, v)
    rises through level, linearly interpolated between the time points around it: the moment a
    strobe's edge crosses the logic threshold. A window with no rising crossing, or outside the
    waveform, is refused."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    out = []
    for ta in starts:
        tb = ta + width
        if ta < t[0] or tb > t[-1]:
            raise StreamError(f"edge window {ta:.6g}..{tb:.6g} s outside the waveform "
                              f"{t[0]:.6g}..{t[-1]:.6g} s")
        i0 = max(int(np.searchsorted(t, ta, side="right")) - 1, 0)
        i1 = int(np.searchsorted(t, tb, side="left"))
        seg_t, seg_v = t[i0:i1 + 1], v[i0:i1 + 1]
        up = np.nonzero((seg_v[:-1] < level) & (seg_v[1:] >= level))[0]
        hits = [seg_t[j] + (level - seg_v[j]) * (seg_t[j + 1] - seg_t[j]) / (seg_v[j + 1] - seg_v[j])
                for j in up]
        hits = [h for h in hits if ta <= h <= tb]
        if not hits:
            raise StreamError(f"no rising crossing of {level:.4g} in {ta:.6g}..{tb:.6g} s")
        out.append(hits[0])
    return np.array(out)


def average(t, v, ta, tb):
    """Time average of the waveform (t, v) from ta to tb (trapezoidal, ends interpolated)."""
    if not tb > ta:
        raise StreamError(f"empty averaging interval {ta:.4g}..{tb:.4g} s")
    va, vb = sample(t, v, [ta, tb])
    inside = (t > ta) & (t < tb)
    ts = np.concatenate(([ta], t[inside], [tb]))
    vs = np.concatenate(([va], np.asarray(v)[inside], [vb]))
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2.0 / (tb - ta))


def peak_abs(t, v, ta, tb):
    """The largest |v| of the waveform (t, v) over every time point from ta to tb, the two ends
    interpolated: a glitch between the instants that a bench samples counts. An empty interval,
    one outside the waveform, or a value that is not finite inside it is refused."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not tb > ta:
        raise StreamError(f"empty interval {ta:.4g}..{tb:.4g} s")
    ends = sample(t, v, [ta, tb])
    inside = np.concatenate((ends, v[(t > ta) & (t < tb)]))
    if not np.all(np.isfinite(inside)):
        raise StreamError(f"a value that is not finite in {ta:.4g}..{tb:.4g} s")
    return float(np.abs(inside).max())


def cm_error(t, vp, vn, vref, ta, tb, ends):
    """A differential output's common-mode error against its reference, (vp + vn) / 2 - vref:
    (the largest |error| over every time point from ta to tb, the largest |error| at the
    instants ends), in V. The first is the cm rows' figure (the largest error from cycle 16 to
    32); the second, at the phase ends, is printed beside it. ends must lie in ta..tb."""
    ends = np.asarray(ends, dtype=float)
    if ends.size == 0 or ends.min() < ta or ends.max() > tb:
        raise StreamError(f"phase ends outside the interval {ta:.4g}..{tb:.4g} s, or none")
    err = (np.asarray(vp, dtype=float) + np.asarray(vn, dtype=float)) / 2.0 - np.asarray(vref, dtype=float)
    return peak_abs(t, err, ta, tb), float(np.abs(sample(t, err, ends)).max())


def bits_from_levels(v, vdd):
    """Logic levels to bits (1 above vdd/2); a level stuck between the rails is refused."""
    v = np.asarray(v, dtype=float)
    mid = np.abs(v - vdd / 2.0) < 0.2 * vdd
    if np.any(mid):
        raise StreamError(f"{int(mid.sum())} bit samples within 20% of vdd/2: no logic level")
    return (v > vdd / 2.0).astype(int)


def longest_run(bits):
    """Length of the longest run of equal values."""
    best = run = 1
    for a, b in zip(bits[:-1], bits[1:]):
        run = run + 1 if a == b else 1
        best = max(best, run)
    return best if len(bits) else 0


def check_feedback(bits, max_run=MAX_RUN):
    """Refuse a stream that no working loop makes: a loop with its feedback sign swapped, or one
    that has clipped, integrates away and gives one value for ever."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise StreamError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise StreamError("bitstream values other than 0 and 1")
    run = longest_run(bits)
    if run > max_run or (len(bits) >= 8 and run == len(bits)):
        raise StreamError(f"{run} equal bits in a row (at most {max_run} in a working loop): "
                          "the loop is not in feedback")


def decision_error_mask(x2, bits, bits_late, margin=0.05):
    """For each cycle, whether its bit is one that no working quantiser gives: the decision
    differs from the sign of x2 (INT2's differential output just before the strobe) by more than
    margin volts, or the bit read late in the cycle (before the next strobe) differs from the one
    read at mid-phi1, so that the DACs saw two decisions in one cycle. A simulation that makes
    such cycles has not resolved the comparator's regeneration, and its reading is refused by the
    benches. bits: 1 = x2 was positive (bs = 1 removes a packet)."""
    x2, bits, bits_late = (np.asarray(a) for a in (x2, bits, bits_late))
    if not len(x2) == len(bits) == len(bits_late) or len(bits) == 0:
        raise StreamError("decision check: unequal or empty inputs")
    wrong = (np.abs(x2) > margin) & (bits != (x2 > 0))
    return wrong | (bits != bits_late)


def decision_errors(x2, bits, bits_late, margin=0.05):
    """The count of cycles that decision_error_mask marks."""
    return int(np.sum(decision_error_mask(x2, bits, bits_late, margin)))


def window_reading(bits, v1_start, v1_end, i_fs=I_FS, c_int1=C_INT1, t_s=T_S):
    """The input current over a window of N = len(bits) cycles, in A.

    bits: the N decisions (1 = a packet removed); v1_start, v1_end: one side of INT1's output at
    the same point of the cycle at the window's two ends, signed so that a positive input
    raises it.
    """
    bits = np.asarray(bits)
    check_feedback(bits)
    n = len(bits)
    y = 2.0 * bits - 1.0
    return i_fs * float(np.mean(y)) + c_int1 * (v1_end - v1_start) / (n * t_s)


def larger_magnitude(a, b):
    """The one of two readings that lies further from zero (the worse one for an offset row)."""
    return a if abs(a) >= abs(b) else b


def sndr_db(y, fs, f0, f_lo, f_hi, window="hann"):
    """SNDR of the stream y in the band f_lo..f_hi, for a coherent tone at f0, in dB.

    The stream is windowed (Hann unless window="rect") since even a coherent tone leaves the
    shaped noise to leak into the band through a rectangular window. Signal: the tone's bin and
    its two neighbours; noise and distortion: every other bin of the band, DC and its neighbour
    excluded.
    """
    y = np.asarray(y, dtype=float)
    n = len(y)
    cycles = f0 * n / fs
    k0 = int(round(cycles))
    if abs(cycles - k0) > 1e-6:
        raise StreamError(f"tone at {f0} Hz is not coherent over {n} points ({cycles:.4f} cycles)")
    if window == "hann":
        w = np.hanning(n + 1)[:n]
    elif window == "rect":
        w = np.ones(n)
    else:
        raise ValueError(f"unknown window {window!r}")
    p = np.abs(np.fft.rfft((y - np.mean(y)) * w)) ** 2
    k_lo = max(int(math.ceil(f_lo * n / fs)), 2)
    k_hi = int(math.floor(f_hi * n / fs))
    if not k_lo + 1 <= k0 <= k_hi - 1:
        raise StreamError(f"tone bin {k0} is not inside the band bins {k_lo}..{k_hi}")
    band = np.arange(k_lo, k_hi + 1)
    sig = np.isin(band, [k0 - 1, k0, k0 + 1])
    ps = p[band[sig]].sum()
    pn = p[band[~sig]].sum()
    if pn <= 0:
        raise StreamError("no noise in the band: not a quantised stream")
    return 10.0 * math.log10(ps / pn)


def read_row_values(path, row):
    """The values of one row from a signoff values.csv (columns row,where,value,unit,netlist), as
    a list of (where, value). A missing file, a missing column, a value that is not a finite
    number or a row with no value is refused."""
    import csv
    try:
        with open(path, newline="") as f:
            records = list(csv.DictReader(f))
    except OSError as e:
        raise StreamError(f"{path}: cannot read: {e}") from e
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise StreamError(f"{path}: not a values table with row, where and value columns")
    out = []
    for r in records:
        if r["row"] != row:
            continue
        try:
            v = float(r["value"])
        except (TypeError, ValueError) as e:
            raise StreamError(f"{path}: {row} at {r['where']}: not a number: {r['value']!r}") from e
        if not math.isfinite(v):
            raise StreamError(f"{path}: {row} at {r['where']}: not finite")
        out.append((r["where"], v))
    if not out:
        raise StreamError(f"{path}: no value of row {row}")
    return out


def spread(values, lo, hi):
    """Mean, sample sigma, the worst value (the least margin to either limit) and the values
    outside lo..hi of a list of (where, value); at least two values."""
    if len(values) < 2:
        raise StreamError(f"{len(values)} values: a spread needs two or more")
    v = np.array([x for _, x in values])
    margin = np.minimum(v - lo, hi - v)
    worst = values[int(np.argmin(margin))]
    fails = [(w, x) for w, x in values if not lo <= x <= hi]
    return float(v.mean()), float(v.std(ddof=1)), worst, fails
