import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import pdmode  # noqa: E402
from guard_files import guard_text  # noqa: E402

PLAN = pdmode.schedule()
GRID = 10e-9


# SAMPLES
# A converter that does what the interface asks: the safe state from a
# rising PD edge to the wake-up edge, and after it the code decided at the
# rising edge before each falling edge. change edits the state at a time.
def right_state(time):
    falls = [edge for edge, high in PLAN["pd"] if not high]
    rises = [edge for edge, high in PLAN["pd"] if high]
    last_rise = max((edge for edge in rises if edge <= time), default=-1.0)
    last_fall = max((edge for edge in falls if edge <= time), default=-1.0)
    if last_fall < last_rise or last_fall < 0:
        return pdmode.SAFE
    wake = PLAN["events"][falls.index(last_fall)]["wake"]
    if time < wake:
        return pdmode.SAFE
    cycle = int((time - pdmode.FIRST_RISE - pdmode.PERIOD / 2) // pdmode.PERIOD)
    code = [step_code for step, step_code in PLAN["vin"] if step <= pdmode.rise(cycle)][-1]
    return (code,) + pdmode.flags(code)


def samples_text(change=None, end=None, vdd=3.3):
    lines = []
    count = int(round((end or PLAN["end"]) / GRID)) + 1
    for index in range(count):
        time = index * GRID
        code, bypass, ratio = right_state(time)
        levels = [(code >> bit) & 1 for bit in range(5)] + [bypass, ratio]
        if change:
            levels = change(time, levels)
        row = [vdd * value for value in levels] + [vdd]
        lines.append(" ".join(f"{time:.8e} {value:.8e}" for value in row))
    return "\n".join(lines) + "\n"


def count(text):
    return len(pdmode.bad_codes(pdmode.read_samples(text), PLAN))


def run_post(tmp_path, text):
    path = tmp_path / "pdmode.txt"
    if text is not None:
        path.write_text(text)
    (tmp_path / "guard.txt").write_text(guard_text())
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "pdmode.py"), str(path)],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_VDD="3.3"))


def event_window(index):
    event = PLAN["events"][index]
    return event["fall"], event["wake"]


# SCHEDULE
def test_schedule_covers_every_phase_with_both_edges():
    rising = {phase for phase, offset in pdmode.PHASES.items()
              for edge, high in PLAN["pd"] if high and abs((edge - pdmode.FIRST_RISE) % pdmode.PERIOD - offset) < 1e-12}
    falling = {phase for phase, offset in pdmode.PHASES.items()
               for edge, high in PLAN["pd"] if not high and abs((edge - pdmode.FIRST_RISE) % pdmode.PERIOD - offset) < 1e-12}
    assert rising == falling == set(pdmode.PHASES)


def test_wake_edge_is_the_seventh_falling_edge_after_pd_falls():
    for event in PLAN["events"]:
        falls = [pdmode.fall(cycle) for cycle in range(PLAN["cycles"]) if pdmode.fall(cycle) > event["fall"]]
        first = 1 if event["phase"] == "after_rise" else 0
        assert event["wake"] == pytest.approx(falls[first + pdmode.WAKE_EDGES - 1])


def test_both_codes_around_every_wake_up():
    for index, (_, first, second) in enumerate(pdmode.EVENTS):
        start, wake = event_window(index)
        during = [code for step, code in PLAN["vin"] if start < step < wake]
        assert during == [second]
        assert {first, second} == {5, 10}


def test_committed_deck_equals_the_generated_one():
    assert (ROOT / "benches" / "pdmode.sp").read_text() == pdmode.deck()


# BAD CODES
def test_right_converter_counts_nothing():
    assert count(samples_text()) == 0


