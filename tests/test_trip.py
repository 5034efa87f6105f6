import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# STUB CONVERTER
# The trip bench's search against a flash5 of ideal elements: a 4 : 1
# divider, a ladder of 32 equal segments, and comparator 16
# tracking while CLK is low and holding from its rising edge, with its trip
# offset_mv above the tap. VBP sits bias_v below VDD.
def stub(offset_mv, bias_v=1.0):
    return "\n".join([
        ".model hold sw vt=1.65 vh=0.1 ron=1 roff=1e12",
        ".subckt flash5 VIN VREFP VREFN CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 BYPASS RATIO23 VDD VSS",
        "Rtop VIN vdiv 4k",
        "Rbottom vdiv VSS 1k",
        "Rladder1 VREFN tap1 1k",
        *[f"Rladder{k} tap{k - 1} tap{k} 1k" for k in range(2, 32)],
        "Rladder32 tap31 VREFP 1k",
        f"Bdecide decide 0 V = v(vdiv) > v(tap16) + {offset_mv / 1000} ? v(VDD) : 0",
        "Bclkn clkn 0 V = v(VDD) - v(CLK)",
        "Strack decide t16 clkn 0 hold",
        "Ct16 t16 0 1p",
        f"Bvbp vbp 0 V = v(VDD) - {bias_v}",
        ".ends",
        "",
    ])


def run_trip(folder, offset_mv, edit=None, bias_v=1.0):
    deck = (ROOT / "benches" / "trip.sp").read_text().splitlines()
    text = [deck[0], ".param vdd=3.3", stub(offset_mv, bias_v)] + deck[1:]
    if edit:
        text = edit(text)
    (folder / "trip.sp").write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", "trip.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.findall(r"^offset16_mv = (\S+)$", result.stdout, re.M)
    return result.returncode, [float(value) for value in found]


# Six halvings of the first bracket, 24 mV wide, leave 0.375 mV, and of a
# widened one, 12 mV wide, 0.1875 mV. The figure is the bracket's middle.
@pytest.mark.parametrize("offset_mv", [3.0, -3.0, 0.05, 11.9, -11.9])
def test_trip_inside_the_first_bracket(tmp_path, offset_mv):
    status, found = run_trip(tmp_path, offset_mv)
    assert status == 0
    assert found == [pytest.approx(offset_mv, abs=0.1875)]


@pytest.mark.parametrize("offset_mv", [30.0, -30.0, 59.0, -59.0])
def test_trip_found_after_widening(tmp_path, offset_mv):
    status, found = run_trip(tmp_path, offset_mv)
    assert status == 0
    assert found == [pytest.approx(offset_mv, abs=0.094)]


@pytest.mark.parametrize("offset_mv", [61.0, -61.0])
def test_trip_past_the_widest_bracket_fails(tmp_path, offset_mv):
    status, found = run_trip(tmp_path, offset_mv)
    assert status != 0
    assert found == []


def test_missing_decision_node_fails(tmp_path):
    def rename(text):
        return [line.replace("xdut.t16", "xdut.t17") for line in text]
    status, found = run_trip(tmp_path, 3.0, rename)
    assert status != 0 or not found


# The bias is judged at the first stop, once it should have woken.
@pytest.mark.parametrize("bias_v, passing", [(0.61, True), (0.59, False)])
def test_bias_still_off_at_the_first_edge_fails(tmp_path, bias_v, passing):
    status, found = run_trip(tmp_path, 3.0, bias_v=bias_v)
    assert (status == 0 and len(found) == 1) is passing
