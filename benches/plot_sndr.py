#!/usr/bin/env python3
"""Plot of the sndr bench's spectrum (benches/sndr.py, the model): the power spectral density of
the 16,384 bits (Hann window, in dB of a full-scale sine's power), the band 0.8-1.2 kHz shaded,
the second-order slope of the shaped noise visible above it, the SNDR, and what the block runs
simulated (read from the run's cells.spice).

    plot_sndr.py RUN_FOLDER OUT.png
"""
import json
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure as m  # noqa: E402


def netlist_source(run):
    """What the run simulated, from its cells.spice: 'CELL, CELL extracted' for the cells that
    signoff took from an extraction (its own, "extracted by Magic", or the project's merged
    netlist, "extracted by the project"), else 'schematic'; refuses a run folder without it."""
    path = os.path.join(run, "cells.spice")
    if not os.path.exists(path):
        sys.exit(f"{run}: no cells.spice: not a run folder of signoff")
    with open(path) as f:
        ext = re.findall(r"^\* (\w+), extracted by (?:Magic|the project)", f.read(), flags=re.M)
    return f"{', '.join(ext)} extracted" if ext else "schematic"


def spectrum_dbfs(y):
    """Hann-windowed power spectrum of y (+/-1) in dB of a full-scale sine's peak bin."""
    n = len(y)
    w = np.hanning(n + 1)[:n]
    p = np.abs(np.fft.rfft((y - np.mean(y)) * w)) ** 2
    ref = (np.sum(w) / 2) ** 2                 # a sine of amplitude 1 (full scale) in its bin
    return np.fft.rfftfreq(n, 1 / m.F_S), 10 * np.log10(np.maximum(p, 1e-30) / ref)


def main(run, out):
    with open(os.path.join(run, "sndr_meta.json")) as f:
        meta = json.load(f)
    y = np.load(os.path.join(run, "sndr_bits.npy")).astype(float)
    if len(y) != meta["n"] or not np.all(np.abs(y) == 1):
        sys.exit(f"{run}: sndr_bits.npy is not {meta['n']} bits of +/-1")
    s = m.sndr_db(y, m.F_S, meta["f0"], 800.0, 1200.0)
    f, p = spectrum_dbfs(y)
    fig, ax = plt.subplots(figsize=(7, 3.8))
    ax.semilogx(f[1:], p[1:], lw=0.5)
    ax.axvspan(800, 1200, alpha=0.15, color="C1", label="band 0.8-1.2 kHz")
    ax.set_xlim(f[1], m.F_S / 2)
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("dBFS (Hann, per bin)")
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    seed = f", mismatch sample {meta['seed']}" if meta.get("seed") not in ("", "0", None) else ""
    ax.set_title(f"Stiloop model (block runs: {netlist_source(run)}), {meta['corner']}{seed}\n"
                 f"{meta['dbfs']:g} dBFS at {meta['f0']} Hz, {meta['n']} points: SNDR {s:.1f} dB",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"sndr {s:.2f} dB (bench: {meta['sndr_db']:.2f} dB); plot: {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