def test_stuck_wake_up_counter_counts_every_code_after_the_wake_edge():
    # Every stretch from the wake-up edge to the next rising PD edge that
    # holds a judged sample counts once.
    def stuck(time, levels):
        return [1, 1, 1, 1, 1, 0, 0]
    expected = 0
    for event in PLAN["events"]:
        following = min(edge for edge, high in PLAN["pd"] if high and edge > event["wake"])
        falls = [pdmode.fall(cycle) for cycle in range(PLAN["cycles"])]
        expected += sum(event["wake"] - 1e-12 <= edge and edge + pdmode.REGISTER_DELAY < following for edge in falls)
    assert expected == 4
    assert count(samples_text(stuck)) == expected


def test_flag_that_disagrees_with_code_counts():
    # Code 10 registered with RATIO23 low, once.
    wake = PLAN["events"][0]["wake"]
    def flag(time, levels):
        if wake + 0.5e-6 <= time < wake + 0.6e-6:
            return levels[:6] + [0]
        return levels
    assert count(samples_text(flag)) == 1


def test_flag_without_force_in_power_down_counts():
    # BYPASS keeps code 5's high level through the second event's PD pulse.
    start = [edge for edge, high in PLAN["pd"] if high][1]
    stop = PLAN["events"][2]["fall"]
    def unforced(time, levels):
        if start + 2 * pdmode.FORCE_DELAY <= time < stop:
            return levels[:5] + [1, 0]
        return levels
    assert count(samples_text(unforced)) >= 3


def test_wake_up_one_edge_short_counts():
    def early(time, levels):
        for event in PLAN["events"]:
            if event["wake"] - pdmode.PERIOD + pdmode.REGISTER_DELAY <= time < event["wake"]:
                code = event["code"]
                return [(code >> bit) & 1 for bit in range(5)] + list(pdmode.flags(code))
        return levels
    assert count(samples_text(early)) == len(PLAN["events"])


def test_output_between_the_rails_counts():
    wake = PLAN["events"][1]["wake"]
    def middle(time, levels):
        return levels[:2] + [0.5] + levels[3:] if wake + 0.3e-6 <= time < wake + 0.31e-6 else levels
    assert count(samples_text(middle)) == 1


@pytest.mark.parametrize("delay, counted", [(pdmode.REGISTER_DELAY - GRID / 2, 0), (pdmode.REGISTER_DELAY + 1.5 * GRID, 1)])
def test_register_delay_after_a_falling_edge(delay, counted):
    # A wrong code up to the delay after the wake edge is not judged.
    wake = PLAN["events"][0]["wake"]
    def slow(time, levels):
        return [1, 1, 1, 1, 1, 0, 0] if wake <= time < wake + delay else levels
    assert count(samples_text(slow)) == counted


@pytest.mark.parametrize("delay, counted", [(pdmode.FORCE_DELAY - GRID / 2, 0), (pdmode.FORCE_DELAY + 1.5 * GRID, 1)])
def test_force_delay_after_a_rising_pd_edge(delay, counted):
    rise = [edge for edge, high in PLAN["pd"] if high][0]
    def late(time, levels):
        if rise <= time < rise + delay:
            return [0, 1, 0, 1, 0, 0, 1]
        return levels
    assert count(samples_text(late)) == counted


# BAD INPUT
def test_post_prints_the_count(tmp_path):
    result = run_post(tmp_path, samples_text())
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1] == "bad_codes = 0"


@pytest.mark.parametrize("make", [
    lambda: "",
    lambda: "1e-9 0.1 2e-9\n",
    lambda: samples_text().replace("e-", "x-", 1),
    lambda: samples_text().replace("3.30000000e+00", "nan", 1),
    lambda: samples_text(end=PLAN["end"] / 2),
    lambda: "\n".join(reversed(samples_text().splitlines())) + "\n",
], ids=["empty", "short line", "garbled number", "nan", "truncated", "reversed"])
def test_garbled_short_or_unordered_samples_fail(tmp_path, make):
    result = run_post(tmp_path, make())
    assert result.returncode != 0
    assert "bad_codes" not in result.stdout


def test_missing_samples_fail(tmp_path):
    assert run_post(tmp_path, None).returncode != 0
