#!/usr/bin/env python3
"""Whole-modulator transient benches, run by signoff as command benches (one run a corner and
sample, in $SIGNOFF_DIR, with the kit's models in $SIGNOFF_HEADER and the leaf cells in
$SIGNOFF_NETLIST). Each runs the whole circuit from a supply ramp as a chain of pieces restarted
from the last accepted state (benches/chain.py), and prints its piece and restart counts, its run
and CPU seconds and its CPU seconds per simulated cycle (cpu_s_per_cycle); a chain that cannot be
completed exits non-zero with no figure.

    loop.py step     0 -> +60 nA with the trim code held at 00000. Window 1, at zero input, is
                     cycles 12-44 (32 cycles, the offset row's window); the step comes at the end
                     of window 1 and window 2 is the row's 200 cycles after it, 44-244. Each is
                     read as I_FS mean(y) + C_int1 dv1 / (N T_s): with the charge left on C_int1
                     counted, the zero-input reading errs only by the reading of v1 over N T_s
                     (about 0.01 nA over 32 cycles for kT/C on C_int1, 0.05 nA for 1 mV), so the
                     short first window costs no accuracy that the row can see.
                     Prints step_na, both readings and INT1's peak swing a side (review R8).
                     Before the chain, the model's block runs at the same corner and sample
                     (benches/blockchar.py); after it, the model's step over the same windows
                     (model/modulator.py step_na) and agreement_na, its distance from step_na.
    loop.py offset [IDARK]
                     5 nA of dark current (or IDARK, such as 17n, for a recorded run outside CI),
                     trim 00000, 4 cycles of rst, 8 of settling, 32 measured, read alike; prints
                     offset_na, the reading further from zero of two: one with the nominal I_FS
                     and C_int1, one with both scaled by the corner's MIM capacitance per area.
    loop.py cm       32 cycles from the supply ramp with 5 nA of dark current: each integrator's
                     output common mode against vcmo, the largest error over every time point
                     of cycles 16-32 (int*_cm_err_mv, the locked rows' figures; design review
                     N1), with the largest at the end of each phase (30 ns before the clock
                     edge) printed beside it (int*_cm_phase_end_mv), and INT2's output at the
                     first strobe after rst (review L6). Writes cm.wave for benches/plot_cm.py.
    loop.py power    the same 32 cycles: the power of the supply (which feeds both bias
                     currents), references, levels, clock, reset and code pins, averaged over
                     cycles 16-32 (the detector's currents are the signal and are left out).
    loop.py restart  the restart check of the chain (design review L1), outside CI: the same 12
                     cycles in pieces of up to 40 us and broken every 3.3 us; prints the largest
                     difference of x1 and x2 a side at the phase ends (state_diff_mv) and at
                     every instant (waveform_diff_mv), and the differing bits.
    loop.py agreement
                     design review M1, outside CI (make agreement): the step's stimulus through
                     cycle 120 on the chain as CI runs it, then 16 cycles that the decision check
                     did not flag, drawn with a fixed seed, each rerun from the same state on the
                     chain's tight setting; prints the bits that differ (agree_bit_differences).
    loop.py cost     outside CI (make cost): the first 40 cycles of the offset's stimulus;
                     prints the chain's CPU seconds per simulated cycle (cpu_s_per_cycle, which
                     every whole-circuit bench prints too) on the circuit that its configuration
                     gives, to weigh a drawn block's extraction before it enters CI.
Every chain prints its decision retries (a flagged stretch run again on the tight setting) and
the cycles whose decision is still one that no working comparator makes (cycles_refused).
"""
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

import blockchar  # noqa: E402
import chain  # noqa: E402
import harness  # noqa: E402
from model import characterise as ch  # noqa: E402
from model import measure as m  # noqa: E402
from model import modulator as md  # noqa: E402

T_S = harness.T_S
TCLK0 = harness.TCLK0
PARENTS = ["cells/int1.spice", "cells/int2.spice", "cells/stiloop.spice"]
CAP_AREA_TYP = 1.5e-15           # the kit's typical cap_cmim capacitance per um^2
wave_file = chain.wave_file

