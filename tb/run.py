"""The calibration controller's benches in Icarus: the self-checking cocotb bench around the loop
model (tb/test_stiloop_cal.py) and the reset test (tb/stiloop_cal_reset_tb.sv).

    python3 tb/run.py [OUT_DIR]        (from the project root; OUT_DIR defaults to
                                        $SIGNOFF_DIR, else build/ctrl)

Prints the cases' table, each listed miss, and the figures failures, checks and unknown_outputs
(ctrl.failures, ctrl.checks, ctrl.unknown_outputs), then run_seconds. Exits non-zero, printing
no figure of that bench, when a bench cannot run: a missing tool or source, a failed build, a
crash, a missing summary or an unparsed line.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import search as sr  # noqa: E402  (the search's cycle count: ready in cycle READY)
RTL = os.path.join(ROOT, "rtl", "stiloop_cal.sv")
RESET_TB = os.path.join(ROOT, "tb", "stiloop_cal_reset_tb.sv")


def fail(msg):
    print(f"ctrl: {msg}", file=sys.stderr)
    sys.exit(1)


class BenchError(RuntimeError):
    """A cocotb bench that did not build, crashed, or ended its test with an error."""


def icarus_test(out, test_module, extra_env, log_name="cocotb.log"):
    """Build rtl/stiloop_cal.sv in Icarus (in OUT/sim_build) and run the one cocotb test of
    tb/TEST_MODULE.py on it, seed 1; extra_env reaches the test. Returns nothing: the test
    writes its own results. Raises BenchError when cocotb is missing, the build or the run
    fails, or the test did not end clean."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        raise BenchError(f"cocotb is not installed ({e}); make setup installs it") from e
    runner = get_runner("icarus")
    build = os.path.join(out, "sim_build")
    log = os.path.join(out, log_name)
    env = {"PYTHONPATH": os.pathsep.join([ROOT, os.path.join(ROOT, "tb")])}
    env.update(extra_env)
    try:
        runner.build(sources=[RTL], hdl_toplevel="stiloop_cal", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=os.path.join(out, "build.log"))
        xml = runner.test(hdl_toplevel="stiloop_cal", test_module=test_module,
                          test_dir=os.path.join(ROOT, "tb"), build_dir=build, seed=1,
                          results_xml=os.path.join(out, f"{test_module}.xml"),
                          extra_env=env, log_file=log)
    except Exception as e:                       # a failed build or simulator run
        raise BenchError(f"cocotb bench {test_module} did not run: {e} (see {out})") from e
    # the test itself must have ended without an error (a crash is no figure)
    cases = ET.parse(xml).getroot().findall(".//testcase")
    if len(cases) != 1 or any(c.find("failure") is not None or c.find("error") is not None
                              for c in cases):
        raise BenchError(f"cocotb bench {test_module} crashed or did not run its test "
                         f"(see {log})")


def cocotb_bench(out):
    summary = os.path.join(out, "ctrl_summary.json")
    if os.path.exists(summary):
        os.remove(summary)
    try:
        icarus_test(out, "test_stiloop_cal", {"CTRL_SUMMARY": summary})
    except BenchError as e:
        fail(str(e))
    try:
        with open(summary) as f:
            s = json.load(f)
    except (OSError, ValueError) as e:
        fail(f"no summary from the cocotb bench: {e}")
    if not isinstance(s.get("checks"), int) or not isinstance(s.get("failures"), int) \
            or s["checks"] != len(s["rows"]) or s["failures"] != len(s["misses"]):
        fail("garbled summary from the cocotb bench")
    return s


def reset_test(out):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    vvp = os.path.join(out, "reset.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp, RTL, RESET_TB],
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"reset test does not compile:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=300)
    with open(os.path.join(out, "reset.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"reset test failed to run:\n{r.stdout}{r.stderr}")
    figs = dict(re.findall(r"^(\w+) = (\d+)$", r.stdout, re.M))
    if set(figs) != {"samples", "ready_samples", "unknown_outputs"}:
        fail(f"reset test printed no or garbled figures:\n{r.stdout}")
    if int(figs["samples"]) < sr.READY or int(figs["ready_samples"]) < 1:
        fail(f"reset test ended early (samples {figs['samples']}, "
             f"ready samples {figs['ready_samples']})")
    return {k: int(v) for k, v in figs.items()}


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR",
                                                                os.path.join(ROOT, "build", "ctrl"))
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    t0 = time.time()
    s = cocotb_bench(out)
    print(f"{'case':<22} {'offset nA':>9} {'table':<12} {'code':>5} {'residual nA':>11} {'ready':>6}")
    for c in s["cases"]:
        print(f"{c['case']:<22} {c['offset_na']:>9.3f} {c['table']:<12} {c['code']:>+5d} "
              f"{c['residual_na']:>+11.3f} {c['ready_cycle']:>6d}")
    for name, r in s["sweeps"].items():
        print(f"r2 sweep {name}: code -16 {r[0]:+.3f} nA ... code 15 {r[-1]:+.3f} nA")
    if s["cases"]:
        worst = max(s["cases"], key=lambda c: abs(c["residual_na"]) if abs(c["offset_na"]) <= 15.5
                    else -1)
        print(f"worst residual within reach: {worst['residual_na']:+.3f} nA ({worst['case']})")
    for m in s["misses"]:
        print(f"miss: {m}")
    r = reset_test(out)
    print(f"reset test: {r['samples']} samples, {r['ready_samples']} with ready high")
    print(f"failures = {s['failures']}")
    print(f"checks = {s['checks']}")
    print(f"unknown_outputs = {r['unknown_outputs']}")
    print(f"run_seconds = {time.time() - t0:.1f}")


if __name__ == "__main__":
    main()
