#!/usr/bin/env python3
"""The cal bench (command bench, every corner, mismatch samples): the power-up calibration on the
modulator's model with the controller's RTL.

1. The model's block runs at the run's corner and sample (benches/blockchar.py: char_int,
   char_ota, char_comp and noise through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every block run
   carries the sample's mismatch); a block run that fails ends the bench with no figure.
2. The controller (rtl/stiloop_cal.sv) in Icarus around model/modulator.py's Modulator, cycle by
   cycle (tb/cal_model.py through cocotb), from its reset to ready, then SETTLE + READ cycles at
   the code it holds with no light on the detector. Four power-ups:
     dark5    5 nA of dark current (the bench's detector, as the offset row): the locked rows
     r7_pos   the net offset (dark current plus the modulator's own, the trim's code-0 current)
     r7_neg   placed at +12 and -12 nA, the design target before trim (design review R7)
   The R7 offsets are input currents at the corner's capacitance: the detector current that
   the trim must null.
     swept    9.65 nA of dark current: the worst point of the dark-current sweep of the
              search on the model (make cal-sweep, design review N6: +0.588 nA at
              ss_1p08V_85C, the best that the corner's trim table offers there)
3. The residual: the charge-balanced window reading of the READ cycles (model/loop.py window_na,
   the offset row's formula: nominal I_FS and C_int1), and the same at the corner's capacitance
   (times c, the input's gain that char_int measures); the figure is the one further from zero,
   as the offset row reads. residual_static_na beside it: dark current plus c times the trim's
   current at the code held, from the block runs' trim table, without the loop.

Prints residual_na and ready_cycle (the locked rows), residual_r7_na (the R7 case further from
zero), residual_swept_na (the swept case), each case's code and readings, the model's parameters and the CPU seconds. Writes
cal_trace.json in $SIGNOFF_DIR (each cycle's trim word and bit of dark5) for the datasheet's plot
(benches/plot_cal.py).
"""
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tb"))

import blockchar  # noqa: E402
import run as tbrun  # noqa: E402  (tb/run.py)
from model import characterise as ch  # noqa: E402
from model import loop as lp  # noqa: E402
from model import measure as m  # noqa: E402
from model import modulator as md  # noqa: E402

DARK_NA = 5.0             # the bench's dark current (specification: up to 5 nA)
R7_NA = 12.0              # design review R7: the design target for the offset before trim
SWEPT_NA = 9.65           # design review N6: the worst dark current of make cal-sweep
SETTLE = 16               # cycles after ready before the residual's window
READ = 4096               # the residual's window: 0.02 nA of noise (0.06 pA/rtHz over 31 Hz)
LIMIT = 3000              # cycles to wait for ready (the row's limit is 2,560)
SEEDS = {"dark5": 1, "r7_pos": 2, "r7_neg": 3, "swept": 4}


class CalError(RuntimeError):
    """A calibration run whose outcome cannot be read: the bench prints no figure."""


def cases(b):
    """The four power-ups: (name, dark current nA)."""
    own = b.cap_scale * b.trim_na(0)        # the modulator's own offset, input-referred nA
    return [("dark5", DARK_NA), ("r7_pos", R7_NA - own), ("r7_neg", -R7_NA - own),
            ("swept", SWEPT_NA)]


def residual(case, b, settle=SETTLE, read=READ):
    """(nominal, actual, static) residual of one power-up, nA; CalError when it has none."""
    k = case["ready_cycle"]
    if k is None:
        raise CalError(f"{case['case']}: ready did not rise within {LIMIT} cycles")
    if not case["held"]:
        raise CalError(f"{case['case']}: the code or ready moved after ready")
    if case["x1_start"] is None or case["x1_end"] is None:
        raise CalError(f"{case['case']}: the residual's window was not completed")
    bits = case["bits"][k + settle:k + settle + read]
    if len(bits) != read:
        raise CalError(f"{case['case']}: {len(bits)} bits in the window of {read}")
    nominal = lp.window_na(bits, case["x1_start"], case["x1_end"], lp.I_FS_NA)
    code = lp.signed(case["words"][k])
    static = case["dark_na"] + b.cap_scale * b.trim_na(code)
    return nominal, b.cap_scale * nominal, static


def main():
    start = time.time()
    out = os.path.abspath(blockchar.env("SIGNOFF_DIR"))
    b, cpu, extra = blockchar.characterise(out)
    blockchar.report(b, cpu, extra)
    spec = {"blocks": md.to_dict(b), "settle": SETTLE, "read": READ, "limit": LIMIT,
            "cases": [{"name": n, "dark_na": d, "seed": SEEDS[n]} for n, d in cases(b)]}
    inp, summary = os.path.join(out, "cal_input.json"), os.path.join(out, "cal_summary.json")
    with open(inp, "w") as f:
        json.dump(spec, f)
    if os.path.exists(summary):
        os.remove(summary)
    cpu0 = blockchar.cpu_seconds()
    tbrun.icarus_test(out, "cal_model", {"CAL_INPUT": inp, "CAL_SUMMARY": summary},
                      log_name="cal_cocotb.log")
    try:
        with open(summary) as f:
            runs = {c["case"]: c for c in json.load(f)["cases"]}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise CalError(f"no summary from the calibration runs: {e}") from e
    if sorted(runs) != sorted(SEEDS):
        raise CalError(f"calibration runs {sorted(runs)}, expected {sorted(SEEDS)}")
    res = {}
    for name, c in runs.items():
        nominal, actual, static = residual(c, b)
        res[name] = m.larger_magnitude(nominal, actual)
        code = lp.signed(c["words"][c["ready_cycle"]])
        print(f"{name}: dark {c['dark_na']:+.3f} nA, code {code:+d}, ready in cycle "
              f"{c['ready_cycle']}, residual {nominal:+.4f} nA (nominal reading), "
              f"{actual:+.4f} nA (corner's capacitance), {static:+.4f} nA (static)")
        print(f"{name}_code = {code}")
        print(f"{name}_residual_static_na = {static:.4f}")
    d = runs["dark5"]
    with open(os.path.join(out, "cal_trace.json"), "w") as f:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                   "seed": os.environ.get("SIGNOFF_SEED", ""), "dark_na": d["dark_na"],
                   "cap_scale": b.cap_scale, "trim_na": [b.trim_na(lp.signed(w)) for w in range(32)],
                   "words": d["words"], "bits": d["bits"], "ready_cycle": d["ready_cycle"]}, f)
    print(f"loop_cpu_seconds = {blockchar.cpu_seconds() - cpu0:.1f}")
    print(f"residual_r7_na = {m.larger_magnitude(res['r7_pos'], res['r7_neg']):.4f}")
    print(f"residual_swept_na = {res['swept']:.4f}")
    print(f"residual_na = {res['dark5']:.4f}")
    print(f"ready_cycle = {max(c['ready_cycle'] for c in runs.values())}")
    print(f"run_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ch.CharError, md.ModelError, m.StreamError, CalError, tbrun.BenchError,
            ValueError) as e:
        sys.exit(f"cal.py: {e}")
