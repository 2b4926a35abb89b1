"""layout/int1.py: builds that run at the same time (sign-off builds its planted layout faults side
by side) must each finish. The kit's PCell library writes its preprocessed modules to fixed names
in the temporary directory; before each process got a directory of its own (layout/draw.py gives it), four
builds at once failed in 4 of 5 rounds (FileNotFoundError on the kit's file), so three rounds of four
catch the shared name almost surely."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["int1.gds", "int1sc.gds", "ota1.gds", "trim.gds"]


def test_concurrent_builds(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the layout can't be built")
    for rnd in range(3):
        outs = [tmp_path / f"r{rnd}_{k}" for k in range(4)]
        procs = [subprocess.Popen([sys.executable, os.path.join(ROOT, "layout", "int1.py"),
                                   str(o)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True) for o in outs]
        for o, p in zip(outs, procs):
            log, _ = p.communicate(timeout=300)
            assert p.returncode == 0, f"round {rnd}, build into {o.name} failed:\n{log[-2000:]}"
            assert sorted(os.listdir(o)) == CELLS
