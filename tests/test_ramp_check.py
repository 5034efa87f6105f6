import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flash5"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import ramp as figures  # noqa: E402
import ramp_check  # noqa: E402

STEP = figures.STEP_V


def ideal_points(shift=0.0):
    return {k: figures.FLOOR_V + k * figures.LSB_V + shift for k in figures.TRANSITIONS}


# The staircase's codes for trips at the given VIN, the same going up and
# going down unless a direction is shifted.
def codes_for(points, down_shift=0.0):
    codes = []
    for k, direction, level in ramp_check.levels():
        shift = down_shift if direction == "down" else 0.0
        codes.append(sum(1 for point in points.values() if point + shift < level))
    return codes


def test_staircase_equal_to_the_ramp_passes():
    points = ideal_points(STEP / 4)
    lines, failed = ramp_check.judge(codes_for(points), points)
    assert not failed
    assert len([line for line in lines if line.startswith("transition")]) == 2 * len(ramp_check.TRANSITIONS)


# The staircase reads a transition between two steps 1/32 LSB apart, so a
# difference from the ramp comes in whole steps: one passes, two fail.
@pytest.mark.parametrize("down_shift, fails", [(-STEP, False), (-2 * STEP, True), (STEP, False), (2 * STEP, True)])
def test_down_staircase_one_step_within_and_two_past(down_shift, fails):
    points = ideal_points(STEP / 2)
    _, failed = ramp_check.judge(codes_for(points, down_shift), points)
    assert failed is fails


def test_code_two_from_the_ramp_fails():
    points = ideal_points(STEP / 4)
    codes = codes_for(points)
    codes[3] += 2
    lines, failed = ramp_check.judge(codes, points)
    assert failed
    assert any("more than one code" in line and not line.startswith("0 ") for line in lines)


def test_transition_outside_its_window_fails():
    points = ideal_points(STEP / 4)
    staircase = dict(points)
    staircase[16] += figures.LSB_V / 2
    lines, failed = ramp_check.judge(codes_for(staircase), points)
    assert failed
    assert "transition 16 up: not seen within a quarter LSB" in lines


def test_windows_go_up_then_down():
    steps = ramp_check.levels()
    first = [level for k, direction, level in steps if k == 1 and direction == "up"]
    back = [level for k, direction, level in steps if k == 1 and direction == "down"]
    assert first == sorted(first) and back == sorted(back, reverse=True)
    assert first[1] - first[0] == pytest.approx(STEP)
