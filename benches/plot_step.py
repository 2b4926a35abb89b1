#!/usr/bin/env python3
"""Plot of a step run (benches/loop.py step): INT1's and INT2's differential outputs and the
bitstream's running mean over 16 cycles, in amps of input, with the two windows (32 cycles at
zero input, the row's 200 after the step) and their charge-corrected readings; the title names
the cells simulated from their extraction (the run's cells.spice).

    plot_step.py RUN_FOLDER OUT.png
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure as m  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
from plot_sndr import netlist_source  # noqa: E402


def main(run, out):
    wave = loop.wave_file(os.path.join(run, "loop.wave"))
    t, v = m.read_wrdata(wave, loop.STEP_WAVE)
    vdd = float(np.max(v["vcmo"])) * 2
    (k1, n0), (k2, n) = loop.STEP_WINDOWS
    k = np.arange(4, k2 + n)
    ts = np.array([loop.t_sample(i) for i in k])
    bits = m.bits_from_levels(m.sample(t, v["bs"], ts), vdd)
    run_mean = np.convolve(2 * bits - 1, np.ones(16) / 16, mode="same") * m.I_FS * 1e9
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ms = t * 1e3
    ax[0].plot(ms, (v["x1p"] - v["x1n"]) * 1e3, lw=0.6, label="x1 (INT1)")
    ax[0].plot(ms, (v["x2p"] - v["x2n"]) * 1e3, lw=0.6, label="x2 (INT2)")
    ax[0].set_ylabel("differential output, mV")
    ax[0].legend(loc="upper left", fontsize=8)
    ax[1].step(ts * 1e3, run_mean, lw=0.8, where="mid", label="bitstream, 16-cycle mean")
    i0, _ = loop.window(t, v, vdd, k1, n0)
    i1, _ = loop.window(t, v, vdd, k2, n)
    labels = (f"window 1 (0 nA): {i0 * 1e9:.2f} nA", f"window 2 (60 nA): {i1 * 1e9:.2f} nA")
    for j, ((k0, nk), lab) in enumerate(zip(loop.STEP_WINDOWS, labels)):
        ax[1].axvspan(loop.t_sample(k0) * 1e3, loop.t_sample(k0 + nk) * 1e3, alpha=0.12,
                      color=f"C{j + 1}")
        ax[1].text(loop.t_sample(k0 + 2) * 1e3, (-85, 80)[j], lab, fontsize=8)
    ax[1].set_ylabel("I_FS x mean(y), nA")
    ax[1].set_xlabel("time, ms")
    ax[1].set_ylim(-100, 100)
    fig.suptitle(f"Stiloop 0 -> 60 nA step, whole circuit,\n{netlist_source(run)}, "
                 f"{os.path.basename(run.rstrip('/'))}: step {(i1 - i0) * 1e9:.2f} nA", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"window 1 reads {i0 * 1e9:.2f} nA, window 2 {i1 * 1e9:.2f} nA: "
          f"step {(i1 - i0) * 1e9:.2f} nA")
    print(f"plot: {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
