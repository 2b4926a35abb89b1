"""The power-up calibration on the modulator's model (the cal bench, benches/cal.py): the
controller (rtl/stiloop_cal.sv) in Icarus, cycle by cycle through cocotb, around
model/modulator.py's Modulator on the parameters that the run's own block runs measured at its
corner and mismatch sample. Run by benches/cal.py through tb/run.py's icarus_test.

Each cycle is driven as in the controller's own bench (tb/test_stiloop_cal.py): the controller's
outputs are read at the falling edge (mid cycle); the model runs that cycle at the trim code read
and its bit goes to bs, which the controller samples at the next rising edge. While mod_rst is
high the model is held in reset (both integrators at zero, bs at 0). The detector carries its
dark current alone: the emitter is off through the search, and after ready the residual is read
with no light on the detector (no target in front of it).

Input, $CAL_INPUT (JSON): blocks (model/modulator.py to_dict), cases [{name, dark_na, seed}],
settle and read (cycles after ready before and in the residual's window), limit (cycles to wait
for ready). Output, $CAL_SUMMARY (JSON): for each case the cycle at which ready rose, the trim
word of every cycle, the bits, whether the code and ready held after ready, and x1 at the ends of
the residual's window with the window's bits (benches/cal.py reads the residual from them).
"""
import json
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import loop as lp  # noqa: E402
from model import modulator as md  # noqa: E402
from test_stiloop_cal import T_CLK_NS, read_bits  # noqa: E402


async def calibrate(dut, blocks, name, dark_na, seed, settle, read, limit):
    """One power-up: reset, the search to ready, then settle + read cycles at the code held."""
    mod = md.Modulator(blocks, limit + settle + read + 8, seed=seed)
    dut.bs.value = 0
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    words, bits = [], []
    ready_cycle = None
    held = True
    x1_start = x1_end = None
    k = 0
    while True:
        if k > 0:
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
        t, r, m = read_bits(dut.trim), read_bits(dut.ready), read_bits(dut.mod_rst)
        if None in (t, r, m):
            raise AssertionError(f"{name}: an output of the controller unknown in cycle {k}")
        if r and ready_cycle is None:
            ready_cycle = k
        if ready_cycle is None and k >= limit:
            break                                   # no ready within the limit: no window
        if ready_cycle is not None and k > ready_cycle:
            held = held and r == 1 and t == words[ready_cycle]
        if ready_cycle is not None and k == ready_cycle + settle:
            x1_start = mod.x1
        if m:
            mod.reset()
            b = 0
        else:
            b = 1 if mod.step(dark_na * 1e-9, lp.signed(t)) > 0 else 0
        words.append(t)
        bits.append(b)
        dut.bs.value = b
        k += 1
        if ready_cycle is not None and k == ready_cycle + settle + read:
            x1_end = mod.x1
            break
    return {"case": name, "dark_na": dark_na, "seed": seed, "ready_cycle": ready_cycle,
            "held": held, "words": words, "bits": bits, "x1_start": x1_start, "x1_end": x1_end}


@cocotb.test()
async def cal_runs(dut):
    with open(os.environ["CAL_INPUT"]) as f:
        spec = json.load(f)
    blocks = md.from_dict(spec["blocks"])
    Clock(dut.clk, T_CLK_NS, unit="ns").start()
    dut.rst_n.value = 0
    dut.bs.value = 0
    await Timer(4 * T_CLK_NS, unit="ns")
    out = []
    for c in spec["cases"]:
        out.append(await calibrate(dut, blocks, c["name"], c["dark_na"], c["seed"],
                                   spec["settle"], spec["read"], spec["limit"]))
    with open(os.environ["CAL_SUMMARY"], "w") as f:
        json.dump({"cases": out}, f)
