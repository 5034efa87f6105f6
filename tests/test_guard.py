import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import guard  # noqa: E402
import speed  # noqa: E402
from guard_files import guard_lines, guard_text  # noqa: E402

POST = ROOT / "benches" / "post"
ENVIRONMENT = dict(os.environ, SIGNOFF_VDD="3.3")


def one_point(net, volts, at=1e-6):
    def change(time, name, value):
        return volts if (name == net and time == at) else value
    return guard_text(change=change)


def judged(text, supply=3.3):
    return guard.breach(guard.read_samples(text, "test"), supply)


# LIMITS
@pytest.mark.parametrize("net, volts, lost", [
    ("vdiv", -3.1, True),
    ("vdiv", -2.9, False),
    ("tap1", -3.1, True),
    ("tap31", 3.3 + 3.1, True),
    ("tap31", 3.3 + 2.9, False),
    ("vdiv", 3.3 + 3.1, True),
    ("vdiv", 3.3 + 2.9, False),
    ("vdd", 3.3 + 3.1, True),
    ("vdd", -3.1, True),
])
def test_one_point_just_inside_or_past_the_limit(net, volts, lost):
    found = judged(one_point(net, volts))
    if lost:
        assert found == (pytest.approx(1e-6), net, pytest.approx(volts))
    else:
        assert found is None


# A tap is judged against VDD at the same time point, so a tap 3.1 V above a
# supply that has dipped to 1 V is lost, though it is below the setting.
def test_tap_judged_against_vdd_at_its_own_time():
    def change(time, name, value):
        if time == 1e-6 and name == "vdd":
            return 1.0
        if time == 1e-6 and name == "tap16":
            return 4.1
        return value
    assert judged(guard_text(change=change)) == (pytest.approx(1e-6), "tap16", pytest.approx(4.1))


@pytest.mark.parametrize("order", [("vdiv", "tap7"), ("tap7", "vdiv")])
def test_the_first_breach_in_time_is_reported_in_either_order(order):
    def change(time, name, value):
        if time == 1e-6 and name == order[0]:
            return -4.0
        if time == 2e-6 and name == order[1]:
            return -9.0
        return value
    assert judged(guard_text(change=change))[:2] == (pytest.approx(1e-6), order[0])


def test_message_names_the_net_and_the_time():
    with pytest.raises(guard.GuardError, match=r"vdiv at -212 V at 1\.000000e-06 s"):
        guard.check(guard.read_samples(one_point("vdiv", -212.0), "ramp"), 3.3, "ramp")


# BAD INPUT
@pytest.mark.parametrize("text", [
    "",
    guard_text().replace("e-", "x-", 1),
    guard_text().replace("6.00000000e-01", "nan", 1),
    "\n".join(line.rsplit(" ", 2)[0] for line in guard_text().splitlines()) + "\n",
    guard_text(times=(0.0,)),
], ids=["empty", "garbled", "nan", "short line", "one sample"])
def test_garbled_or_short_samples_fail(text):
    with pytest.raises(guard.GuardError):
        guard.read_samples(text, "test")


def run_guard(tmp_path, text, *arguments, environment=ENVIRONMENT):
    path = tmp_path / "guard.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(POST / "guard.py"), "--samples", str(path), *arguments],
                          capture_output=True, text=True, env=environment)


def test_script_passes_a_clean_run(tmp_path):
    result = run_guard(tmp_path, guard_text())
    assert result.returncode == 0


def test_script_fails_a_lost_solution(tmp_path):
    result = run_guard(tmp_path, one_point("tap12", -3.5), "--bench", "trip")
    assert result.returncode != 0
    assert "trip: lost solution, tap12" in result.stderr


def test_script_fails_without_samples(tmp_path):
    assert run_guard(tmp_path, None).returncode != 0


@pytest.mark.parametrize("supply", [None, "x", "-3.3"])
def test_script_fails_without_a_readable_supply(tmp_path, supply):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    assert run_guard(tmp_path, guard_text(), environment=environment).returncode != 0


# OPERATING POINT LINES
def test_echoed_points_read_as_one_sample():
    samples = guard.read_points("\n".join(guard_lines()), "taps")
    assert samples[0][1]["tap31"] == pytest.approx(1.075)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[3]],
    lambda lines: lines + ["guard tap32 1.0"],
    lambda lines: [line.replace("guard vdiv 0.6", "guard vdiv x") for line in lines],
    lambda lines: [line + " 1" if line.startswith("guard vdd") else line for line in lines],
], ids=["missing", "twice", "unknown net", "garbled", "extra word"])
def test_garbled_or_missing_point_lines_fail(edit):
    with pytest.raises(guard.GuardError):
        guard.read_points("\n".join(edit(guard_lines())), "taps")


