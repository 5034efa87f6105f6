import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import power_on  # noqa: E402
from test_comparator import compose, patched_copy, run  # noqa: E402

CELLS = [
    ROOT / "flash5" / "control.spice",
    ROOT / "flash5" / "bias.spice",
    ROOT / "build" / "cabrel" / "mirror_p_w8_l4_n4.spice",
    ROOT / "cells" / "dff.spice",
    ROOT / "cells" / "nand2.spice",
    ROOT / "cells" / "nor2.spice",
    ROOT / "cells" / "inverter.spice",
]


# WAKE-UP COUNT
# The counter's last stage rises on edge N - 1, so edge N takes the first
# real code. The interface note states N.
def test_counter_stages_give_the_stated_count():
    stages = re.findall(r"^Xstage\d+ ", (ROOT / "flash5" / "control.spice").read_text(), flags=re.MULTILINE)
    stated = re.search(r"N is (\d+)\.", (ROOT / "doc" / "interface.rst").read_text())
    assert stated, "doc/interface.rst states no N"
    assert len(stages) + 1 == int(stated.group(1))


# POWER DIP WITHOUT THE RESET
# The dip to 2.2 V at ss and -40 C on a copy of the control logic that
# leaves the power-on reset out. The run stops 7 us after VDD is back.
def test_dip_catches_control_without_reset(tmp_path):
    patch = ROOT / "tests" / "faults" / "control_no_reset.patch"
    cells = [patched_copy(tmp_path, patch, "flash5/control.spice")] + CELLS[1:]
    edits = [(".param low = 3.0", ".param low = 2.2"), ("{ramp + 40u} 0 10n", "{ramp + 30u} 0 10n")]
    deck = compose(ROOT / "benches" / "power_on.sp", "ss", cells, edits=edits, temp=-40)
    folder = tmp_path / "run"
    status, output = run(folder, deck)
    assert status == 0, output[-2000:]
    samples = power_on.read_samples((folder / "outputs.txt").read_text())
    assert power_on.bad_samples(samples) > 0


# DETECTOR LEVELS
# A stand-in detector that releases at 2.95 V, asserts at 2.65 V and draws
# 330 nA at 3.3 V through 10 Mohm must read back as such. It ignores VREFP,
# so both runs without VREFP count.
def stand_in_detector(folder):
    path = folder / "por_stand_in.spice"
    path.write_text("\n".join([
        ".subckt por VREFP POR VDD VSS",
        "Bdecide decided VSS V = v(VDD) * (v(VDD) < (v(POR) > 0.5 * v(VDD) ? 2.95 : 2.65) ? 1 : 0)",
        "Rdelay decided POR 1k",
        "Cdelay POR VSS 1p",
        "Rload VDD VSS 10meg",
        ".ends",
    ]) + "\n")
    return path


def levels(folder, cells):
    from test_comparator import figures
    status, output = run(folder, compose(ROOT / "benches" / "por_levels.sp", "tt", cells))
    assert status == 0, output[-2000:]
    found = {name: figures(output, name) for name in ("release_v", "assert_v", "supply_na", "vrefp_missing_errors")}
    assert all(len(values) == 1 for values in found.values()), output[-2000:]
    return {name: values[0] for name, values in found.items()}


def test_levels_read_back_from_a_stand_in(tmp_path):
    found = levels(tmp_path, [stand_in_detector(tmp_path)])
    assert abs(found["release_v"] - 2.95) < 0.005
    assert abs(found["assert_v"] - 2.65) < 0.005
    assert abs(found["supply_na"] - 330) < 3
    assert found["vrefp_missing_errors"] == 2


# The divider sets the release at 13/5 of VREFP and the assert level at 5/2
# of it, 2.86 V and 2.75 V by hand. The detector's own offset and delay move
# both by a few tens of millivolts at most.
def test_levels_against_the_divider_by_hand(tmp_path):
    cells = [ROOT / "flash5" / "control.spice", ROOT / "cells" / "nand2.spice", ROOT / "cells" / "inverter.spice"]
    found = levels(tmp_path, cells)
    assert abs(found["release_v"] / (13 / 5 * 1.1) - 1) < 0.02
    assert abs(found["assert_v"] / (5 / 2 * 1.1) - 1) < 0.02
    assert found["vrefp_missing_errors"] == 0
