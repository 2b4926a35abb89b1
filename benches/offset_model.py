#!/usr/bin/env python3
"""The model's own offset against the whole circuit's, part by part (design review N2; make
offset-model, after the sign-off run that made both).

The calibration bench fits the model at each corner and sample from its block runs (benches/
blockchar.py) and writes the fit to its run folder (cal_input.json): the modulator's own offset,
input-referred, is cap_scale x trim_code0_na (benches/cal.py). The offset bench runs the whole
circuit at the same corners and samples with 5 nA of dark current and the trim at 00000; its
reading scaled by the corner's MIM capacitance (the row offset_actual_capacitance) less those 5
nA is the same offset as the transistors give it. With INT1 expanded first in every deck, both
runs of a sample draw the same INT1 (the kit draws mismatch in netlist order), so the two agree
to within the reading's own error; the architecture's model budget is 0.05 nA.

    offset_model.py [RUN]        RUN: the stiloop run's spec folder (build/signoff/stiloop/spec)

Prints one line a corner and sample, each corner's largest difference, and the count within
0.05 nA; a sample on one side with no partner, a missing or unreadable file or a value that is
not a finite number ends the run with an error and no comparison.
"""
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import measure as m  # noqa: E402

DARK_NA = 5.0          # the offset bench's dark current (benches/loop.py offset)
WITHIN_NA = 0.05       # the model's budget against the transistors (design review N2)
ROW = "offset_actual_capacitance"


class OffsetModelError(RuntimeError):
    """Runs that cannot be compared: no figure."""


def where_key(where):
    """'tt_1p20V_27C sample 3' -> ('tt_1p20V_27C', 3)."""
    mt = re.fullmatch(r"(\S+) sample (\d+)", where.strip())
    if not mt:
        raise OffsetModelError(f"not a corner and sample: {where!r}")
    return mt.group(1), int(mt.group(2))


def readings(values_csv):
    """{(corner, sample): the offset bench's reading less the dark current, nA}."""
    try:
        rows = m.read_row_values(values_csv, ROW)
    except m.StreamError as e:
        raise OffsetModelError(str(e)) from e
    return {where_key(w): v - DARK_NA for w, v in rows}


def own_offset(cal_input):
    """The model's own offset, nA, from a calibration run's cal_input.json."""
    try:
        with open(cal_input) as f:
            blocks = json.load(f)["blocks"]
        c, t0 = float(blocks["cap_scale"]), float(blocks["trim_code0_na"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise OffsetModelError(f"{cal_input}: no cap_scale and trim_code0_na: {e}") from e
    if not (math.isfinite(c) and math.isfinite(t0)):
        raise OffsetModelError(f"{cal_input}: not finite")
    return c * t0


def models(cal_dir):
    """{(corner, sample): the model's own offset, nA} from every run folder under cal_dir."""
    try:
        names = sorted(os.listdir(cal_dir))
    except OSError as e:
        raise OffsetModelError(f"{cal_dir}: cannot read: {e}") from e
    out = {}
    for name in names:
        mt = re.fullmatch(r"(\S+)_sample_(\d+)", name)
        if mt:
            out[(mt.group(1), int(mt.group(2)))] = own_offset(
                os.path.join(cal_dir, name, "cal_input.json"))
    if not out:
        raise OffsetModelError(f"{cal_dir}: no sample's run folder")
    return out


def compare(read, model):
    """[(corner, sample, reading, model, difference)] in corner and sample order, and
    {corner: (largest |difference|, its sample)}. Each side must hold the same samples."""
    if set(read) != set(model):
        only_r = sorted(set(read) - set(model))
        only_m = sorted(set(model) - set(read))
        raise OffsetModelError(f"samples without a partner: offset bench only {only_r}, "
                               f"calibration only {only_m}")
    table, worst = [], {}
    for key in sorted(read):
        d = read[key] - model[key]
        table.append((key[0], key[1], read[key], model[key], d))
        if key[0] not in worst or abs(d) > worst[key[0]][0]:
            worst[key[0]] = (abs(d), key[1])
    return table, worst


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join("build", "signoff", "stiloop", "spec")
    try:
        table, worst = compare(readings(os.path.join(run, "values.csv")),
                               models(os.path.join(run, "cal")))
    except OffsetModelError as e:
        sys.exit(f"offset_model.py: {e}")
    print("corner          sample  transistors_nA  model_nA  difference_nA")
    for corner, k, r, mo, d in table:
        print(f"{corner:<15} {k:>6}  {r:>14.4f}  {mo:>8.4f}  {d:>+13.4f}")
    for corner in sorted(worst):
        w, k = worst[corner]
        print(f"offset_model_worst_na {corner} = {w:.4f} (sample {k})")
    n_in = sum(abs(d) <= WITHIN_NA for *_, d in table)
    print(f"offset_model_within = {n_in} of {len(table)} within {WITHIN_NA} nA")


if __name__ == "__main__":
    main(sys.argv)
