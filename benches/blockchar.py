"""The model's block runs at the run's own corner and sample (architecture section 5): short
ngspice decks on the cells that signoff hands the command bench ($SIGNOFF_HEADER: models,
temperature, seed and vdd; $SIGNOFF_NETLIST: the leaf cells, INT1's extracted), each run in
$SIGNOFF_DIR, one after the other on one thread:

    char_int.sp    INT1 into INT2, 18.5 cycles open loop: the input's gain (C_int1 as built),
                   DAC1's packet, the trim's code-0 current and five steps, C_s2 / C_int2,
                   DAC2's packet, INT2's offset (fitted in model/characterise.py)
    char_ota.sp    each OTA's DC gain over its output level: leak and clipping
    char_comp.sp   the comparator's threshold after a 1 and after a 0: offset and hysteresis
    noise.sp       the noise bench's terms (OTA1 noise sampled by C_sw, its noise on the input
                   capacitance, DAC1 and trim kT/C), each at 1 kHz

Nothing is read from another run. A deck that ngspice ends with an error, a figure not printed,
a waveform that stops short, or a fit that is not the linear integrator raises CharError, and
the bench prints no figure. characterise() returns the model's Blocks and the CPU seconds that
the block runs took.
"""
import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import characterise as ch  # noqa: E402
from model import measure as m  # noqa: E402

CAP_AREA_TYP = 1.5e-15        # the kit's typical cap_cmim capacitance per um^2
PARENTS = ["cells/int1.spice", "cells/int2.spice"]


# A second try of char_int on another solver setting, if the first stops (an ngspice error, or a
# waveform that ends short: the trapezoidal run of the schematic INT1 ended at 45 us without a
# message) or its fit is not clean: gear at reltol 1e-4 with a 20 ns largest step, the setting of
# int1_packet (50 s of CPU at tt_1p20V_27C); a second failure fails the run.
RETRY = [(".option method=trap klu abstol=1e-10 reltol=1e-4", ".option method=gear reltol=1e-4"),
         ("tran 2n 72.4u 0 200n", "tran 2n 72.4u 0 20n")]
INT_FIGS = ["cap_area", "int1_cm_peak_mv", "int2_cm_peak_mv"]


def env(name):
    v = os.environ.get(name)
    if not v:
        raise ch.CharError(f"{name} is not set: run me through signoff")
    return v


