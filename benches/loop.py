#!/usr/bin/env python3
"""Whole-modulator transient benches, run by signoff as command benches (one run a corner and
sample, in $SIGNOFF_DIR, with the kit's models in $SIGNOFF_HEADER and the leaf cells in
$SIGNOFF_NETLIST).

    loop.py step     0 -> +60 nA with the trim code held at 00000: two 200-cycle windows, each
                     read as I_FS mean(y) + C_int1 dv1 / (N T_s); prints step_na, the two window
                     readings, and INT1's peak swing a side (design review R8).
    loop.py offset [IDARK]
                     5 nA of dark current (or IDARK, such as 17n, for a recorded run outside CI), trim 00000, 4 cycles of rst, 8 of settling, 32
                     measured, read alike; prints offset_na, the reading further from zero of
                     two: one with the nominal I_FS and C_int1, one with both scaled by the
                     corner's MIM capacitance per area (a slow corner's 1.1 x would otherwise
                     read a 16 nA part as 14.5 nA).

Each prints its run time. Any failed simulation or unreadable waveform exits non-zero.
"""
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure as m  # noqa: E402

T_S = m.T_S
TCLK0 = 2e-6                     # first rising clock edge (benches/harness.spice)
PARENTS = ["cells/int1.spice", "cells/int2.spice", "cells/stiloop.spice"]
CAP_AREA_TYP = 1.5e-15           # the kit's typical cap_cmim capacitance per um^2


def t_sample(k):
    """Mid-phi1 of cycle k: the point of the cycle where bits and v1 are read."""
    return TCLK0 + k * T_S + T_S / 4


def wave_file(path):
    """The file that ngspice's wrdata wrote for path (some builds add a .data suffix)."""
    return path + ".data" if os.path.exists(path + ".data") else path


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"loop.py: {name} is not set: run me through signoff")
    return v


SOLVERS = {
    # gear at reltol 1e-4 with KLU: the setting of every whole-circuit deck
    "gear": "method=gear reltol=1e-4 klu",
    # backward Euler (gear of order 1) at reltol 1e-3 with KLU: passed the two cases that
    # stopped every other setting, at about twice the run time (docs/design-notes/benches.md)
    "euler": "method=gear maxord=1 reltol=1e-3 klu",
}


def run_deck(params, tstop, workdir, solver="gear"):
    """Write and run the deck; return the waveform file's (t, vectors)."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    names = ["bs", "x1p", "x1n", "x2p", "x2n", "vcmo", "capa"]
    nodes = ["v(bs)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(vcmo)",
             "v(cap_probe)"]
    wave = os.path.join(workdir, "loop.wave")
    lines = ["* stiloop whole-loop transient (benches/loop.py)",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, p)}" for p in PARENTS]
    lines += [".param " + " ".join(f"{k}={v}" for k, v in params.items()),
              f".include {os.path.join(ROOT, 'benches/harness.spice')}",
              "* probe of the corner's MIM capacitance per area (not connected to the circuit)",
              "Vcap_probe cap_probe 0 {cap_carea}",
              f"* solver setting '{solver}' (benches/loop.py SOLVERS; docs/design-notes/benches.md)",
              ".option " + SOLVERS[solver],
              ".save " + " ".join(nodes),
              ".control",
              f"tran 2n {tstop:.9e} 0 40n",
              f"wrdata {wave} " + " ".join(nodes),
              "quit",
              ".endc", ".end"]
    deck = os.path.join(workdir, "loop.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(workdir, "loop.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT,
                           cwd=workdir)
    text = open(log).read()
    if r.returncode != 0 or "aborted" in text or "Timestep too small" in text:
        sys.exit(f"loop.py: ngspice failed (exit {r.returncode}); see {log}")
    wave = wave_file(wave)
    if not os.path.exists(wave):
        sys.exit(f"loop.py: ngspice wrote no waveform; see {log}")
    return m.read_wrdata(wave, names)


def window(t, v, vdd, k0, n):
    """Read cycles k0 .. k0+n-1: (current in A, bits)."""
    bits = m.bits_from_levels(m.sample(t, v["bs"], [t_sample(k) for k in range(k0, k0 + n)]),
                              vdd)
    v1 = (v["x1p"] - v["x1n"]) / 2.0          # one side's share of x1, positive input rises
    a, b = m.sample(t, v1, [t_sample(k0), t_sample(k0 + n)])
    return m.window_reading(bits, a, b), bits


def main(argv):
    solver = "gear"
    if len(argv) >= 3 and argv[1] == "--solver":
        solver = argv[2]
        argv = argv[:1] + argv[3:]
    if solver not in SOLVERS or not (len(argv) == 2 and argv[1] in ("step", "offset")
                                     or len(argv) == 3 and argv[1] == "offset"):
        sys.exit("usage: loop.py [--solver gear|euler] step | offset [IDARK]")
    what = argv[1]
    start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    workdir = env("SIGNOFF_DIR")
    code = {f"code{k}": 0 for k in range(5)}
    if what == "step":
        k1, n = 12, 200
        params = dict(idark="0", istep="60n", tstep=f"{t_sample(k1 + n):.9e}", **code)
        tstop = t_sample(k1 + 2 * n) + 0.2e-6
    else:
        k1, n = 12, 32
        idark = argv[2] if len(argv) == 3 else "5n"
        params = dict(idark=idark, istep="0", tstep="1", **code)
        tstop = t_sample(k1 + n) + 0.2e-6
    t, v = run_deck(params, tstop, workdir, solver)
    after_rst = t >= TCLK0 + 4 * T_S
    swing = max(abs(v["x1p"] - v["vcmo"])[after_rst].max(), abs(v["x1n"] - v["vcmo"])[after_rst].max())
    if what == "step":
        i0, b0 = window(t, v, vdd, k1, n)
        i1, b1 = window(t, v, vdd, k1 + n, n)
        print(f"i_zero_na = {i0 * 1e9:.4f}")
        print(f"i_step_na = {i1 * 1e9:.4f}")
        print(f"ones_zero = {int(b0.sum())}")
        print(f"ones_step = {int(b1.sum())}")
        print(f"step_na = {(i1 - i0) * 1e9:.4f}")
    else:
        i_nom, bits = window(t, v, vdd, k1, n)
        scale = float(v["capa"][-1]) / CAP_AREA_TYP
        i_act = i_nom * scale
        print(f"offset_nominal_na = {i_nom * 1e9:.4f}")
        print(f"offset_actual_na = {i_act * 1e9:.4f}")
        print(f"cap_scale = {scale:.4f}")
        print(f"ones = {int(bits.sum())}")
        print(f"offset_na = {m.larger_magnitude(i_nom, i_act) * 1e9:.4f}")
    print(f"x1_peak_mv = {swing * 1e3:.1f}")
    print(f"run_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.StreamError as e:
        sys.exit(f"loop.py: {e}")
