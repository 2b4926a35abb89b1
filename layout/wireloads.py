#!/usr/bin/env python3
"""INT1's and INT2's wire loads from the extraction of their top cells (design review M6).

    python3 layout/wireloads.py [--top int1|int2] [--drawn cells/TOP_drawn.spice]
                                [--extracted build/extracted] [--out cells/TOP.spice]
                                [--pm1 benches/pm1.sp]

Reads the flat extraction of the top cell (EXTRACTED/TOP.spice) and of each leaf cell that
the drawn schematic instantiates (for int1 EXTRACTED/ota1.spice, int1sc.spice, trim.spice; for
int2 ota2.spice and int2net.spice), all from `signoff extract layout/extract.toml` (make
extracted, which make wireloads runs first), and writes OUT: the drawn schematic's TOP
subcircuit with the top cell's wire loads, which the benches include. For int1 it writes the
same loads, on the bench's own nets, into the generated block of PM1 (benches/pm1.sp, which
instantiates INT1's cells one by one to break OTA1's loops; design review N5).

A wire load is the top cell's capacitance beyond the leaf cells' own, pair by pair: every
capacitor of the flat top cell between nets a and b, less the leaf cells' capacitors between
the same nets (a leaf's port taken as the top net that its instance connects there; the leaf
cells' inner nets taken together, since Magic names some of them by position). Magic's extraction does not
depend on the corner. Of the differences, a coupling between two nets of int1 that move in a
cycle (SIGNALS[TOP]: the summing nodes, the outputs, the clocks, the DAC enables, rst, and
int1's cmc or int2's cms2, the CM sense joined onto OTA2's error amplifier) stays a
coupling when it is at least KEEP_F; the rest of each net's difference (to a level, a code bit,
a supply, a leaf cell's inner net, or a smaller coupling) goes to vss. vdd and vss get none.
A net whose remainder is negative (the flat cell counts less between its nets than the cells
alone, where the top cell's wires shield them) gets no capacitor to vss; the file says so.

Every figure that it reads must be a number; a .subckt line, an extraction or a net of int1's
own level that is missing, or a port count that does not match, stops it with WireLoadError.
"""
import argparse
import os
import re
import subprocess
import sys
import textwrap

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

TOP = "int1"
_CLOCKS = {"phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "ea", "eab",
           "eb", "ebb", "rst"}
SIGNALS_OF = {"int1": {"inp", "inn", "x1p", "x1n", "cmc"} | _CLOCKS,
              "int2": {"x1p", "x1n", "sump", "sumn", "x2p", "x2n", "cms2"} | _CLOCKS}
SIGNALS = SIGNALS_OF[TOP]
SUPPLIES = {"vdd", "vss"}
INNER = "(inner)"           # every leaf cell's inner nets, as one
KEEP_F = 0.1e-15            # smallest coupling written as a coupling
WRITE_F = 0.05e-15          # smallest remainder written to vss
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WireLoadError(ValueError):
    """An extraction or schematic that the generator cannot read."""


def number(text):
    """A SPICE number (1.5e-15, 1.5f, 15.3fF); anything else is refused."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(F?)", text)
    if not m:
        raise WireLoadError(f"not a number: {text!r}")
    return float(m.group(1)) * (SUFFIX[m.group(2)] if m.group(2) else 1.0)


def lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt(text, name):
    """(ports, body lines) of subcircuit name."""
    body, ports = None, None
    for s in lines(text):
        t = s.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower():
            ports, body = [p for p in t[2:] if "=" not in p], []
        elif t[0].lower() == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(s)
    raise WireLoadError(f"no complete .subckt {name}")


def caps(text, name):
    """{frozenset((a, b)): farads} of subcircuit name's capacitors (C lines); a capacitor
    between a net and itself is refused."""
    _, body = subckt(text, name)
    out = {}
    for s in body:
        t = s.split()
        if not t[0].upper().startswith("C"):
            continue
        if len(t) < 4:
            raise WireLoadError(f"{name}: capacitor line too short: {s!r}")
        a, b = t[1].lower(), t[2].lower()
        if a == b:
            raise WireLoadError(f"{name}: capacitor from {a} to itself: {s!r}")
        k = frozenset((a, b))
        out[k] = out.get(k, 0.0) + number(t[3])
    return out


def nets(text, name):
    """Every net named in subcircuit name (ports and the nodes of its elements)."""
    ports, body = subckt(text, name)
    found = {p.lower() for p in ports}
    for s in body:
        t = s.split()
        if t[0][0].upper() == "X":
            found.update(n.lower() for n in t[1:-1] if "=" not in n)
        else:
            found.update(n.lower() for n in t[1:3])
    return found


def instances(text, name):
    """[(instance, [nets], subcircuit)] of subcircuit name's X lines."""
    _, body = subckt(text, name)
    out = []
    for s in body:
        t = [w for w in s.split() if "=" not in w]
        if t[0][0].upper() == "X":
            out.append((t[0], [n.lower() for n in t[1:-1]], t[-1].lower()))
    return out


