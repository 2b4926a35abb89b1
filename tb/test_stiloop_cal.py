"""Self-checking bench of the calibration controller (rtl/stiloop_cal.sv) around the loop model
(model/loop.py), cycle by cycle in Icarus through cocotb. Run by tb/run.py.

Each cycle: after the rising edge the controller's outputs are read at the falling edge (mid
cycle); the model runs that cycle at the trim word read, with the detector lit only while emit_en
is high, and its bit is driven on bs, which the controller samples at the next rising edge (the
comparator latches bs in the clock's low phase and holds it for the next cycle). mod_rst holds
the model in reset and bs at 0.

Cycle k is the interval after the k-th rising edge after rst_n rises; cycle 0 is the interval
before the first edge. Checks of every case:
  residual  |offset + trim(code)| within 1.1 nA, the residual budget of architecture section 4
            (beyond the trim's reach: the code at that end of the range);
  ready     ready rises by cycle 2,560;
  held      code, ready and emit_en unchanged over 400 cycles after ready, detector lit;
  emit      emit_en low through reset and search, equal to ready on every cycle;
  mod_rst   high during rst_n low and in cycles 0-3, low from cycle 4 on;
  search    every cycle's trim word as model/search.py's search (architecture section 4:
            triangular-weighted counts, five bits and the final +/-1 code comparison) makes it
            from the bits the controller was given.
The R2 sweep reads each trim table's 32 codes through the model, one check for each step.
Results go to $CTRL_SUMMARY (JSON) for tb/run.py, which prints the figures.
"""
import json
import os
import sys

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import loop as lp  # noqa: E402
from model import search as sr  # noqa: E402

T_CLK_NS = 3906               # 256 kHz
RST_CYC = sr.RST_CYC
READY_LIMIT = 2560            # specification: ready by cycle 2,560
BUDGET_NA = 1.1               # architecture section 4: 0.5 + 0.5 + 0.1 nA (limit 1.5)
HOLD_CYC = 400
I_LIT_NA = 40.0               # detector current while the emitter is on
NOISE_NA = 0.1                # input noise a cycle: 0.3 pA/rtHz over f_s/2 is 0.11 nA rms

# trim tables, indexed by the port's 5-bit word
NOMINAL = lp.trim_table()
# int1_packet at tt_1p20V_27C, schematic: code 0 and each bit's step (design note comp-clkgen)
MEASURED_TT = lp.trim_table((0.994, 1.988, 3.975, 7.949, -15.897), -0.006)
# design review R7: the capacitor corners scale the steps and I_FS together by 0.9 or 1.1
CAP_BCS = lp.trim_table([0.9 * s for s in lp.NOMINAL_STEPS_NA])
CAP_WCS = lp.trim_table([1.1 * s for s in lp.NOMINAL_STEPS_NA])
# steps off by up to 0.1 LSB (the trim's DNL limit), worst at the -1/0 carry
DNL = lp.trim_table((1.05, 1.95, 4.05, 7.95, -16.1))

TABLES = {"nominal": (NOMINAL, 90.0), "measured_tt": (MEASURED_TT, 90.0),
          "cap_bcs": (CAP_BCS, 81.0), "cap_wcs": (CAP_WCS, 99.0), "dnl": (DNL, 90.0)}


