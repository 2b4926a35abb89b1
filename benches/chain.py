"""A long whole-circuit transient as a chain of pieces, each started from the last accepted state
of the one before (design review L1).

Why: when a Newton solve fails, ngspice 45 cuts the step and retries from the failed iterate, not
from the last accepted solution; the kit's compiled PSP model reads that wild iterate as it is,
so every retry fails and a long switched-capacitor run ends with 'timestep too small'. A fresh
ngspice started from the last accepted node voltages does not carry the wild iterate.

Each piece saves every node and writes a raw file; the next piece sets .ic on every circuit node
(without uic, so the operating point solves the model-internal nodes, which .ic cannot address),
with the sources re-timed to its start (benches/harness.py). A piece that stops (or reaches its
count of time points) is restarted from its own last accepted point: on the main setting again
when it got at least a cycle further, else on the next setting of the rotation, for a short
stretch. A run fails, with no figure, after STALLS restarts in a row that advance less than
MIN_ADVANCE each, or after more restarts than its length allows. Only the probe waveforms of
each piece are kept; its raw file is deleted once its last row is read.
"""
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import harness  # noqa: E402
from model import measure as m  # noqa: E402

# Solver settings: (tag, options, largest time step). The chain runs on MAIN; a piece that stops
# is restarted from its last accepted point on MAIN again (a fresh start does not carry the wild
# iterate, and usually passes), and a restart that stops again within a cycle moves on through
# ROTATION, for a short piece, then back to MAIN.
# Why trtol and chgtol: at the default trtol (7) the trapezoidal solver crossed the comparator's
# regeneration (a few hundred ps, on nodes of a few fF) in one step of about 0.7 ns and took, or
# flipped at the precharge, decisions that no working StrongARM takes (37 of 264 cycles of a step
# run at tt_1p20V_27C). At trtol 1 with the default charge tolerance (1e-14 C) the same slip came
# back now and then at ff_1p32V_m40C (32 flagged cycles in the 244 of a step run). With chgtol at
# 1 fC the local truncation error of those few-fF nodes bounds the step itself. The agreement run
# (loop.py agreement, make agreement: MAIN's bits against TIGHT's on 16 cycles drawn with a fixed
# seed at tt_1p20V_27C and ff_1p32V_m40C) decided trtol: at trtol 3 two decisions of 48 at
# typical differed from TIGHT's (inputs of -0.8 and -1.3 mV at the comparator's gates decided 1)
# and the step's run at fast-cold was flagged once in 116 cycles; at trtol 2 none of 96 differed
# and none was flagged, for about a fifth more CPU than trtol 3 (docs/design-notes/benches.md
# section 10).
# abstol=1e-10 (100 pA, against the default 1 pA) on every setting: the branch currents of the
# reference and level sources settle at tens of pA with a few pA of step-to-step noise from the
# PSP evaluations, so at 1 pA their Newton test failed for whole phases (29 iterations a point,
# 1.4 ns steps: 3.9 s of CPU a simulated us at ss_1p08V_85C and ff_1p32V_m40C, against 1.1-1.2
# with it). Node voltages keep their own tests (vntol, reltol); the power bench's source currents
# are tens of uA, far above it (docs/design-notes/benches.md section 6).
# Backward Euler (gear of order 1) crawled for minutes on two restart states that trapezoidal
# passed in 4 s, so it is not in the rotation.
MAIN = ("trap", "method=trap klu trtol=2 abstol=1e-10 chgtol=1e-15", 200e-9)
ROTATION = [
    ("trap_fine", "method=trap klu trtol=1 abstol=1e-10 chgtol=1e-15", 20e-9),
    ("trap_tight", "method=trap klu trtol=1 abstol=1e-10 chgtol=1e-15 reltol=3e-4", 200e-9),
    ("gear", "method=gear trtol=1 abstol=1e-10 chgtol=1e-15 reltol=1e-4 sparse", 200e-9),
]
SOLVERS = [MAIN] + ROTATION   # the rotation after a stop, MAIN first
# The one setting on which a flagged stretch is run again (a decision against INT2's output at
# the comparator's gates, or a latch that flipped after deciding: section 8 of
# docs/design-notes/benches.md): trtol 1 and chgtol 1 fC, the tightest that ran a whole piece in
# the measurements of section 10, over three cycles, from the cycle before the flagged one through
# it and into the next. What it gives is kept: a decision still wrong there stays in the
# waveform, and a window that holds it is refused by the bench. No other setting is tried, so no
# setting is ever chosen by the bit it gives.
TIGHT = ("trap_tight_chg", "method=trap klu trtol=1 abstol=1e-10 chgtol=1e-15", 200e-9)
PIECE = 40e-6          # longest piece (about 60 MB of raw file for the whole circuit)
RESTART_PIECE = 2 * harness.T_S   # a restart on another setting runs two cycles
GUARD_PIECE = 3 * harness.T_S     # a step back over a wrong decision runs three cycles
# A piece is also bounded by its count of accepted time points (ngspice's 'stop after'): a
# normal 40 us piece takes about 2,000-4,000 at trtol=1, while a restart that crawled (about 22
# Newton iterations a point, a 2-cycle piece still running after 10 minutes) took 3,000 points
# for 5.5 us. A piece that reaches its count ends there and the chain goes on from its last
# point, as after a stop.
POINTS = 10000
RESTART_POINTS = 3000
MIN_ADVANCE = 0.1e-6   # a piece that advances less than this is a stall
STALLS = 8             # stalls in a row (twice round the rotation) end the run
RESTARTS_PER_US = 0.2  # at most one restart for each 5 us of the run, plus 8
TSTEP = 2e-9


