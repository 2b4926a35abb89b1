#!/usr/bin/env python3
"""Plot of a cal bench run (benches/cal.py: the controller's RTL around the model): the trial
trim code of each cycle of the power-up search, the net input current at that code (dark current
plus the trim's current from the block runs' table, at the corner's capacitance), the bitstream's
mean over each counting window, the cycle at which ready rose, and what the block runs simulated
(read from the run's cells.spice).

    plot_cal.py RUN_FOLDER OUT.png
"""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import loop as lp  # noqa: E402
from model import search as sr  # noqa: E402  (rtl/stiloop_cal.sv's slots and weights)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_sndr import netlist_source  # noqa: E402


def main(run, out):
    with open(os.path.join(run, "cal_trace.json")) as f:
        tr = json.load(f)
    words, bits, kr = tr["words"], np.asarray(tr["bits"], float), tr["ready_cycle"]
    codes = np.array([lp.signed(w) for w in words])
    net = tr["dark_na"] + tr["cap_scale"] * np.array([tr["trim_na"][w] for w in words])
    k = np.arange(len(words))
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    ax[0].step(k, codes, where="post", lw=1)
    ax[0].set_ylabel("trim code")
    ax[0].axvline(kr, color="C3", lw=0.8)
    ax[0].text(kr + 20, codes[kr] + 1.5, f"ready, cycle {kr}: code {codes[kr]:+d}", fontsize=8)
    ax[0].set_ylim(-17, 16)
    ax[1].step(k, net, where="post", lw=1, label="net current at the trial code")
    win_mean = []
    wts = np.array([sr.weight(j) for j in range(sr.WIN)], float)
    for s in range(sr.SLOTS):
        a = sr.RST_CYC + s * sr.SLOT + sr.SETTLE
        acc = (bits[a:a + sr.WIN] * wts).sum()
        win_mean.append((a + sr.WIN / 2, (acc - sr.W_HALF) / sr.W_HALF * lp.I_FS_NA))
        ax[1].axvspan(a, a + sr.WIN, alpha=0.08, color="C2")
    xs, ys = zip(*win_mean)
    ax[1].plot(xs, ys, "o", ms=4, color="C2",
               label="nominal I_FS x weighted reading, each window (the sixth: the +/-1 check)")
    ax[1].axhline(0, color="k", lw=0.4)
    ax[1].axvline(kr, color="C3", lw=0.8)
    ax[1].set_ylabel("nA")
    ax[1].set_xlabel("cycle after reset (256 kHz)")
    ax[1].legend(loc="upper right", fontsize=8)
    seed = f", mismatch sample {tr['seed']}" if tr.get("seed") not in ("", "0", None) else ""
    ax[1].set_xlim(0, min(len(k), kr + 600))
    fig.suptitle(f"Stiloop power-up trim search, model with the controller's RTL\n"
                 f"(block runs: {netlist_source(run)}), {tr['corner']}"
                 f"{seed}, {tr['dark_na']:g} nA dark current: {net[kr]:+.2f} nA left", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"ready in cycle {kr}, code {codes[kr]:+d}, net {net[kr]:+.3f} nA; plot: {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
