#!/usr/bin/env python3
"""Start-up plot of the cm bench (benches/loop.py cm): both integrators' output common mode against
vcmo, INT1's summing-node common mode against vcmi, and INT2's differential output with the first
strobe after rst (design review L6: at least one DAC2 packet, 108 mV, from zero), from the supply
ramp through rst release, with the window of the cm rows (cycles 16 to 32).

    plot_cm.py RUN_FOLDER OUT.png
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import measure as m  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop import T_S, TCLK0, wave_file  # noqa: E402

NAMES = ["x1p", "x1n", "x2p", "x2n", "vcmo", "inp", "inn", "vcmi"]


def main(run, out):
    wave = wave_file(os.path.join(run, "cm.wave"))
    t, v = m.read_wrdata(wave, NAMES)
    us = t * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(us, ((v["x1p"] + v["x1n"]) / 2 - v["vcmo"]) * 1e3, lw=0.6, label="INT1 output")
    ax[0].plot(us, ((v["x2p"] + v["x2n"]) / 2 - v["vcmo"]) * 1e3, lw=0.6, label="INT2 output")
    ax[0].set_ylabel("CM - vcmo, mV")
    ax[0].set_ylim(-60, 60)
    ax[1].plot(us, ((v["inp"] + v["inn"]) / 2 - v["vcmi"]) * 1e3, lw=0.6, color="C2",
               label="INT1 summing nodes")
    ax[1].set_ylabel("CM - vcmi, mV")
    ax[1].set_ylim(-60, 60)
    ax[2].plot(us, (v["x2p"] - v["x2n"]) * 1e3, lw=0.6, color="C3", label="INT2 output x2")
    for y in (-108, 108):
        ax[2].axhline(y, lw=0.5, ls=":", color="k")
    ax[2].axvline((TCLK0 + 4 * T_S) * 1e6, lw=0.8, color="C3", label="first strobe after rst")
    ax[2].set_ylabel("x2p - x2n, mV")
    ax[2].set_ylim(-400, 400)
    ax[2].set_xlabel("time, us (first clock edge at 2 us, rst released in cycle 3)")
    for a in ax:
        a.axvspan((TCLK0 + 16 * T_S) * 1e6, (TCLK0 + 32 * T_S) * 1e6, alpha=0.08)
        a.axvline((TCLK0 + 3.25 * T_S) * 1e6, lw=0.6, ls="--", color="k")
        a.legend(loc="upper right", fontsize=8)
    fig.suptitle(f"Stiloop start-up, transistor level, {os.path.basename(run.rstrip('/'))} "
                 "(shaded: cycles 16-32 of the cm rows)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"plot: {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
