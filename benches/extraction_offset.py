#!/usr/bin/env python3
"""The offset row with INT1 alone extracted against the same row with every drawn block extracted,
sample by sample (design review P5; make offset-extraction, outside CI).

The specification asks the offset before trim on the extracted first integrator, and the
architecture allows the offset's runs to take INT2 and the comparator from their schematics
(INT2's wire loads still the generated ones of its drawn top cell) once a recorded run reads the
same offset with them extracted. This compares the offset bench's reading with INT1 alone
extracted (benches/cost.toml with the other drawn cells' layouts taken away) against its reading
with every drawn cell extracted, as CI runs it, at the same corner and mismatch samples (INT1 is
expanded first in every deck, so a sample is the same INT1 in both runs). The architecture's
budget for the difference is 0.05 nA.

    extraction_offset.py INT1_ALONE/values.csv ALL_DRAWN/values.csv

Reads the specification's row offset_before_trim (the reading further from zero of the nominal
one and the one at the corner's MIM capacitance, benches/loop.py offset) of both signoff values
tables; prints one line a corner and sample, the largest difference and the count
within 0.05 nA. A sample on one side with no partner, a missing or unreadable table or a value
that is not a finite number ends the run with an error and no comparison.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

from model import measure as m  # noqa: E402
import offset_model as om  # noqa: E402

WITHIN_NA = 0.05       # design review P5: the same offset within 0.05 nA
ROW = "offset_before_trim"


class ExtractionOffsetError(RuntimeError):
    """Runs that cannot be compared: no figure."""


def readings(values_csv):
    """{(corner, sample): the row's value, nA}."""
    try:
        return {om.where_key(w): v for w, v in m.read_row_values(values_csv, ROW)}
    except (m.StreamError, om.OffsetModelError) as e:
        raise ExtractionOffsetError(str(e)) from e


def compare(alone, drawn):
    """[(corner, sample, alone, drawn, drawn - alone)] in corner and sample order, and the
    largest |difference| with its (corner, sample). Both sides must hold the same samples."""
    if set(alone) != set(drawn):
        raise ExtractionOffsetError(
            f"samples without a partner: INT1 alone only {sorted(set(alone) - set(drawn))}, "
            f"all drawn only {sorted(set(drawn) - set(alone))}")
    table, worst = [], (-1.0, None)
    for key in sorted(alone):
        d = drawn[key] - alone[key]
        table.append((key[0], key[1], alone[key], drawn[key], d))
        if abs(d) > worst[0]:
            worst = (abs(d), key)
    return table, worst


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: extraction_offset.py INT1_ALONE/values.csv ALL_DRAWN/values.csv")
    try:
        table, (w, key) = compare(readings(argv[1]), readings(argv[2]))
    except ExtractionOffsetError as e:
        sys.exit(f"extraction_offset.py: {e}")
    print("corner          sample  int1_alone_nA  all_drawn_nA  difference_nA")
    for corner, k, a, d_, d in table:
        print(f"{corner:<15} {k:>6}  {a:>13.4f}  {d_:>12.4f}  {d:>+13.4f}")
    print(f"extraction_offset_worst_na = {w:.4f} ({key[0]} sample {key[1]})")
    n_in = sum(abs(d) <= WITHIN_NA for *_, d in table)
    print(f"extraction_offset_within = {n_in} of {len(table)} within {WITHIN_NA} nA")


if __name__ == "__main__":
    main(sys.argv)