def top_nets(drawn, top=TOP):
    """The nets of the top cell's own level: its ports and the nets between its instances
    (int1's cmc; int2's summing nodes and cms2)."""
    ports, _ = subckt(drawn, top)
    found = {p.lower() for p in ports}
    for _, conn, _ in instances(drawn, top):
        found.update(conn)
    return found


def wire_caps(drawn, top_text, leaf_texts, top=TOP):
    """The top cell's capacitance beyond its leaf cells', pair by pair: {frozenset: farads},
    between the nets of int1's own level (top_nets) and INNER, every leaf cell's inner nets
    taken as one (their names in the flat netlist are not the leaf's own for nets that Magic
    names by position). drawn: the wire-load-free schematic's text; top_text: the flat top
    extraction's; leaf_texts: {subcircuit: its extraction's text}."""
    own = top_nets(drawn, top)
    missing = own - nets(top_text, top)
    if missing:
        raise WireLoadError(f"nets of {top} not in its flat extraction: {sorted(missing)}")

    def add(out, a, b, c):
        a, b = (a if a in own else INNER), (b if b in own else INNER)
        if a == b:                              # inner to inner, or two joined ports
            return
        k = frozenset((a, b))
        out[k] = out.get(k, 0.0) + c

    diff = {}
    for pair, c in caps(top_text, top).items():
        add(diff, *sorted(pair), c)
    for inst, conn, sub in instances(drawn, top):
        if sub not in leaf_texts:
            raise WireLoadError(f"no extraction of {sub} (instance {inst})")
        ports, _ = subckt(leaf_texts[sub], sub)
        if len(ports) != len(conn):
            raise WireLoadError(f"{inst}: {len(conn)} nets for {sub}'s {len(ports)} ports")
        where = {p.lower(): n for p, n in zip(ports, conn)}
        for pair, c in caps(leaf_texts[sub], sub).items():
            a, b = sorted(pair)
            add(diff, where.get(a, INNER), where.get(b, INNER), -c)
    return diff


def loads(diff, own, signals=SIGNALS):
    """(couplings {(a, b): F}, to vss {net: F}, negative {net: F}, totals {net: F}) for the
    nets of int1's own level (own), by the rules of the module's docstring."""
    total = {n: 0.0 for n in own if n not in SUPPLIES}
    for pair, c in diff.items():
        for n in pair:
            if n in total:
                total[n] += c
    couple = {}
    for pair, c in diff.items():
        a, b = sorted(pair)
        if a in signals and b in signals and c >= KEEP_F:
            couple[(a, b)] = c
    ground, negative = {}, {}
    for n, t in total.items():
        rest = t - sum(c for p, c in couple.items() if n in p)
        if rest >= WRITE_F:
            ground[n] = rest
        elif rest < -WRITE_F:
            negative[n] = rest
    return couple, ground, negative, total


def fF(v):
    return f"{v * 1e15:.2f}f"


def commit_of(path):
    try:
        h = subprocess.run(["git", "log", "-1", "--format=%h", "--", path], cwd=ROOT,
                           capture_output=True, text=True, timeout=10).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", path], cwd=ROOT,
                               capture_output=True, text=True, timeout=10).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    return (h or "unknown") + (" with uncommitted changes" if dirty else "")


