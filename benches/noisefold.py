#!/usr/bin/env python3
"""One block's share of an integrated .noise, for benches/noise.sp's folded term.

    python3 benches/noisefold.py IN.raw BLOCK OUT.raw

IN.raw: ngspice's integrated-noise plot (`noise ... 1`, a summary at every point, then `write`
with filetype=ascii): onoise_total (V rms) and each device's onoise_total_DEVICE with its
components onoise_total_DEVICE_COMPONENT. The devices of BLOCK are those whose instance path has
BLOCK as one of its dot-separated parts (n.xota.x12.nsg13_lv_nmos, xota.xm1). Their thermal
share is the sum of the squares of their components other than flicker (names with flicker,
1overf or 1/f), in V^2; OUT.raw: an ASCII raw file for ngspice's `load` with sig2_block (that sum)
and n_devices. Exits non-zero, writing nothing, on a missing or garbled input or when no device
of BLOCK is in it.
"""
import math
import re
import sys

FLICKER = ("flicker", "1overf", "1/f")
PREFIX = "onoise_total_"


def read_ascii_raw(path):
    """{vector name: [values]} of an ngspice ASCII raw file with one plot; a name may repeat
    (ngspice lists some components twice): each occurrence is kept, as name, name#2, ...; the
    v(...) or i(...) that write puts around a name is taken off"""
    with open(path) as f:
        lines = f.read().splitlines()
    try:
        nvars = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as e:
        raise ValueError(f"{path}: not an ngspice ASCII raw file ({e})") from e
    names = []
    for ln in lines[iv + 1:iv + 1 + nvars]:
        parts = ln.split()
        if len(parts) < 3:
            raise ValueError(f"{path}: garbled variable line '{ln}'")
        # the name is all between the index and the type (a resistor's components have spaces:
        # 'nr1_body thermal noise'), less the v(...) or i(...) that write puts around it
        base = re.sub(r"^[vi]\((.*)\)$", r"\1", " ".join(parts[1:-1]))
        n, k = base, 2
        while n in names:
            n, k = f"{base}#{k}", k + 1
        names.append(n)
    vals = []
    for ln in lines[ival + 1:]:
        for tok in ln.split():
            vals.append(tok)
    # each point: its index, then nvars values (the first on the index's line)
    if len(vals) != npts * (nvars + 1):
        raise ValueError(f"{path}: {len(vals)} numbers for {npts} points of {nvars} variables")
    out = {n: [] for n in names}
    for p in range(npts):
        row = vals[p * (nvars + 1):(p + 1) * (nvars + 1)]
        for n, v in zip(names, row[1:]):
            x = float(v.split(",")[0])
            if not math.isfinite(x):
                raise ValueError(f"{path}: {n} is {v}")
            out[n].append(x)
    return out


def block_share(vectors, block):
    """(the thermal share of block's devices in V^2, the number of its devices)."""
    names = [n.split("#")[0] for n in vectors if n.startswith(PREFIX)]
    devices = {n for n in names if any(m.startswith(n + "_") for m in names)}
    devices = {d for d in devices if not any(d.startswith(e + "_") for e in devices)}
    mine = {d for d in devices if block in d[len(PREFIX):].split(".")}
    total = 0.0
    for n, v in vectors.items():
        base = n.split("#")[0]
        dev = next((d for d in mine if base.startswith(d + "_")), None)
        if dev is None:
            continue
        if any(f in base[len(dev) + 1:].lower() for f in FLICKER):
            continue
        total += v[0] ** 2
    return total, len(mine)


def write_raw(path, values):
    lines = ["Title: noisefold", "Date: -", "Plotname: noisefold", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(values)]
    lines += ["Values:"]
    lines += [(" 0" if k == 0 else "") + f"\t{v:.9e}" for k, v in enumerate(values.values())]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    src, block, dst = argv[1:]
    try:
        sig2, n = block_share(read_ascii_raw(src), block)
    except (OSError, ValueError) as e:
        sys.exit(f"noisefold.py: {e}")
    if n == 0:
        sys.exit(f"noisefold.py: {src}: no device of {block}")
    write_raw(dst, {"sig2_block": sig2, "n_devices": float(n)})
    print(f"noisefold: {n} devices of {block}, {math.sqrt(sig2) * 1e6:.3f} uV rms")


if __name__ == "__main__":
    main(sys.argv)
