#!/usr/bin/env python3
"""The drawn cells' extracted netlists with each transistor's fingers as one device again.

Magic extracts every finger of a multi-finger transistor as a device of its own (a 15-finger
device is 15 lines), and each of them is a PSP evaluation at every Newton iteration of every
bench: OTA1 alone is 90 devices extracted against 44 in its schematic. Fingers in parallel (the
same model, gate, bulk, length and finger width, and the same pair of source/drain nets in either
order) are one transistor of ng fingers: written as one device with w and the junctions' areas
and perimeters summed (the kit's model then takes w / ng a finger and the given as, ad, ps, pd,
as for any extracted device), they simulate alike at a fraction of the cost. The mismatch draw
stays that of the whole device (the kit's sigma scales with 1 / sqrt(w l) of the instance).

Everything else (resistors, MIM capacitors, Magic's wire capacitances, the port order) is
copied as it is, so the netlist keeps all of Magic's capacitance and matches the schematic.

    merge_fingers.py IN.spice OUT.spice      one cell (signoff extract writes IN)

A line that it cannot read (a transistor with a missing size or a value it cannot parse) ends
the run with an error: no netlist is written half-merged.
"""
import os
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(ValueError):
    """An extracted netlist that cannot be read."""


def value(text):
    """A SPICE number with an optional scale suffix: '6.8p' -> 6.8e-12."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def joined(lines):
    """The netlist's lines with '+' continuations joined onto the line before."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise MergeError("a continuation line with no line before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: value}) of a transistor line, else None."""
    f = line.split()
    if len(f) < 6 or not f[0][:1] in "xX" or f[5] not in MOS:
        return None
    params = {}
    for p in f[6:]:
        if "=" not in p:
            raise MergeError(f"{f[0]}: parameter without a value: {p!r}")
        k, v = p.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise MergeError(f"{f[0]}: no {k}")
    return f[0], f[1:5], f[5], params


def merge(lines):
    """The netlist's lines with parallel fingers merged; returns (lines, devices in, out)."""
    lines = joined(lines)
    groups, order, out = {}, [], []
    n_in = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        n_in += 1
        name, (d, g, s, b), model, params = mos
        extra = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("l", "ng")))
        key = (model, g, b, frozenset((d, s)), value(params["l"]),
               round(value(params["w"]) / value(params.get("ng", "1")), 15), extra)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)          # the merged device takes its first finger's place
        groups[key].append((name, d, s, params))
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        fingers = groups[item]
        name, d, s, params = fingers[0]
        model, g, b = item[0], item[1], item[2]
        ng = sum(int(round(value(p.get("ng", "1")))) for _, _, _, p in fingers)
        # junctions are summed by net: a finger drawn the other way round (its drain on the
        # first finger's source net) gives its ad and pd to the merged device's source side
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        sums = {}
        for k in SUMMED:
            if all(k in p for _, _, _, p in fingers):
                sums[k] = sum(value(p[k] if fd == d else p[swap.get(k, k)])
                              for _, fd, _, p in fingers)
        words = [name, d, g, s, b, model]
        words += [f"{k}={sums[k]:.6g}" for k in SUMMED if k in sums]
        words += [f"l={params['l']}", f"ng={ng}"]
        words += [f"{k}={v}" for k, v in item[6]]
        text.append(" ".join(words))
    return text, n_in, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            lines = f.readlines()
    except OSError as e:
        sys.exit(f"merge_fingers.py: {e}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers.py: {src}: no .subckt")
    try:
        text, n_in, n_out = merge(lines)
    except MergeError as e:
        sys.exit(f"merge_fingers.py: {src}: {e}")
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    head = (f"* generated by layout/merge_fingers.py from {src}: {n_in} extracted transistors "
            f"as {n_out}, every other line as extracted\n")
    with open(dst, "w") as f:
        f.write(head + "\n".join(text) + "\n")
    print(f"{os.path.basename(dst)}: {n_in} transistors -> {n_out}")


if __name__ == "__main__":
    main(sys.argv)
