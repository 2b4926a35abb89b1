#!/usr/bin/env python3
"""The dark-current sweep of the power-up search on the model (design review N6; make cal-sweep,
outside CI; configuration benches/calsweep.toml, one run a corner, no mismatch).

1. The model's block runs at the run's corner (benches/blockchar.py, as the cal bench makes them:
   INT1's three cells extracted, the rest schematic).
2. For each dark current from -14 to +15 nA in 0.05 nA steps (581 points): model/modulator.py's
   Modulator on those parameters (seeded noise, seed 1000 + the point's index), held in reset for
   the controller's reset cycles, then the controller's search as model/search.py plays it (the
   RTL's, cycle by cycle: the ctrl bench checks every cycle's trim word against it).
3. The residual of each point: the dark current plus c times the trim's current at the code held
   (the block runs' trim table at the corner's capacitance, as the cal bench's
   residual_static_na), and the best residual that the table offers.

The same sweep with the search that the controller made before design review N6 (five plain
counts of 448 cycles, threshold 225 ones; commit f188e79) is printed beside it, on the same
parameters and noise. Prints the worst residual and its dark current (sweep_worst_na,
sweep_worst_dark_na), the points beyond 0.8 nA (the stretch) and those whose code is not the
table's best, each for both searches, and writes cal_sweep.csv in $SIGNOFF_DIR.
"""
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

import blockchar  # noqa: E402
from model import characterise as ch  # noqa: E402
from model import loop as lp  # noqa: E402
from model import modulator as md  # noqa: E402
from model import search as sr  # noqa: E402

DARK_NA = np.round(np.arange(-14.0, 15.0 + 1e-9, 0.05), 2)
STRETCH_NA = 0.8


def plain_search(bit):
    """The search before design review N6: five bits, each 16 cycles of settling and 448 ones
    counted, the bit cleared for more than 225; no final comparison. Returns (words, held)."""
    words, k, ob = [lp.word(0)] * sr.RST_CYC, sr.RST_CYC, 0
    for s in range(5):
        sel = 1 << (4 - s)
        t = ob | sel
        ones = sum(bit(k + c, sr.word(t)) for c in range(16 + 448) if c >= 16)
        words += [sr.word(t)] * (16 + 448)
        k += 16 + 448
        ob = t & ~sel if ones > 225 else t
    words.append(sr.word(ob))
    return words, sr.word(ob)


def residual(b, dark_na, word):
    """The static residual at a trim word, nA: dark current plus c times the trim's current."""
    return dark_na + b.cap_scale * b.trim_na(lp.signed(word))


def power_up(b, dark_na, seed, search):
    """One power-up on the model: the reset's cycles, then the search; the word held."""
    mod = md.Modulator(b, sr.READY + 64, seed=seed)
    for _ in range(sr.RST_CYC):
        mod.reset()
    return search(lambda k, w: 1 if mod.step(dark_na * 1e-9, lp.signed(w)) > 0 else 0)[1]


def worst(darks, residuals):
    """(residual, dark current) of the point whose residual is furthest from zero; the first
    such point on a tie. Refuses an empty, ragged or non-finite sweep."""
    d, r = np.asarray(darks, dtype=float), np.asarray(residuals, dtype=float)
    if d.ndim != 1 or d.size == 0 or d.shape != r.shape or not np.all(np.isfinite(r)) \
            or not np.all(np.isfinite(d)):
        raise ValueError("an empty, ragged or non-finite sweep")
    k = int(np.argmax(np.abs(r)))
    return float(r[k]), float(d[k])


def main():
    start = time.time()
    out = os.path.abspath(blockchar.env("SIGNOFF_DIR"))
    b, cpu, extra = blockchar.characterise(out)
    blockchar.report(b, cpu, extra)
    cpu0 = time.process_time()
    rows = []
    for i, d in enumerate(DARK_NA):
        new = power_up(b, d, 1000 + i, sr.search)
        old = power_up(b, d, 1000 + i, plain_search)
        best = min(range(32), key=lambda w: abs(residual(b, d, w)))
        rows.append((d, lp.signed(new), residual(b, d, new), lp.signed(old), residual(b, d, old),
                     lp.signed(best), residual(b, d, best)))
    with open(os.path.join(out, "cal_sweep.csv"), "w") as f:
        f.write("dark_na,code,residual_na,plain_code,plain_residual_na,best_code,best_na\n")
        for r in rows:
            f.write(f"{r[0]:.2f},{r[1]},{r[2]:.4f},{r[3]},{r[4]:.4f},{r[5]},{r[6]:.4f}\n")
    a = np.array([(r[0], r[2], r[4], r[6]) for r in rows])
    codes = np.array([(r[1], r[3], r[5]) for r in rows])
    for label, col, ccol in (("sweep", 1, 0), ("plain", 2, 1)):
        w, wd = worst(a[:, 0], a[:, col])
        print(f"{label}_worst_na = {w:.4f}")
        print(f"{label}_worst_dark_na = {wd:.2f}")
        print(f"{label}_over_stretch = {int(np.sum(np.abs(a[:, col]) > STRETCH_NA))}")
        print(f"{label}_not_best = {int(np.sum(codes[:, ccol] != codes[:, 2]))}")
    bw, bwd = worst(a[:, 0], a[:, 3])
    print(f"table_best_worst_na = {bw:.4f}")
    print(f"table_best_worst_dark_na = {bwd:.2f}")
    print(f"sweep_points = {len(rows)}")
    print(f"sweep_cpu_seconds = {time.process_time() - cpu0:.1f}")
    print(f"run_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ch.CharError, md.ModelError, ValueError) as e:
        sys.exit(f"cal_sweep.py: {e}")