def cases():
    """(name, offset nA, table, noise nA rms a cycle, seed). Offsets are before trim."""
    out = []
    seed = 100
    # design review R1: the net offset within +/-0.3 nA of each trial point
    for p in (0, 8, -8, 4, -4, 2, -2, 1, -1):
        for d in (-0.3, 0.0, 0.3):
            seed += 1
            out.append((f"r1_{p:+d}{d:+.1f}", p + d, "measured_tt", NOISE_NA, seed))
    # half an LSB: either neighbour is right (residual 0.5 nA)
    for off in (0.5, -0.5, 7.5, -8.5):
        seed += 1
        out.append((f"half_{off:+.1f}", off, "nominal", NOISE_NA, seed))
    # the ends of the range and beyond (design review R1)
    for off in (16.0, 16.3, 15.7, -15.0, -15.3, -14.7, -16.0, 20.0, -20.0, 40.0, -40.0):
        seed += 1
        out.append((f"end_{off:+.1f}", off, "measured_tt", NOISE_NA, seed))
    # design review R2: offsets of both signs
    for off in (-3.0, 3.0):
        seed += 1
        out.append((f"r2_{off:+.0f}", off, "measured_tt", NOISE_NA, seed))
    # design review R7: +/-12 nA (the design target) with the capacitor corners' steps
    for tab in ("cap_bcs", "cap_wcs"):
        for off in (12.0, -12.0):
            seed += 1
            out.append((f"r7_{tab}_{off:+.0f}", off, tab, NOISE_NA, seed))
    # every code reached: the offset that code c nulls, with a seeded dither within +/-0.3 nA
    rng = np.random.default_rng(7)
    for c in range(-16, 16):
        seed += 1
        d = float(np.round(rng.uniform(-0.3, 0.3), 3))
        out.append((f"code_{c:+d}", -MEASURED_TT[lp.word(c)] + d, "measured_tt", NOISE_NA, seed))
    # DNL-limited steps and a noisier input
    for off in (0.7, -0.7, 4.6, -9.4):
        seed += 1
        out.append((f"dnl_{off:+.1f}", off, "dnl", NOISE_NA, seed))
    for off in (2.2, -5.8):
        seed += 1
        out.append((f"noise1_{off:+.1f}", off, "measured_tt", 1.0, seed))
    return out


def reference_search(bits):
    """The search of model/search.py from the bits the controller was given.

    bits[k] is the bit driven in cycle k (sampled at edge k + 1). Returns the trim word
    expected in each cycle up to and including the first held cycle."""
    def bit(k, word):
        if k >= len(bits):
            raise IndexError(f"no bit given in cycle {k}")
        return bits[k]
    return sr.search(bit)[0]


class Record:
    def __init__(self):
        self.rows = []
        self.misses = []

    def check(self, case, what, ok, detail):
        self.rows.append({"case": case, "check": what, "ok": bool(ok), "detail": detail})
        if not ok:
            self.misses.append(f"{case}: {what}: {detail}")


def read_bits(sig):
    """A signal's value as an integer, or None when any bit is x or z."""
    v = str(sig.value)
    if not v or any(ch not in "01" for ch in v):
        return None
    return int(v, 2)


