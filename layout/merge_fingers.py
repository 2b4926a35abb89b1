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


# The kit's resistors (resistors_mod.lib, typical): each device has a head at either end of
# resistance rzspec / w, and its body rsh L / (w + dw). A bar ends in heads, so a meander of N bars
# in series is N bodies and 2N heads; written as one device of the summed length it would keep two
# heads, so each bar joined on adds the length whose body equals the two heads it loses.
RES = {"rhigh": (80e-6, -0.04e-6, 1360.0), "rppd": (35e-6, 0.006e-6, 260.0),
       "rsil": (4.5e-6, 0.01e-6, 7.0)}


def parse_res(line):
    """(name, [a, b, bulk], model, {param: text}) of a kit resistor line, else None."""
    f = line.split()
    if len(f) < 5 or f[0][:1] not in "xX" or f[4] not in RES:
        return None
    params = {}
    for p in f[5:]:
        if "=" not in p:
            raise MergeError(f"{f[0]}: parameter without a value: {p!r}")
        k, v = p.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise MergeError(f"{f[0]}: no {k}")
    if value(params.get("b", "0")) != 0:
        raise MergeError(f"{f[0]}: a bent resistor (b={params['b']}) is not joined")
    return f[0], f[1:4], f[4], params


def head_length(model, w):
    """The body length whose resistance equals one joint's two heads, m."""
    rz, dw, rsh = RES[model]
    return 2 * (rz / w) * (w + dw) / rsh


def merge_series(lines):
    """Bars of a kit resistor in series (the same model, width and bulk, joined at a net that
    nothing else but wiring capacitance touches, not a port) as one device of their summed
    length (with the heads' length, head_length); a joint's wiring capacitance goes to the two
    ends of its chain in proportion to the resistance between (the nearer end takes more).
    Returns (lines, resistors in, out)."""
    ports = set()
    for line in lines:
        f = line.split()
        if f and f[0].lower() == ".subckt":
            ports |= set(f[2:])
    use = {}
    res = {}
    for i, line in enumerate(lines):
        f = line.split()
        if not f or f[0][:1] in "*.+" or f[0][:1] in "cCrR":
            continue
        r = parse_res(line)
        if r:
            res[i] = r
            for n in r[1][:2]:
                use.setdefault(n, []).append(i)
            use.setdefault(r[1][2], []).append(None)
            continue
        for n in (f[1:5] if parse_mos(line) else f[1:-1]):
            if "=" not in n:
                use.setdefault(n, []).append(None)
    # a joint: a net used by exactly two resistor ends of one kind, and by nothing else
    def kind(i):
        _, (a, b, bulk), model, p = res[i]
        return model, round(value(p["w"]), 15), bulk
    joints = {n for n, u in use.items() if n not in ports and len(u) == 2 and None not in u
              and u[0] != u[1] and kind(u[0]) == kind(u[1])}
    if not joints:
        return lines, len(res), len(res)
    # walk each chain from an end: a resistor with a terminal that is not a joint
    done, chains = set(), []
    for i in res:
        if i in done:
            continue
        a, b = res[i][1][:2]
        if a in joints and b in joints:
            continue                     # inside a chain: reached from its end
        if a not in joints and b not in joints:
            continue                     # a single bar
        start = a if a not in joints else b
        seq, nodes, cur, node = [], [start], i, start
        while True:
            seq.append(cur)
            done.add(cur)
            ra, rb = res[cur][1][:2]
            node = rb if ra == node else ra
            nodes.append(node)
            if node not in joints:
                break
            cur = [j for j in use[node] if j != cur][0]
        chains.append((seq, nodes))
    drop, new_line, move = set(), {}, {}
    for seq, nodes in chains:
        model, w, bulk = kind(seq[0])
        lens = [value(res[i][3]["l"]) for i in seq]
        total = sum(lens) + head_length(model, w) * (len(seq) - 1)
        x = 0.0
        for n, ln in zip(nodes[1:-1], lens[:-1]):
            x += ln
            move[n] = (nodes[0], nodes[-1], x / sum(lens))
        name, _, _, p = res[seq[0]]
        extra = " ".join(f"{k}={v}" for k, v in p.items() if k not in ("l", "w"))
        new_line[seq[0]] = f"{name} {nodes[0]} {nodes[-1]} {bulk} {model} l={total:.6g} " \
                           f"w={p['w']}" + (f" {extra}" if extra else "")
        drop |= set(seq[1:])
    out = []
    for i, line in enumerate(lines):
        if i in drop:
            continue
        if i in new_line:
            out.append(new_line[i])
            continue
        f = line.split()
        if f and f[0][:1] in "cC" and len(f) >= 4 and (f[1] in move or f[2] in move):
            c = value(f[3])
            ends = [[(f[1], 1.0)], [(f[2], 1.0)]]
            for k in (0, 1):
                if f[1 + k] in move:
                    e1, e2, x = move[f[1 + k]]
                    ends[k] = [(e1, 1.0 - x), (e2, x)]
            j = 0
            for n1, w1 in ends[0]:
                for n2, w2 in ends[1]:
                    if n1 != n2 and w1 * w2 > 0:
                        out.append(f"{f[0]}_{j} {n1} {n2} {c * w1 * w2:.6g}")
                        j += 1
            continue
        if f and f[0][:1] in "rR" and len(f) >= 3 and (f[1] in move or f[2] in move):
            continue                     # Magic's tie of a floating net: the net is gone
        out.append(line)
    return out, len(res), len(res) - len(drop)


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
        text, r_in, r_out = merge_series(text)
    except MergeError as e:
        sys.exit(f"merge_fingers.py: {src}: {e}")
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    head = (f"* generated by layout/merge_fingers.py from {src}: {n_in} extracted transistors "
            f"as {n_out}, {r_in} resistors as {r_out}, every other line as extracted\n")
    with open(dst, "w") as f:
        f.write(head + "\n".join(text) + "\n")
    print(f"{os.path.basename(dst)}: {n_in} transistors -> {n_out}, {r_in} resistors -> {r_out}")


if __name__ == "__main__":
    main(sys.argv)