def render(drawn, diff, source, top=TOP):
    """cells/TOP.spice's text: a header, the drawn schematic's TOP with the wire loads."""
    couple, ground, negative, total = loads(diff, top_nets(drawn, top), SIGNALS_OF[top])
    all_top = sum(c for p, c in diff.items())
    nleaf = {2: "two", 3: "three"}.get(len(instances(drawn, top)), len(instances(drawn, top)))
    head = [
        f"* GENERATED by layout/wireloads.py (make wireloads); do not edit: edit cells/{top}_drawn.spice",
        f"* (the topology) or layout/{top}.py (the wires) and run make wireloads again.",
        *textwrap.wrap(f"Source: {source}.", 96, initial_indent="* ", subsequent_indent="* "),
        f"* The wire loads are the top cell's capacitance beyond its {nleaf} leaf cells' own (Magic,",
        "* capacitance only, corner-independent), pair by pair; see layout/wireloads.py for the rules.",
        f"* In all {fF(all_top)} of wiring beyond the cells' own.",
        "*",
    ]
    text = drawn.splitlines()
    # the drawn file's own header names itself the wire-load-free schematic: keep the rest
    marks = [i for i, ln in enumerate(text) if ln.startswith(f"* {top}: ")]
    ends = [i for i, ln in enumerate(text) if ln.lower().startswith(".ends")]
    if not marks or not ends:
        raise WireLoadError(f"the drawn schematic has no '* {top}: ' description or no .ends")
    body = "\n".join(text[marks[0]:ends[-1]])
    out = ["* ---- wire loads of the top cell's wires (layout/wireloads.py) ----",
           "* couplings between two nets that move in a cycle, at least "
           f"{KEEP_F * 1e15:.2f} fF"]
    for (a, b), c in sorted(couple.items(), key=lambda kv: -kv[1]):
        out.append(f"Cw_{a}_{b} {a} {b} {fF(c)}")
    out.append("* the rest of each net's wires, to vss (at least "
               f"{WRITE_F * 1e15:.2f} fF)")
    for n in sorted(ground):
        out.append(f"* {n}: {fF(total[n])} of wires in all")
        out.append(f"Cw_{n} {n} vss {fF(ground[n])}")
    for n in sorted(negative):
        out.append(f"* {n}: {fF(negative[n])} left after its couplings (less than the cells alone "
                   "count): none written")
    return "\n".join(head) + "\n" + body.rstrip() + "\n" + "\n".join(out) + f"\n.ends {top}\n"


# pm1's network (benches/pm1.sp) is INT1's three cells with the loop broken at OTA1's outputs and
# at its CMFB control node, each of INT1's pins on a bench net of its own: the top cell's wire
# loads go on the net that stands for each of int1's nets there (design review N5: the same
# generated values in both places). The wire between OTA1's output and int1sc lands on the
# network side of the break (np, nn), the one between OTA1's two CMFB control ports on the sense
# side (cmcs); the double injection at a break reads the same loop with a shunt load on either
# side. Clocks, enables and code bits are static levels through 200 Ohm in pm1: OTA1's own
# CMFB clocks and rst for phi1, phi1b, phi2, phi2b and rst, the trim's phi2 state for the rest.
PM1_NETS = {"inp": "sump", "inn": "sumn", "x1p": "np", "x1n": "nn", "cmc": "cmcs",
            "vcmi": "vcmi", "vcmo": "vcmo", "vrefp": "vrefp", "vrefn": "vrefn",
            "vtrimp": "vtrimp", "vtrimn": "vtrimn", "ib1": "ib",
            "phi1": "c1", "phi1b": "c1b", "phi2": "c2", "phi2b": "c2b", "rst": "crst",
            "phi1d": "lo", "phi1db": "hi", "phi2d": "hi", "phi2db": "lo",
            "ea": "hi", "eab": "hi", "eb": "hi", "ebb": "hi",
            "t4": "lo", "t3": "lo", "t2": "lo", "t1": "lo", "t0": "lo", "vss": "0", "vdd": "vdd"}
