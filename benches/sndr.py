#!/usr/bin/env python3
"""The sndr bench (command bench, every corner): the model's block runs at the run's corner and
sample (benches/blockchar.py), then the model (model/modulator.py) with a -6 dBFS tone at
984.375 Hz (63 cycles in 16,384 points at 256 kHz: coherent) after 1,024 cycles of settling, trim
code 00000 and no dark current. Prints sndr_db over 0.8-1.2 kHz (Hann window, tone bins f0 +/- 1:
model/measure.py sndr_db), INT1's and INT2's largest state (packets), the model's parameters and
the CPU seconds of the block runs. A block run that fails ends the bench with no figure. Writes
the 16,384 bits (sndr_bits.npy) and what made them (sndr_meta.json) in $SIGNOFF_DIR, for the
datasheet's spectrum (benches/plot_sndr.py).
"""
import json
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import blockchar  # noqa: E402
from model import characterise as ch  # noqa: E402
from model import measure as m  # noqa: E402
from model import modulator as md  # noqa: E402

SEED = 1          # the noise generator's seed (fixed: the figure repeats)
DBFS, F0, N, SETTLE = -6.0, 984.375, 16384, 1024


def main():
    start = time.time()
    b, cpu, extra = blockchar.characterise()
    blockchar.report(b, cpu, extra)
    s, y, x1s, x2s = md.sndr(b, dbfs=DBFS, f0=F0, n=N, settle=SETTLE, seed=SEED)
    out = blockchar.env("SIGNOFF_DIR")
    np.save(os.path.join(out, "sndr_bits.npy"), y[SETTLE:].astype(np.int8))
    with open(os.path.join(out, "sndr_meta.json"), "w") as f:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get(
            "SIGNOFF_SEED", ""), "dbfs": DBFS, "f0": F0, "n": N, "settle": SETTLE,
                   "sndr_db": s}, f)
    print(f"x1_peak_k1 = {np.abs(x1s).max():.4f}")
    print(f"x2_peak_k1 = {np.abs(x2s).max():.4f}")
    print(f"sndr_db = {s:.2f}")
    print(f"run_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ch.CharError, md.ModelError, m.StreamError) as e:
        sys.exit(f"sndr.py: {e}")
