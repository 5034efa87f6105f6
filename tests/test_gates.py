from pathlib import Path

import pytest

from test_comparator import ROOT, compose, figures, patched_copy, run

CELLS = {
    "majority": [ROOT / "cells" / "majority.spice", ROOT / "cells" / "xor2.spice"],
    "xor2": [ROOT / "cells" / "xor2.spice"],
}
STATES = {"majority": 11, "xor2": 9}
EDGES = {"majority": 6, "xor2": 8}


def delay_run(folder, cell, cells):
    status, output = run(folder, compose(ROOT / "benches" / f"{cell}_delay.sp", "tt", cells))
    assert status == 0, output[-2000:]
    return figures(output, "delay_ns"), figures(output, "wrong_levels")


# DELAY BENCHES
# Every edge is measured, every settled state is right, and a gate planted
# with the opposite function reads every state wrong.
@pytest.mark.parametrize("cell", ["majority", "xor2"])
def test_schematic_gate_reads_every_state(tmp_path, cell):
    delays, wrong = delay_run(tmp_path, cell, CELLS[cell])
    assert len(delays) == EDGES[cell] and all(0 < value < 5 for value in delays)
    assert wrong == [0]


@pytest.mark.parametrize("cell, patch", [
    ("majority", "majority_as_minority.patch"),
    ("xor2", "xor_as_xnor.patch"),
])
def test_inverted_gate_reads_every_state_wrong(tmp_path, cell, patch):
    copy = patched_copy(tmp_path, ROOT / "tests" / "faults" / patch, f"cells/{cell}.spice")
    cells = [copy if path.stem == cell else path for path in CELLS[cell]]
    _, wrong = delay_run(tmp_path / "run", cell, cells)
    assert wrong == [STATES[cell]]