class ChainError(RuntimeError):
    """A chained transient that could not be completed: the bench prints no figure."""


def _read_raw(path):
    """The variable names and the rows of an ngspice binary raw file (real data), [names], array
    (rows x variables). A file with no data or a truncated header is refused."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise ChainError(f"{path}: cannot read: {e}") from e
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise ChainError(f"{path}: no binary section: not an ngspice raw file")
    head = blob[:mark].decode("latin-1")
    mv = re.search(r"No\. Variables:\s*(\d+)", head)
    if not mv or "Variables:\n" not in head:
        raise ChainError(f"{path}: no variable count in the header")
    nvar = int(mv.group(1))
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        f = line.split()
        if len(f) >= 3 and f[0].isdigit():
            names.append(f[1])
    if len(names) != nvar or names[0] != "time":
        raise ChainError(f"{path}: {len(names)} variable names for {nvar} variables")
    data = blob[mark + len(b"Binary:\n"):]
    npts = len(data) // (8 * nvar)
    if npts < 1:
        raise ChainError(f"{path}: no time point")
    rows = np.frombuffer(data, dtype="<f8", count=npts * nvar).reshape(npts, nvar)
    return names, rows


def _row(names, row, path):
    if not np.all(np.isfinite(row)):
        raise ChainError(f"{path}: a non-finite row")
    return dict(zip(names, row.tolist())), float(row[0])


def read_raw_last(path):
    """The names and last row of an ngspice binary raw file (real data): ({name: value}, t_last).

    A file with no data, a truncated header or a non-finite last row is refused.
    """
    names, rows = _read_raw(path)
    return _row(names, rows[-1], path)


def read_raw_at(path, t_at):
    """The last row of a raw file at or before t_at (the file's own time): ({name: value}, t)."""
    names, rows = _read_raw(path)
    k = int(np.searchsorted(rows[:, 0], t_at, side="right")) - 1
    if k < 0:
        raise ChainError(f"{path}: no time point at or before {t_at:.6g} s")
    return _row(names, rows[k], path)


def ic_lines(state, driven):
    """.ic lines for every circuit node of a raw file's row: voltages only, no model-internal
    node (a name with '#'), no node that an ideal source holds alone."""
    skip = set(driven) | {"0", "gnd"}
    pairs = []
    for name, val in state.items():
        if name == "time" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node in skip or "(" in node:
            continue
        pairs.append(f"v({node})={val:.9g}")
    if not pairs:
        raise ChainError("no node voltage in the saved state")
    return [".ic " + " ".join(pairs[k:k + 16]) for k in range(0, len(pairs), 16)]


def join(pieces):
    """Join the probe waveforms of the pieces, [(t0, t, {name: v})], in absolute time; a point
    at or before the last one kept (the start of a piece repeats the end of the one before) is
    dropped."""
    ts, vs = [], {}
    t_end = -np.inf
    for t0, t, v in pieces:
        ta = t + t0
        keep = ta > t_end + 1e-15
        if not keep.any():
            continue
        ts.append(ta[keep])
        for k, x in v.items():
            vs.setdefault(k, []).append(x[keep])
        t_end = ta[keep][-1]
    if not ts:
        raise ChainError("no waveform in any piece")
    return np.concatenate(ts), {k: np.concatenate(x) for k, x in vs.items()}


def wave_file(path):
    """The file that ngspice's wrdata wrote for path (some builds add a .data suffix)."""
    return path + ".data" if os.path.exists(path + ".data") else path


def cpu_seconds():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _write_piece(stem, k, head, params, t0, span, setting, state, probes, points):
    sname, opts, tmax = setting
    deck = list(head)
    deck += harness.lines(params, t0, t0 + span)
    deck += [f"* piece {k}: {t0 * 1e6:.4f} to {(t0 + span) * 1e6:.4f} us, solver {sname}",
             ".option " + opts,
             ".save all"]
    if state is not None:
        deck += ic_lines(state, harness.DRIVEN)
    deck += [".control",
             f"stop after {points}",
             f"tran {TSTEP:.3g} {span:.12g} 0 {tmax:.3g}",
             f"write {stem}.raw",
             f"wrdata {stem}.wave " + " ".join(e for _, e in probes),
             "quit", ".endc", ".end"]
    with open(stem + ".sp", "w") as f:
        f.write("\n".join(deck) + "\n")


def _trim(pieces, t_end):
    """The pieces' waveforms up to and including absolute time t_end."""
    out = []
    for t0, t, v in pieces:
        keep = t + t0 <= t_end + 1e-15
        if keep.any():
            out.append((t0, t[keep], {k: x[keep] for k, x in v.items()}))
    return out


def run(head, params, tstop, workdir, probes, log=sys.stderr, piece=PIECE, tag="", check=None,
        t_start=0.0, state=None, main=MAIN, save_at=()):
    """Run the whole circuit from t_start (0, or a saved state) to tstop as a chain of pieces.

    head: deck lines before the sources (title, models, cells, parameters); params: the
    harness's (benches/harness.py); probes: [(name, ngspice expression)] kept for the bench.
    piece: the longest piece (shorter ones force restarts at fixed points, for the restart
    check); tag: a prefix of the piece files, so that two chains can share a folder.
    check(t, v, t_from): the bench's decision check on the joined probe waveforms; it returns the
    time of a state before the first strobe that went wrong among the cycles that end at or
    after t_from, or None. The chain then goes back to the last accepted point at or before it
    (the raw files of the last two pieces are kept for this) and runs three cycles on TIGHT; what
    TIGHT gives is kept, and if the check flags the same strobe again the chain goes on: the
    bench's window reading refuses the cycle.
    t_start, state: start from a saved state (a row of a raw file) at t_start; main: the setting
    of the chain's ordinary pieces; save_at: absolute times at which to keep the state of the last
    accepted point at or before them, with that point's own time and the setting that made it.
    Returns (t, {name: values}, stats): stats holds pieces, restarts, retries, cpu_seconds,
    spans [(t0, t1, setting)] of the pieces kept, and states {time: (state, its time, setting)}.
    """
    names = [n for n, _ in probes]
    pieces, spans, states = [], [], {}
    kept = []          # (t0, raw file) of the last two pieces, for a step back
    t0, k, restarts, stalls, solver, retries = t_start, 0, 0, 0, 0, 0
    guard_at = None    # the flagged state that TIGHT went back to, while its stretch runs
    max_restarts = 8 + int((tstop - t_start) * 1e6 * RESTARTS_PER_US)
    cpu0 = cpu_seconds()
    while t0 < tstop - 1e-12:
        if guard_at is not None:
            setting, span, points = TIGHT, GUARD_PIECE, RESTART_POINTS
        elif solver == 0:
            setting, span, points = main, piece, POINTS
        else:
            setting, span, points = SOLVERS[solver], RESTART_PIECE, RESTART_POINTS
        span = min(span, tstop - t0)
        sname = setting[0]
        stem = os.path.join(workdir, f"{tag}piece_{k:03d}")
        _write_piece(stem, k, head, params, t0, span, setting, state, probes, points)
        with open(stem + ".log", "w") as f:
            subprocess.run(["ngspice", "-b", stem + ".sp"], stdout=f, stderr=subprocess.STDOUT,
                           cwd=workdir)
        text = open(stem + ".log", errors="replace").read()
        if not os.path.exists(stem + ".raw"):
            raise ChainError(f"piece {k} wrote no raw file; see {stem}.log")
        state, t_last = read_raw_last(stem + ".raw")
        for ts in save_at:
            if t0 <= ts <= t0 + t_last:
                row, t_row = read_raw_at(stem + ".raw", ts - t0)
                states[ts] = (row, t0 + t_row, sname)
        kept.append((t0, stem + ".raw"))
        while len(kept) > 2:
            os.remove(kept.pop(0)[1])
        wave = wave_file(stem + ".wave")
        if not os.path.exists(wave):
            raise ChainError(f"piece {k} wrote no waveform; see {stem}.log")
        t, v = m.read_wrdata(wave, names)
        pieces.append((t0, t, v))
        spans.append((t0, t0 + t_last, sname))
        done = t_last >= span * (1 - 1e-9) - 1e-12
        if done and ("Timestep too small" in text or "aborted" in text):
            raise ChainError(f"piece {k} reached its end but reported an error; see {stem}.log")
        advance = t_last
        why = "" if done else " capped" if "interrupted" in text else " stopped"
        print(f"chain: {tag}piece {k} ({sname}) {t0 * 1e6:.2f} -> {(t0 + advance) * 1e6:.2f} us"
              f"{why}, cycle {(t0 + advance - harness.TCLK0) / harness.T_S:.1f}"
              f" of {(tstop - harness.TCLK0) / harness.T_S:.0f}", file=log, flush=True)
        t_from, t0 = t0, t0 + advance
        k += 1
        back = None
        if check is not None:
            tj, vj = join(pieces)
            back = check(tj, vj, t_from)
        if back is not None and back >= kept[0][0] and back != guard_at:
            p0, raw = max((e for e in kept if e[0] <= back), key=lambda e: e[0])
            state, tb = read_raw_at(raw, back - p0)
            t0 = p0 + tb
            pieces = _trim(pieces, t0)
            spans = [(a, min(b, t0), n) for a, b, n in spans if a < t0]
            states = {ts: e for ts, e in states.items() if e[1] <= t0}
            for e in [e for e in kept if e[0] > t0]:
                os.remove(e[1])
                kept.remove(e)
            guard_at, retries = back, retries + 1
            print(f"chain: {tag}a decision against INT2's output after {back * 1e6:.3f} us: "
                  f"back to {t0 * 1e6:.3f} us on {TIGHT[0]}", file=log, flush=True)
            continue
        if back is not None and back == guard_at:
            print(f"chain: {tag}the decision after {back * 1e6:.3f} us is wrong on {TIGHT[0]} "
                  "too; kept, and a window that holds it is refused", file=log, flush=True)
        elif back is not None:
            print(f"chain: {tag}a decision against INT2's output after {back * 1e6:.3f} us, "
                  "before the pieces kept; kept, and a window that holds it is refused",
                  file=log, flush=True)
        if done:
            solver, stalls, guard_at = 0, 0, None
            continue
        restarts += 1
        stalls = stalls + 1 if advance < MIN_ADVANCE else 0
        if stalls >= STALLS or restarts > max_restarts:
            raise ChainError(f"stopped at {t0 * 1e6:.3f} us after {restarts} restarts "
                             f"({stalls} without progress); see {stem}.log")
        if guard_at is None:
            solver = 0 if advance >= harness.T_S else (solver + 1) % len(SOLVERS)
    for _, raw in kept:
        os.remove(raw)
    t, v = join(pieces)
    return t, v, {"pieces": k, "restarts": restarts, "retries": retries,
                  "cpu_seconds": cpu_seconds() - cpu0, "spans": spans, "states": states}