def cpu_seconds():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def write_deck(deck, workdir, swaps=()):
    """The deck from benches/ with the run's models and cells: its title, the includes of
    $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the parents of the leaf cells (the deck's own
    .include lines of cells are dropped), then its body, with the lines of swaps replaced and
    $ROOT read as the project's root (noise.sp calls benches/noisefold.py)."""
    with open(os.path.join(HERE, deck)) as f:
        text = f.read().replace("$ROOT", ROOT)      # as signoff gives a deck its root
    for old, new in swaps:
        if old not in text:
            raise ch.CharError(f"{deck}: no line '{old}' to replace for the second try")
        text = text.replace(old, new)
    lines = text.splitlines()
    out = [lines[0], f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    out += [f".include {os.path.join(ROOT, p)}" for p in PARENTS]
    out += [ln for ln in lines[1:] if not ln.lower().startswith(".include")]
    path = os.path.join(workdir, ("retry_" if swaps else "run_") + deck)
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def run_ngspice(path, workdir):
    """ngspice -b on path in workdir: (its exit status, its standard output, its standard error).
    The two go to separate files (path's stem + .log and .err): ngspice writes its notes to
    standard error unbuffered while its echo lines wait in a buffer, so one file took a note in
    the middle of a figure's line ('ota1_gain_db = 63.1Note: Starting source stepping', the cal
    bench at ff_1p32V_m40C sample 5), and that figure was lost."""
    out, err = path[:-3] + ".log", path[:-3] + ".err"
    with open(out, "w") as fo, open(err, "w") as fe:
        rc = subprocess.run(["ngspice", "-b", path], stdout=fo, stderr=fe, cwd=workdir).returncode
    return rc, open(out, errors="replace").read(), open(err, errors="replace").read()


def run_deck(deck, names, workdir, swaps=()):
    """Run one deck; return its standard output and the figures named (model/characterise.py
    figures), which are read from the standard output only. An error in either stream, or a
    non-zero exit status, raises CharError."""
    path = write_deck(deck, workdir, swaps)
    rc, text, err = run_ngspice(path, workdir)
    see = f"see {path[:-3]}.log and {path[:-3]}.err"
    for bad in ("Error:", "error:", "Timestep too small", "aborted", "simulation(s) aborted"):
        if bad in text or bad in err:
            raise ch.CharError(f"{deck}: ngspice reported '{bad.strip(':')}'; {see}")
    if rc != 0:
        raise ch.CharError(f"{deck}: ngspice exit status {rc}; {see}")
    return text, ch.figures(text, names)


def char_int(workdir, log=sys.stderr):
    """char_int.sp and its fit, on the main setting and, if that fails, on RETRY's."""
    for tries, swaps in ((1, ()), (2, RETRY)):
        wave = os.path.join(workdir, "char_int.wave")
        for old in (wave, wave + ".data"):
            if os.path.exists(old):
                os.remove(old)
        try:
            _, figs = run_deck("char_int.sp", INT_FIGS, workdir, swaps)
            if os.path.exists(wave + ".data"):       # some ngspice builds add the suffix
                wave += ".data"
            t, v = m.read_wrdata(wave, ["x1p", "x1n", "x2p", "x2n", "vcmo"])
            x1d = m.sample(t, v["x1p"] - v["x1n"], ch.x1_times())
            x2d = m.sample(t, v["x2p"] - v["x2n"], ch.x2_times())
            fit = ch.fit_integrators(x1d, x2d)
            ch.check_fit(fit)
            figs["char_int_tries"] = tries
            return figs, fit
        except (ch.CharError, m.StreamError) as e:
            if swaps:
                raise ch.CharError(f"char_int.sp on the second setting: {e}") from e
            print(f"blockchar: char_int.sp: {e}; once more on the second setting", file=log,
                  flush=True)


def characterise(workdir=None, log=sys.stderr):
    """Run the four decks and fit: (Blocks, cpu seconds, the figures printed by the decks)."""
    workdir = workdir or env("SIGNOFF_DIR")
    cpu0 = cpu_seconds()
    figs, fit = char_int(workdir, log)
    print(f"blockchar: char_int done, {cpu_seconds() - cpu0:.1f} s of CPU", file=log, flush=True)
    text, _ = run_deck("char_ota.sp", [], workdir)
    ota = ch.ota_gains(text)
    _, comp = run_deck("char_comp.sp", ch.COMP_NAMES, workdir)
    _, noise = run_deck("noise.sp", ch.NOISE_NAMES, workdir)
    b = ch.blocks(fit, ota, comp, noise)
    extra = {"int1_cm_peak_mv": figs["int1_cm_peak_mv"], "int2_cm_peak_mv": figs["int2_cm_peak_mv"],
             "fit1_residual_k1": fit["res1"], "fit2_residual_k1": fit["res2"],
             "noise_in_pa_rthz": noise["in_pa_rthz"], "char_int_tries": figs["char_int_tries"],
             "kit_cap_scale": figs["cap_area"] / CAP_AREA_TYP}
    return b, cpu_seconds() - cpu0, extra


def report(b, cpu, extra, out=sys.stdout):
    """Print the parameters and the block runs' CPU time as the bench's figures."""
    for line in ch.describe(b):
        print(line, file=out)
    for k, v in extra.items():
        print(f"{k} = {v:.6g}", file=out)
    print(f"char_cpu_seconds = {cpu:.1f}", file=out)
