#!/usr/bin/env python3
"""The calibration controller through the stock ORFS flow of ihp-sg13g2, then sign-off timing.

    python3 flow/run.py [--png docs/plots/stiloop_cal_layout.png]

Runs $FLOW_HOME/Makefile (platform ihp-sg13g2) on rtl/stiloop_cal.sv with flow/config.mk and
flow/constraint.sdc from synthesis to the routed, filled block, its RCX parasitics and its GDS,
with every work folder under build/flow (emptied first). Then flow/sta.tcl times the routed
block in openroad's OpenSTA at the platform's slow and fast Liberty with a 5% derate, and this
prints the flow rows' figures:

    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns (ns)
    route_violations   the detailed router's final count, from its DRC report (5_route_drc.rpt),
                       which must agree with the count in the route step's metrics
    cpu_seconds        CPU time of the whole run, children included

A failed flow step, a missing or unreadable report, a net without parasitics, anything that
check_setup reports or a slack that is not a number exits non-zero with no figure. FLOW_CORES sets the flow's threads (2 by default).
--png renders the flow's GDS with the kit's layer colours (layout/render.py).
"""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "stiloop_cal"
# the platform's corner Liberty (SLOW_LIB_FILES and FAST_LIB_FILES of its config.mk)
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class FlowError(Exception):
    pass


def count_route_violations(report_text, metrics):
    """Violations in a detailed router's DRC report, checked against the route step's metrics.

    Each violation in the report opens with a line 'violation type: ...' and names its box
    ('bbox = ( x, y ) - ( x, y ) on Layer L'); an empty report is zero. metrics is the route step's JSON (a dict), whose detailedroute__route__drc_errors
    must give the same count."""
    lines = [ln.strip() for ln in report_text.splitlines() if ln.strip()]
    n = sum(1 for ln in lines if ln.startswith("violation type:"))
    boxes = sum(1 for ln in lines if re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+", ln))
    if boxes != n or (lines and n == 0):
        raise FlowError(f"route DRC report unread: {n} 'violation type:' lines, {boxes} boxes")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"route metrics lack {key}")
    m = metrics[key]
    if not isinstance(m, int) or m != n:
        raise FlowError(f"route DRC report counts {n}, metrics {key} = {m!r}")
    return n


def parse_sta(log_text):
    """(setup_ns, hold_ns) from flow/sta.tcl's log. Every driver must carry parasitics, and
    check_setup must find nothing (no port without a delay, no unclocked register, no
    unconstrained endpoint, no loop)."""
    setup_faults = re.findall(r"^Warning: There (?:are|is) \d+ .*$", log_text, re.M)
    if setup_faults:
        raise FlowError("check_setup: " + "; ".join(setup_faults))
    found = {}
    for kind in ("max", "min"):
        hits = re.findall(rf"^worst slack {kind} (\S+)\s*$", log_text, re.M)
        if len(hits) != 1:
            raise FlowError(f"STA log holds {len(hits)} 'worst slack {kind}' lines, not one")
        try:
            v = float(hits[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {hits[0]}") from None
        if not math.isfinite(v) or abs(v) > 1e6:
            raise FlowError(f"worst slack {kind} is {hits[0]}: no constrained path")
        found[kind] = v
    for what in ("unannotated", "partially unannotated"):
        hits = re.findall(rf"^Found (\d+) {what} drivers\.", log_text, re.M)
        if not hits:
            raise FlowError(f"STA log lacks the count of {what} drivers")
        if int(hits[0]) != 0:
            raise FlowError(f"{hits[0]} {what} drivers: parasitics missing")
    return found["max"], found["min"]


def run(cmd, log, env=None):
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=WORK)
    if p.returncode != 0:
        with open(log) as f:
            tail = f.read()[-3000:]
        raise FlowError(f"{' '.join(cmd[:3])} ... exited {p.returncode}; {log}:\n{tail}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--png", help="render the routed block's GDS into this PNG")
    args = ap.parse_args()
    t0 = time.time()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME is not set or holds no ORFS Makefile")
    rtl = os.path.join(ROOT, "rtl", "stiloop_cal.sv")
    if not os.path.isfile(rtl):
        raise FlowError(f"{rtl} is missing")
    for d in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(WORK, d), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")   # yosys-abc hangs with a long TMPDIR
    cores = os.environ.get("FLOW_CORES", "2")
    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}", f"WORK_HOME={WORK}",
            f"FLOW_HOME={flow_home}", f"NUM_CORES={cores}"]
    run(make + ["finish"], os.path.join(WORK, "flow.log"), env)

    sub = os.path.join(PLATFORM, DESIGN, "base")
    results, reports, logs = (os.path.join(WORK, d, sub) for d in ("results", "reports", "logs"))
    try:
        with open(os.path.join(reports, "5_route_drc.rpt")) as f:
            drc = f.read()
        with open(os.path.join(logs, "5_2_route.json")) as f:
            metrics = json.load(f)
    except (OSError, ValueError) as e:
        raise FlowError(f"route report unreadable: {e}") from None
    violations = count_route_violations(drc, metrics)

    slack = {}
    for corner, lib in LIBS.items():
        e = dict(env, STA_CORNER=corner,
                 STA_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", lib),
                 STA_ODB=os.path.join(results, "6_final.odb"),
                 STA_SPEF=os.path.join(results, "6_final.spef"),
                 STA_SDC=os.path.join(ROOT, "flow", "constraint.sdc"))
        log = os.path.join(WORK, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "sta.tcl")],
            log, e)
        with open(log) as f:
            slack[corner] = parse_sta(f.read())

    if args.png:
        gds = os.path.join(results, "6_final.gds")
        subprocess.run([sys.executable, os.path.join(ROOT, "layout", "render.py"), gds,
                        os.path.abspath(args.png), "600", "600"], check=True)

    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    cpu = ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime
    print(f"# stock ORFS flow ({PLATFORM}) on rtl/stiloop_cal.sv; routed block timed with "
          f"RCX parasitics, 5% derate; work in build/flow")
    for corner in LIBS:
        print(f"# {corner}: {LIBS[corner]}")
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"# wall {time.time() - t0:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        sys.exit(f"flow/run.py: {e}")