# EVERY WHOLE-CONVERTER POST SCRIPT
# Each must fail a run whose guard samples show a lost solution, and one
# whose guard samples are missing.
def speed_run(folder):
    edges, conversions = speed.schedule()
    lines = []
    for time in [0.0] + [conversion["read"] for conversion in conversions] + [edges[-1]]:
        code = next((conversion["code"] for conversion in reversed(conversions)
                     if conversion["read"] <= time + 1e-12), 16)
        volts = [3.3 * ((code >> bit) & 1) for bit in range(5)] + [3.3 * bit for bit in speed.flags(code)] + [3.3]
        lines.append(" ".join(f"{time:.8e} {value:.8e}" for value in volts))
    (folder / "speed.txt").write_text("\n".join(lines) + "\n")
    return [sys.executable, str(POST / "speed.py"), str(folder / "speed.txt")]


def pdmode_run(folder):
    return [sys.executable, str(POST / "pdmode.py"), str(folder / "pdmode.txt")]


def power_on_run(folder):
    lines = [" ".join(f"{time:.8e} {value:.8e}" for value in (vdd, 3.3, 3.3, 3.3, 3.3, 3.3, 0, 0, 0))
             for time, vdd in ((0.0, 0.0), (1e-6, 3.3), (2e-6, 3.3))]
    (folder / "outputs.txt").write_text("\n".join(lines) + "\n")
    return [sys.executable, str(POST / "power_on.py"), "--guard", "--samples", str(folder / "outputs.txt")]


def taps_run(folder, text):
    steps = [f"step {step} 25000" for step in range(1, 33)]
    (folder / "run.log").write_text("\n".join(steps + text) + "\n")
    return [sys.executable, str(POST / "taps.py"), "--log", str(folder / "run.log")]


@pytest.mark.parametrize("make", [speed_run, power_on_run], ids=["speed", "converter_power_on"])
def test_post_script_passes_clean_and_fails_lost_or_missing_guard(tmp_path, make):
    command = make(tmp_path)
    (tmp_path / "guard.txt").write_text(guard_text())
    assert subprocess.run(command, capture_output=True, text=True, env=ENVIRONMENT).returncode == 0
    (tmp_path / "guard.txt").write_text(one_point("vdiv", -3.1))
    result = subprocess.run(command, capture_output=True, text=True, env=ENVIRONMENT)
    assert result.returncode != 0 and "lost solution, vdiv" in result.stderr
    (tmp_path / "guard.txt").unlink()
    assert subprocess.run(command, capture_output=True, text=True, env=ENVIRONMENT).returncode != 0


def test_pdmode_fails_a_lost_solution(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_pdmode import samples_text
    (tmp_path / "pdmode.txt").write_text(samples_text())
    (tmp_path / "guard.txt").write_text(one_point("tap3", 3.3 + 3.1))
    result = subprocess.run(pdmode_run(tmp_path), capture_output=True, text=True, env=ENVIRONMENT)
    assert result.returncode != 0 and "lost solution, tap3" in result.stderr
    (tmp_path / "guard.txt").unlink()
    assert subprocess.run(pdmode_run(tmp_path), capture_output=True, text=True, env=ENVIRONMENT).returncode != 0


def test_taps_fails_a_lost_operating_point(tmp_path):
    lines = [line.replace("guard vdiv 0.6", "guard vdiv -3.1") for line in guard_lines()]
    result = subprocess.run(taps_run(tmp_path, lines), capture_output=True, text=True, env=ENVIRONMENT)
    assert result.returncode != 0 and "lost solution, vdiv" in result.stderr
    result = subprocess.run(taps_run(tmp_path, guard_lines()), capture_output=True, text=True, env=ENVIRONMENT)
    assert result.returncode == 0


def test_power_on_of_the_reduced_deck_needs_no_guard(tmp_path):
    command = [part for part in power_on_run(tmp_path) if part != "--guard"]
    assert subprocess.run(command, capture_output=True, text=True, env=ENVIRONMENT).returncode == 0


# EVERY WHOLE-CONVERTER DECK
# Each deck of the flash5 schematic writes the guard samples, or its driver
# does, and none asks for KLU.
@pytest.mark.parametrize("deck", ["pdown.sp", "trip.sp", "speed.sp", "pdmode.sp", "converter_power_on.sp"])
def test_deck_writes_the_guard_samples(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert "wrdata guard.txt " + guard.probes() in text


# The kickback bench's post script guards both of its runs, whose files hold
# the same nets beside CLK.
def test_kickback_deck_writes_the_guarded_nets_of_both_runs():
    text = (ROOT / "benches" / "kickback.sp").read_text()
    for name in ("converting", "quiet"):
        assert f"wrdata {name}.txt v(clk) " + guard.probes() in text


def test_no_deck_asks_for_klu():
    for path in list((ROOT / "benches").glob("*.sp")) + list((ROOT / "benches").rglob("*.py")) + \
            list((ROOT / "flash5").glob("*.py")):
        assert "klu" not in path.read_text().lower(), path
