import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import power_on  # noqa: E402

SAFE_VOLTS = {"code0": 1, "code1": 1, "code2": 1, "code3": 1, "code4": 1, "bypass": 0, "ratio23": 0, "por": 0}


# SAMPLES
# A wrdata file of a VDD ramp, each sample with a time column before every
# vector. change edits one sample's outputs, as fractions of VDD.
def samples_text(change=None, points=40, top=3.3):
    lines = []
    for index in range(points):
        time = index * 1e-7
        vdd = min(top, top * index / 20)
        values = dict(SAFE_VOLTS)
        if change:
            values = change(index, vdd, values)
        row = [vdd] + [vdd * values[name] for name in power_on.VECTORS[1:]]
        lines.append(" ".join(f"{time:.8e} {value:.8e}" for value in row))
    return "\n".join(lines) + "\n"


def count(text):
    return power_on.bad_samples(power_on.read_samples(text))


def test_safe_ramp_counts_nothing():
    assert count(samples_text()) == 0


def test_bypass_high_above_the_floor_counts():
    def bypass(index, vdd, values):
        return dict(values, bypass=1) if index == 30 else values
    assert count(samples_text(bypass)) == 1


def test_wrong_code_below_the_floor_is_not_judged():
    # Sample 9 sits at 1.485 V and sample 10 at 1.65 V.
    def low(index, vdd, values):
        return dict(values, code4=0) if index == 9 else values
    assert count(samples_text(low)) == 0


def test_wrong_code_just_above_the_floor_counts():
    def low(index, vdd, values):
        return dict(values, code4=0) if index == 10 else values
    assert count(samples_text(low)) == 1


def test_output_between_the_rails_counts():
    # 10 % of VDD is the edge of a low level.
    def middle(index, vdd, values):
        return dict(values, ratio23=0.11) if index in (25, 35) else values
    assert count(samples_text(middle)) == 2


def test_output_just_inside_the_low_band_is_low():
    def near(index, vdd, values):
        return dict(values, ratio23=0.09) if index == 25 else values
    assert count(samples_text(near)) == 0


def test_code_below_31_counts_in_either_bit():
    def one(index, vdd, values):
        if index == 22:
            return dict(values, code0=0)
        if index == 33:
            return dict(values, code4=0)
        return values
    assert count(samples_text(one)) == 2


# GARBLED INPUT
def test_garbled_line_fails():
    text = samples_text().replace("e-07 ", "e-07 x", 1)
    with pytest.raises(power_on.PowerError):
        power_on.read_samples(text)


def test_short_line_fails():
    lines = samples_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-2])
    with pytest.raises(power_on.PowerError):
        power_on.read_samples("\n".join(lines))


def test_nan_fails():
    lines = samples_text().splitlines()
    words = lines[5].split()
    words[5] = "nan"
    lines[5] = " ".join(words)
    with pytest.raises(power_on.PowerError):
        power_on.read_samples("\n".join(lines))


def test_empty_file_fails():
    with pytest.raises(power_on.PowerError):
        power_on.read_samples("")


def test_samples_out_of_order_fail():
    lines = samples_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(power_on.PowerError):
        power_on.read_samples("\n".join(lines))


def test_run_that_never_reaches_the_floor_fails():
    with pytest.raises(power_on.PowerError):
        count(samples_text(top=1.4))


def test_script_fails_without_samples(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "power_on.py"),
                             "--samples", str(tmp_path / "outputs.txt")], capture_output=True, text=True)
    assert result.returncode != 0 and "bad_outputs" not in result.stdout


def test_script_prints_the_count(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text(samples_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "power_on.py"),
                             "--samples", str(path)], capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout == "bad_outputs = 0\n"