LOOP_PROBES = [("bs", "v(bs)"), ("x1p", "v(xdut.x1p)"), ("x1n", "v(xdut.x1n)"),
               ("x2p", "v(xdut.x2p)"), ("x2n", "v(xdut.x2n)"), ("vcmo", "v(vcmo)"),
               ("capa", "v(cap_probe)")]
# the comparator's view of INT2's output: its input gates (behind the kickback resistors of
# cells/comp.spice) and its strobe, for the decision check (design review M1)
CHECK_PROBES = [("bs", "v(bs)"), ("g2p", "v(xdut.xcmp.ginp)"), ("g2n", "v(xdut.xcmp.ginn)"),
                ("phic", "v(xdut.phic)")]
# what the step bench writes to loop.wave for benches/plot_step.py (which reads its windows)
STEP_WAVE = [n for n, _ in LOOP_PROBES] + [n for n, _ in CHECK_PROBES if n != "bs"]
CM_PROBES = LOOP_PROBES[1:6] + [("inp", "v(inp)"), ("inn", "v(inn)"), ("vcmi", "v(vcmi)")]
# every source of the harness but the detector's: (name, its positive node)
POWER_SOURCES = [("vsup", "vsup")] + [(f"v{n}_s", f"{n}_s") for n in
                                      ("vrefp", "vrefn", "vcmo", "vcmi", "vtrimp", "vtrimn",
                                       "clk", "rst", "t4", "t3", "t2", "t1", "t0")]
POWER_PROBES = [p for s, n in POWER_SOURCES for p in ((f"v_{s}", f"v({n})"),
                                                       (f"i_{s}", f"i({s})"))]


def t_sample(k):
    """Mid-phi1 of cycle k: the point of the cycle where bits and v1 are read."""
    return TCLK0 + k * T_S + T_S / 4


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"loop.py: {name} is not set: run me through signoff")
    return v


FIRST_STROBE = 4    # the first strobe after rst (clkgen releases it at the phi2 of cycle 3)


def decision_check(vdd):
    """The chain's check (benches/chain.py run): among the cycles from FIRST_STROBE on that end
    at or after t_from, the first with a decision that no working comparator makes
    (model/measure.py decision_error_mask); returns a time 50 ns before the clock edge of the
    cycle before it, or None. A cycle back: the wrong bit may come from a latch that flipped at
    the phase edge before the strobe (the strobe release latch in clkgen lost its state at the
    mid-cycle edge of the cycle before: docs/design-notes/benches.md section 8)."""
    def check(t, v, t_from):
        ks = [k for k in range(FIRST_STROBE, int((t[-1] - TCLK0) / T_S) + 1)
              if t_from <= TCLK0 + (k + 1) * T_S - 50e-9 <= t[-1]]
        if not ks:
            return None
        bad = m.decision_error_mask(*decisions(t, v, vdd, ks))
        if not bad.any():
            return None
        return TCLK0 + (ks[int(np.argmax(bad))] - 1) * T_S - 50e-9
    return check


def checked_cycles(t):
    """The cycles from FIRST_STROBE whose late bit read lies inside the waveform."""
    return list(range(FIRST_STROBE, int((t[-1] + 50e-9 - TCLK0) / T_S)))