async def run_case(dut, rec, name, offset, table_name, noise, seed, reset_midway=None):
    table, i_fs = TABLES[table_name]
    model = lp.Loop(offset, table, i_fs, noise, seed)
    # reset: two cycles with rst_n low, released mid cycle
    dut.bs.value = 0
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    in_reset_ok = (read_bits(dut.mod_rst) == 1 and read_bits(dut.emit_en) == 0
                   and read_bits(dut.ready) == 0)
    dut.rst_n.value = 1
    trims, readys, emits, rsts, bits = [], [], [], [], []
    ready_cycle = None
    k = 0
    total = sr.READY + HOLD_CYC + 40
    while k < total:
        if k > 0:
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
        if reset_midway is not None and k == reset_midway:
            # a reset in the middle of the search: the search restarts from its beginning
            dut.rst_n.value = 0
            await FallingEdge(dut.clk)
            in_reset_ok = in_reset_ok and read_bits(dut.mod_rst) == 1 and read_bits(dut.ready) == 0
            dut.rst_n.value = 1
            trims, readys, emits, rsts, bits = [], [], [], [], []
            model.reset()
            reset_midway, k = None, 0
        t, r, e, m = (read_bits(dut.trim), read_bits(dut.ready), read_bits(dut.emit_en),
                      read_bits(dut.mod_rst))
        if None in (t, r, e, m):
            rec.check(name, "known outputs", False, f"unknown output in cycle {k}")
            return
        trims.append(t)
        readys.append(r)
        emits.append(e)
        rsts.append(m)
        if r and ready_cycle is None:
            ready_cycle = k
            total = k + HOLD_CYC
        if m:
            model.reset()
            b = 0
        else:
            b = model.step(t, I_LIT_NA if e else 0.0)
        bits.append(b)
        dut.bs.value = b
        k += 1

    # residual at the code held
    code_word = trims[-1]
    residual = offset + table[code_word]
    lo, hi = min(table), max(table)
    if -offset > hi + 0.5:
        ok, want = code_word == lp.word(15), "code +15 (beyond reach)"
    elif -offset < lo - 0.5:
        ok, want = code_word == lp.word(-16), "code -16 (beyond reach)"
    else:
        ok, want = abs(residual) <= BUDGET_NA, f"|residual| <= {BUDGET_NA}"
    rec.check(name, "residual", ok,
              f"code {lp.signed(code_word):+d}, residual {residual:+.3f} nA, {want}")
    rec.check(name, "ready", ready_cycle is not None and ready_cycle <= READY_LIMIT,
              f"ready in cycle {ready_cycle}")
    if ready_cycle is None:
        return
    after = range(ready_cycle, len(trims))
    held = all(trims[i] == code_word and readys[i] == 1 and emits[i] == 1 for i in after)
    rec.check(name, "held", held and len(after) >= HOLD_CYC,
              f"{len(after)} cycles after ready, code {'held' if held else 'moved'}")
    emit_ok = all(emits[i] == readys[i] for i in range(len(emits))) and not any(emits[:ready_cycle])
    rec.check(name, "emit", emit_ok and in_reset_ok, "emit_en low until ready, then high")
    rst_ok = all(rsts[i] == (1 if i < RST_CYC else 0) for i in range(len(rsts)))
    rec.check(name, "mod_rst", rst_ok and in_reset_ok,
              f"high in cycles 0-{RST_CYC - 1} and in reset: {rst_ok and in_reset_ok}")
    expect = reference_search(bits)
    n = min(len(expect), len(trims))
    wrong = [i for i in range(n) if trims[i] != expect[i]]
    rec.check(name, "search", not wrong and len(trims) >= len(expect),
              "trial codes as the reference" if not wrong else
              f"{len(wrong)} cycles differ, first {wrong[0]}: {trims[wrong[0]]} not {expect[wrong[0]]}")
    return {"case": name, "offset_na": offset, "table": table_name, "noise_na": noise,
            "code": lp.signed(code_word), "residual_na": round(residual, 4),
            "ready_cycle": ready_cycle}


@cocotb.test()
async def controller_bench(dut):
    rec = Record()
    results = []
    Clock(dut.clk, T_CLK_NS, unit="ns").start()
    dut.rst_n.value = 0
    dut.bs.value = 0
    await Timer(10 * T_CLK_NS, unit="ns")

    # R2: each table's 32 codes through the model, rising in nA at every step
    sweeps = {}
    for tname in ("nominal", "measured_tt", "cap_bcs", "cap_wcs", "dnl"):
        table, i_fs = TABLES[tname]
        r = lp.sweep(lp.Loop(0.0, table, i_fs, NOISE_NA, seed=11), settle=16, n=4096)
        sweeps[tname] = [round(v, 4) for v in r]
        for c in range(-15, 16):
            d = r[c + 16] - r[c + 15]
            rec.check(f"r2_sweep_{tname}", f"step {c - 1:+d}->{c:+d}", d > 0, f"{d:+.3f} nA")

    for name, offset, tname, noise, seed in cases():
        res = await run_case(dut, rec, name, offset, tname, noise, seed)
        if res:
            results.append(res)
    res = await run_case(dut, rec, "reset_midway_+5.2", 5.2, "measured_tt", NOISE_NA, 999,
                         reset_midway=1000)
    if res:
        results.append(res)

    summary = {"checks": len(rec.rows), "failures": len(rec.misses), "misses": rec.misses,
               "cases": results, "sweeps": sweeps, "rows": rec.rows}
    path = os.environ.get("CTRL_SUMMARY", "ctrl_summary.json")
    with open(path, "w") as f:
        json.dump(summary, f, indent=1)
    dut._log.info("checks = %d, failures = %d", len(rec.rows), len(rec.misses))
