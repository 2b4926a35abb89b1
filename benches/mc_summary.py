#!/usr/bin/env python3
"""The offset bench's longer mismatch run (make mc): mean, sigma, worst sample and the samples
outside the row's limits, from signoff's values table.

    python3 benches/mc_summary.py build/mc/spec/values.csv [ROW] [LO HI]

ROW defaults to offset_before_trim, LO HI to the row's -15 15 nA. Exits non-zero when the table
cannot be read; samples outside the limits are printed, and counted, not hidden.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure as m  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3, 5):
        print(__doc__, file=sys.stderr)
        return 2
    path = argv[1]
    row = argv[2] if len(argv) >= 3 else "offset_before_trim"
    lo, hi = (float(argv[3]), float(argv[4])) if len(argv) == 5 else (-15.0, 15.0)
    try:
        values = m.read_row_values(path, row)
        mean, sigma, (wwhere, wval), fails = m.spread(values, lo, hi)
    except m.StreamError as e:
        print(f"mc_summary: {e}", file=sys.stderr)
        return 1
    print(f"row = {row}")
    print(f"samples = {len(values)}")
    print(f"mean = {mean:.4f}")
    print(f"sigma = {sigma:.4f}")
    print(f"worst = {wval:.4f} at {wwhere}")
    print(f"outside = {len(fails)} of {len(values)} ({lo:g} .. {hi:g})")
    for where, v in fails:
        print(f"  {where}: {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
