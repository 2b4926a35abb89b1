"""benches/loop.py: the leaf cells that a whole-circuit deck takes from their schematics."""
import pytest

from benches import loop


def test_schematic_leaves(tmp_path):
    """A netlist from signoff that defines some leaf cells: the rest come from the schematics, in
    LEAVES' order; a subcircuit named like a cell only inside a comment does not count."""
    net = tmp_path / "cells.spice"
    net.write_text("* .subckt comp a b\n.SUBCKT ota1 a b\n.ends\n.subckt trim x\n.ends\n"
                   + "".join(f".subckt {c} a\n.ends\n" for c in loop.LEAVES
                             if c not in ("ota1", "trim", "ota2", "comp")))
    assert loop.schematic_leaves(str(net)) == ["ota2", "comp"]
    with pytest.raises(SystemExit):
        loop.schematic_leaves(str(tmp_path / "none.spice"))