PM1_BEGIN = "* ---- BEGIN: GENERATED by layout/wireloads.py (make wireloads); do not edit"
PM1_END = "* ---- END of the lines generated by layout/wireloads.py"


def pm1_block(couple, ground, source):
    """pm1's wire-load lines: every load that cells/int1.spice gets (loads()), on pm1's nets
    (PM1_NETS). A net of int1 that PM1_NETS does not map is refused."""
    def net(n):
        if n not in PM1_NETS:
            raise WireLoadError(f"int1's net {n} has no net in pm1 (layout/wireloads.py PM1_NETS)")
        return PM1_NETS[n]
    out = [PM1_BEGIN,
           "* The wires between INT1's cells: cells/int1.spice's wire loads (the same values,",
           "* written by the same run), each on the bench net that stands for int1's net here",
           "* (PM1_NETS in layout/wireloads.py); each capacitor is named after int1's nets.",
           *textwrap.wrap(f"Source: {source}.", 96, initial_indent="* ", subsequent_indent="* ")]
    for (a, b), c in sorted(couple.items(), key=lambda kv: -kv[1]):
        out.append(f"Cw_{a}_{b} {net(a)} {net(b)} {fF(c)}")
    for n in sorted(ground):
        out.append(f"Cw_{n} {net(n)} 0 {fF(ground[n])}")
    out.append(PM1_END)
    return "\n".join(out)


def splice(text, block):
    """text with the lines from PM1_BEGIN to PM1_END (one pair, in that order) replaced by block."""
    lines_ = text.splitlines()
    b = [i for i, ln in enumerate(lines_) if ln.startswith(PM1_BEGIN)]
    e = [i for i, ln in enumerate(lines_) if ln.startswith(PM1_END)]
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        raise WireLoadError("the bench has no single pair of generated-block marks in order")
    return "\n".join(lines_[:b[0]] + block.splitlines() + lines_[e[0] + 1:]) + "\n"


def read(path):
    if not os.path.isfile(path):
        raise WireLoadError(f"{path}: no such file (make wireloads runs signoff extract first)")
    with open(path) as f:
        return f.read()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--top", default=TOP, choices=sorted(SIGNALS_OF))
    ap.add_argument("--drawn")
    ap.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    ap.add_argument("--out")
    ap.add_argument("--pm1", default=os.path.join(ROOT, "benches", "pm1.sp"),
                    help="int1 only: the bench whose generated block gets the same loads on its own nets")
    a = ap.parse_args(argv)
    top = a.top
    drawn = read(a.drawn or os.path.join(ROOT, "cells", f"{top}_drawn.spice"))
    out = a.out or os.path.join(ROOT, "cells", f"{top}.spice")
    top_path = os.path.join(a.extracted, f"{top}.spice")
    leaf = {sub: read(os.path.join(a.extracted, f"{sub}.spice"))
            for _, _, sub in instances(drawn, top)}
    diff = wire_caps(drawn, read(top_path), leaf, top)
    rel = os.path.relpath(a.extracted, ROOT)
    source = (f"{rel}/{top}.spice less {', '.join(f'{rel}/{s}.spice' for s in leaf)} "
              f"(signoff extract layout/extract.toml {top} {' '.join(leaf)}), on build/gds "
              f"from layout/{top}.py of commit {commit_of(f'layout/{top}.py')}")
    text = render(drawn, diff, source, top)
    pm1 = None
    if top == "int1":
        couple, ground, _, _ = loads(diff, top_nets(drawn, top), SIGNALS_OF[top])
        pm1 = splice(read(a.pm1), pm1_block(couple, ground, source))
    with open(out, "w") as f:
        f.write(text)
    if pm1 is not None:
        with open(a.pm1, "w") as f:
            f.write(pm1)
        print(f"wireloads: wrote {out} and the generated block of {a.pm1}")
    else:
        print(f"wireloads: wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except WireLoadError as e:
        sys.exit(f"wireloads: {e}")
