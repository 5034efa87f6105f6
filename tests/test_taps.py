import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import taps  # noqa: E402
from guard_files import guard_lines  # noqa: E402

LIMIT = next(row for row in tomllib.loads((ROOT / "signoff" / "flash5.limits.toml").read_text())["spec"]
             if row["name"] == "tap_dnl")
LSB_UV = 25000.0


# STEP LOGS
# widths maps a step to its width in LSB, and the other steps share what is
# left of the 32 LSB span.
def log_text(widths=None, lines=None):
    widths = widths or {}
    rest = (taps.STEPS - sum(widths.values())) / (taps.STEPS - len(widths))
    text = ["Circuit: taps", "No. of Data Rows : 1"]
    for step in range(1, taps.STEPS + 1):
        text.append(f"step {step} {widths.get(step, rest) * LSB_UV:.6g}")
    text += guard_lines()
    if lines:
        text = lines(text)
    return "\n".join(text) + "\n"


def dnl(text):
    return taps.step_dnl(taps.read_steps(text))


def within(values):
    return all(LIMIT["min"] <= value <= LIMIT["max"] for value in values)


def run_post(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "taps.py"), "--log", str(log)],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_VDD="3.3"))


def test_equal_steps_have_no_dnl():
    assert max(abs(value) for value in dnl(log_text())) < 1e-6


@pytest.mark.parametrize("width, passing", [(1.11, False), (1.09, True), (0.89, False), (0.91, True)])
def test_one_step_near_the_limit(width, passing):
    values = dnl(log_text({17: width}))
    assert values[16] == pytest.approx(width - 1, abs=2e-5)
    assert within(values) is passing


@pytest.mark.parametrize("first, second", [(1.11, 0.89), (0.89, 1.11)])
def test_unequal_neighbours_in_both_orders(first, second):
    values = dnl(log_text({5: first, 6: second}))
    assert values[4] == pytest.approx(first - 1, abs=2e-5)
    assert values[5] == pytest.approx(second - 1, abs=2e-5)
    assert not within(values)


def test_post_prints_one_line_a_step(tmp_path):
    result = run_post(tmp_path, log_text({32: 1.05}))
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == taps.STEPS
    name, value = lines[-1].split(" = ")
    assert name == "tap_dnl_lsb"
    assert float(value) == pytest.approx(0.05, abs=2e-6)


@pytest.mark.parametrize("edit", [
    lambda text: [line.replace("step 9 ", "step 9 x") if line.startswith("step 9 ") else line for line in text],
    lambda text: [line for line in text if not line.startswith("step 32 ")],
    lambda text: text + ["step 4 25000"],
    lambda text: text + ["step 33 25000"],
    lambda text: [line + " 1" if line.startswith("step 3 ") else line for line in text],
    lambda text: [line.replace("step 12 ", "step 12 nan #") if line.startswith("step 12 ") else line for line in text],
    lambda text: [line for line in text if not line.startswith("step")],
])
def test_garbled_or_short_log_fails(tmp_path, edit):
    result = run_post(tmp_path, log_text(lines=edit))
    assert result.returncode != 0
    assert "tap_dnl_lsb" not in result.stdout


def test_reversed_references_fail(tmp_path):
    text = "\n".join(f"step {step} -25000" for step in range(1, taps.STEPS + 1)) + "\n"
    assert run_post(tmp_path, text).returncode != 0


def test_missing_log_fails(tmp_path):
    assert run_post(tmp_path, None).returncode != 0