def deck_head(title):
    """The lines of a whole-circuit deck before the sources: its title, the kit's models and the
    leaf cells that signoff gives the run, and the parent cells."""
    head = [title, f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    return head + [f".include {os.path.join(ROOT, p)}" for p in PARENTS]


def run_loop(params, tstop, probes, label="", **kw):
    """The whole circuit under the harness, chained from 0 to tstop, with the decision check;
    prints the chain's counts, and the cycles whose decision no working comparator makes after
    the tight rerun (refused: a window that holds one reads no figure)."""
    head = deck_head("* stiloop whole-loop transient (benches/loop.py, benches/chain.py)")
    names = [n for n, _ in probes]
    need = [p for p in CHECK_PROBES if p[0] not in names]
    t, v, stats = chain.run(head, params, tstop, env("SIGNOFF_DIR"), probes + need, tag=label,
                            check=decision_check(params["vdd"]), **kw)
    ks = checked_cycles(t)
    bad = m.decision_error_mask(*decisions(t, v, params["vdd"], ks))
    refused = [k for k, b in zip(ks, bad) if b]
    print(f"{label}pieces = {stats['pieces']}")
    print(f"{label}restarts = {stats['restarts']}")
    print(f"{label}decision_retries = {stats['retries']}")
    print(f"{label}cycles_checked = {len(ks)}")
    print(f"{label}cycles_refused = {len(refused)}")
    if refused:
        print(f"loop.py: {label}refused cycles: {' '.join(str(k) for k in refused)}",
              file=sys.stderr)
    print(f"{label}cpu_seconds = {stats['cpu_seconds']:.1f}")
    # the chain's cost per simulated clock cycle (CI's budget, architecture section 6): its CPU
    # seconds over the cycles from 0 to tstop, the figure that the review table compares
    print(f"{label}cpu_s_per_cycle = {stats['cpu_seconds'] / (tstop / harness.T_S):.2f}")
    return t, v, stats


def write_wave(name, t, v, names):
    """The joined waveforms, as ngspice's wrdata writes them (a time, value pair a vector), in
    the run folder: for the plots (benches/plot_step.py, benches/plot_cm.py)."""
    with open(os.path.join(env("SIGNOFF_DIR"), name), "w") as f:
        for row in zip(t, *(v[n] for n in names)):
            f.write(" ".join(f"{row[0]:.12e} {x:.9e}" for x in row[1:]) + "\n")


STROBE_LEAD = 1e-9   # the comparator's input is read this long before its strobe starts


def strobes(t, v, vdd, ks):
    """The start of cycle k's strobe: phic's rising crossing of a tenth of vdd (the tail switch
    still off) near the clock edge that starts cycle k (clkgen raises it after phi2d falls, in
    the gap before phi1). A cycle without one is refused, by its number: clkgen gave no strobe
    there (a release latch that lost rst's fall delays the first strobe by a cycle)."""
    out = []
    for k in ks:
        try:
            out += list(m.first_rising(t, v["phic"], vdd / 10, [TCLK0 + k * T_S - T_S / 8],
                                       T_S / 4))
        except m.StreamError as e:
            raise m.StreamError(f"cycle {k}: no strobe from clkgen ({e})") from e
    return np.array(out)


def decisions(t, v, vdd, ks):
    """For cycles ks: INT2's differential output at the comparator's input gates STROBE_LEAD
    before the strobe starts, the bit at mid-phi1 and the bit 50 ns before the next edge, for
    decision_error_mask. Not later: from the strobe's edge on, the regeneration kicks the gates
    back through the input pair by tens of mV (up to 80 mV at the vdd/2 crossing), by an amount
    that depends on the solver's steps through the edge (the agreement run, benches.md
    section 10)."""
    x2 = m.sample(t, v["g2p"] - v["g2n"], strobes(t, v, vdd, ks) - STROBE_LEAD)
    bits = m.bits_from_levels(m.sample(t, v["bs"], [t_sample(k) for k in ks]), vdd)
    late = m.bits_from_levels(m.sample(t, v["bs"], [TCLK0 + (k + 1) * T_S - 50e-9 for k in ks]),
                              vdd)
    return x2, bits, late


def window(t, v, vdd, k0, n):
    """Read cycles k0 .. k0+n-1: (current in A, bits). A window with a cycle whose decision no
    working comparator makes (model/measure.py decision_errors) is refused."""
    x2, bits, late = decisions(t, v, vdd, range(k0, k0 + n))
    bad = m.decision_errors(x2, bits, late)
    if bad:
        raise m.StreamError(f"{bad} of {n} cycles from cycle {k0} with a decision that no working "
                            "comparator makes: the simulation did not resolve the strobe")
    v1 = (v["x1p"] - v["x1n"]) / 2.0          # one side's share of x1, positive input rises
    a, b = m.sample(t, v1, [t_sample(k0), t_sample(k0 + n)])
    return m.window_reading(bits, a, b), bits


def peak_swing(t, v):
    """INT1's largest excursion a side from vcmo after rst, V."""
    after = t >= TCLK0 + 4 * T_S
    return max(np.abs(v["x1p"] - v["vcmo"])[after].max(),
               np.abs(v["x1n"] - v["vcmo"])[after].max())


STEP_WINDOWS = ((12, 32), (44, 200))   # (first cycle, cycles): zero input, then the 60 nA step


def step(p):
    # the model's block runs first: a failed one ends the bench before the long chain
    blocks, char_cpu, char_extra = blockchar.characterise()
    (k1, n0), (k2, n) = STEP_WINDOWS
    p.update(idark=0.0, istep=60e-9, tstep=t_sample(k2))
    t, v, _ = run_loop(p, t_sample(k2 + n) + 0.2e-6, LOOP_PROBES)
    write_wave("loop.wave", t, v, STEP_WAVE)
    i0, b0 = window(t, v, p["vdd"], k1, n0)
    i1, b1 = window(t, v, p["vdd"], k2, n)
    print(f"i_zero_na = {i0 * 1e9:.4f}")
    print(f"i_step_na = {i1 * 1e9:.4f}")
    print(f"ones_zero = {int(b0.sum())}")
    print(f"ones_step = {int(b1.sum())}")
    print(f"step_na = {(i1 - i0) * 1e9:.4f}")
    print(f"x1_peak_mv = {peak_swing(t, v) * 1e3:.1f}")
    blockchar.report(blocks, char_cpu, char_extra)
    ms, mi0, mi1 = md.step_na(blocks, windows=STEP_WINDOWS, step=p["istep"], code=p["code"])
    print(f"model_i_zero_na = {mi0:.4f}")
    print(f"model_i_step_na = {mi1:.4f}")
    print(f"model_step_na = {ms:.4f}")
    print(f"agreement_na = {abs(ms - (i1 - i0) * 1e9):.4f}")


def offset(p, idark):
    k1, n = 12, 32
    p.update(idark=idark, istep=0.0, tstep=1.0)
    t, v, _ = run_loop(p, t_sample(k1 + n) + 0.2e-6, LOOP_PROBES)
    i_nom, bits = window(t, v, p["vdd"], k1, n)
    scale = float(v["capa"][-1]) / CAP_AREA_TYP
    i_act = i_nom * scale
    print(f"offset_nominal_na = {i_nom * 1e9:.4f}")
    print(f"offset_actual_na = {i_act * 1e9:.4f}")
    print(f"cap_scale = {scale:.4f}")
    print(f"ones = {int(bits.sum())}")
    print(f"offset_na = {m.larger_magnitude(i_nom, i_act) * 1e9:.4f}")
    print(f"x1_peak_mv = {peak_swing(t, v) * 1e3:.1f}")


COST_CYCLES = 40       # the cost run: one 40-cycle stretch of the offset's stimulus


def cost(p):
    """The chain's CPU seconds per simulated cycle on the circuit that the run's configuration
    gives (benches/cost.toml, make cost, outside CI): 40 cycles from the supply ramp with 5 nA of
    dark current and the trim at 00000, as the offset bench runs them."""
    p.update(idark=5e-9, istep=0.0, tstep=1.0)
    run_loop(p, t_sample(COST_CYCLES), LOOP_PROBES)


def phase_ends(k0, k1):
    """The end of each phase (30 ns before each clock edge) of cycles k0 .. k1-1."""
    return [TCLK0 + k * T_S + h * T_S / 2 - 30e-9 for k in range(k0, k1) for h in (1, 2)]


def cm(p):
    p.update(idark=5e-9, istep=0.0, tstep=1.0)
    t, v, _ = run_loop(p, TCLK0 + 32 * T_S + 0.1e-6, CM_PROBES)
    ends = phase_ends(16, 32)
    for k, (a, b) in enumerate((("x1p", "x1n"), ("x2p", "x2n")), 1):
        # design review N1: the locked figure is the largest error over every time point of
        # cycles 16-32, so that a glitch which settles by each phase end still counts
        peak, at_ends = m.cm_error(t, v[a], v[b], v["vcmo"], TCLK0 + 16 * T_S,
                                   TCLK0 + 32 * T_S, ends)
        print(f"int{k}_cm_err_mv = {peak * 1e3:.2f}")
        print(f"int{k}_cm_phase_end_mv = {at_ends * 1e3:.2f}")
    print(f"cm_reads = {len(ends)}")
    # design review L6: INT2's differential output at the first strobe after rst, which clkgen
    # releases at the start of the phi2 after rst falls (mid-phi1 of cycle 3): the strobe at the
    # start of cycle 4, read at that clock edge
    x2 = v["x2p"] - v["x2n"]
    print(f"first_strobe_x2_mv = {m.sample(t, x2, [TCLK0 + 4 * T_S])[0] * 1e3:.1f}")
    write_wave("cm.wave", t, v, [n for n, _ in CM_PROBES])


def power(p):
    p.update(idark=5e-9, istep=0.0, tstep=1.0)
    ta, tb = TCLK0 + 16 * T_S, TCLK0 + 32 * T_S
    t, v, _ = run_loop(p, tb + 0.1e-6, POWER_PROBES)
    groups = {"supply_uw": ["vsup"], "references_uw": [s for s, _ in POWER_SOURCES[1:7]],
              "pins_uw": [s for s, _ in POWER_SOURCES[7:]]}
    total = 0.0
    for label, sources in groups.items():
        pw = -sum(v[f"v_{s}"] * v[f"i_{s}"] for s in sources)
        avg = m.average(t, pw, ta, tb)
        total += avg
        print(f"{label} = {avg * 1e6:.2f}")
    print(f"power_mw = {total * 1e3:.4f}")


def restart(p):
    """The restart check (design review L1): cycles 0-12 with 5 nA of dark current, once in
    pieces of up to 40 us and once broken every 3.3 us (off the clock's grid, so that restarts
    fall at every point of the cycle); x1 and x2 a side compared at the end of each phase of
    cycles 4-12 (after rst; state_diff_mv) and at every instant (waveform_diff_mv), and the bits
    at each cycle's sampling point."""
    p.update(idark=5e-9, istep=0.0, tstep=1.0)
    tstop = t_sample(12) + 0.2e-6
    ta, va, _ = run_loop(dict(p), tstop, LOOP_PROBES, label="long_")
    tb, vb, _ = run_loop(dict(p), tstop, LOOP_PROBES, label="short_", piece=3.3e-6)
    def worst(times):
        return max(np.abs(m.sample(ta, va[n], times) - m.sample(tb, vb[n], times)).max()
                   for n in ("x1p", "x1n", "x2p", "x2n"))
    ks = [t_sample(k) for k in range(4, 12)]
    bits_a = m.bits_from_levels(m.sample(ta, va["bs"], ks), p["vdd"])
    bits_b = m.bits_from_levels(m.sample(tb, vb["bs"], ks), p["vdd"])
    # the integrators' state: at the end of each phase, where the loop reads it
    print(f"state_diff_mv = {worst(phase_ends(4, 12)) * 1e3:.4f}")
    # every instant, edges included (there the two chains' time points differ, and a difference
    # of the interpolated waveforms is no difference of state)
    every = np.linspace(TCLK0 + 4 * T_S, t_sample(12), 4001)
    print(f"waveform_diff_mv = {worst(every) * 1e3:.4f}")
    print(f"bit_differences = {int(np.sum(bits_a != bits_b))}")


AGREE_CYCLES = 120     # the step's stimulus through cycle 120: zero input, then 60 nA from 44
AGREE_SAMPLES = 16     # cycles drawn at each corner
AGREE_SEED = 12        # numpy's default_rng seed: the same cycles at every run of a corner


def agreement(p):
    """Design review M1, outside CI: do the main setting's decisions agree with the tight
    setting's? The step's stimulus through cycle AGREE_CYCLES on the chain as CI runs it (main
    setting, decision check, tight reruns); then AGREE_SAMPLES cycles drawn at random (fixed seed)
    among those that the check did not flag and that the main setting alone made, each rerun on
    the tight setting (benches/chain.py TIGHT) from the main setting's state a quarter cycle
    before the strobe of the cycle before, for three strobes. Prints each rerun's bits against the main
    setting's with the comparator's input at each strobe, and the count of bits that differ: a
    difference is a listed miss of the main setting, not a failure of this run."""
    p.update(idark=0.0, istep=60e-9, tstep=t_sample(44))
    vdd = p["vdd"]
    tstop = t_sample(AGREE_CYCLES) + 0.2e-6
    # each rerun starts a quarter cycle before the clock edge of the cycle before the drawn one
    # (in the phi2 before that strobe) and runs through the late bit read of the cycle after it
    starts = {k: TCLK0 + (k - 1.25) * T_S for k in range(FIRST_STROBE + 1, AGREE_CYCLES - 2)}
    span = 3.25 * T_S + 0.1e-6
    t, v, stats = run_loop(dict(p), tstop, LOOP_PROBES, label="main_",
                           save_at=sorted(starts.values()))
    ks = checked_cycles(t)
    bad = dict(zip(ks, m.decision_error_mask(*decisions(t, v, vdd, ks))))
    x2_main, bits_main, _ = decisions(t, v, vdd, ks)
    by_k = {k: (x, b) for k, x, b in zip(ks, x2_main, bits_main)}

    def main_only(a, b):
        return all(n == chain.MAIN[0] for t0, t1, n in stats["spans"] if t1 > a and t0 < b)

    eligible = [k for k, ts in starts.items()
                if ts in stats["states"] and stats["states"][ts][2] == chain.MAIN[0]
                and not any(bad.get(j, True) for j in (k - 1, k, k + 1))
                and main_only(ts, ts + span)]
    if len(eligible) < AGREE_SAMPLES:
        raise m.StreamError(f"only {len(eligible)} cycles eligible for the agreement run")
    rng = np.random.default_rng(AGREE_SEED)
    picks = sorted(int(k) for k in rng.choice(eligible, AGREE_SAMPLES, replace=False))
    print(f"agree_eligible = {len(eligible)}")
    print(f"agree: cycles drawn: {' '.join(str(k) for k in picks)}", file=sys.stderr, flush=True)
    head = deck_head("* stiloop agreement rerun (benches/loop.py agreement, chain.py TIGHT)")
    probes = LOOP_PROBES + [q for q in CHECK_PROBES if q[0] != "bs"]
    compared, differ, worst_x2, near = 0, 0, 0.0, 0
    cpu = 0.0
    for k in picks:
        state, ts, _ = stats["states"][starts[k]]     # ts: the accepted point at or before
        tt, vt, st = chain.run(head, dict(p), starts[k] + span, env("SIGNOFF_DIR"), probes,
                               tag=f"agree{k}_", t_start=ts, state=state, main=chain.TIGHT)
        cpu += st["cpu_seconds"]
        cyc = [k - 1, k, k + 1]
        x2_t, bits_t, _ = decisions(tt, vt, vdd, cyc)
        row = []
        for j, xt, bt in zip(cyc, x2_t, bits_t):
            xm, bm = by_k[j]
            compared += 1
            differ += int(bm != bt)
            near += int(abs(xm) < 0.05)
            worst_x2 = max(worst_x2, abs(xm - xt))
            row.append(f"{j}:{int(bm)}/{int(bt)}@{xm * 1e3:+.1f}mV")
        print(f"agree: cycle {k} rerun from {ts * 1e6:.3f} us ({st['restarts']} restarts, "
              f"{st['cpu_seconds']:.0f} s): bits main/tight at the comparator's input "
              + " ".join(row), file=sys.stderr, flush=True)
    print(f"agree_reruns = {len(picks)}")
    print(f"agree_bits_compared = {compared}")
    print(f"agree_bits_within_50mv = {near}")
    print(f"agree_bit_differences = {differ}")
    print(f"agree_x2_diff_mv = {worst_x2 * 1e3:.3f}")
    print(f"agree_cpu_seconds = {cpu:.1f}")


def main(argv):
    what = argv[1] if len(argv) >= 2 else ""
    if not (len(argv) == 2 and what in ("step", "offset", "cm", "power", "restart", "agreement",
                                              "cost")
            or len(argv) == 3 and what == "offset"):
        sys.exit("usage: loop.py step | offset [IDARK] | cm | power | restart | agreement | cost")
    start = time.time()
    p = dict(vdd=float(env("SIGNOFF_VDD")), code=0)
    if what == "offset":
        idark = float(argv[2].replace("n", "e-9")) if len(argv) == 3 else 5e-9
        offset(p, idark)
    else:
        {"step": step, "cm": cm, "power": power, "restart": restart,
         "agreement": agreement, "cost": cost}[what](p)
    print(f"run_seconds = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (m.StreamError, chain.ChainError, ch.CharError, md.ModelError) as e:
        sys.exit(f"loop.py: {e}")
