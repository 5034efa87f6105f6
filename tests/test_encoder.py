import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

import encoder as post  # noqa: E402

from importlib import util

spec = util.spec_from_file_location("encoder_array", ROOT / "flash5" / "encoder.py")
array_writer = util.module_from_spec(spec)
spec.loader.exec_module(array_writer)

SUPPLY = 3.3


# STATES
# A slice log with the outputs of the netlist's logic at full levels.
def ideal_outputs(tl, t, th, cbh):
    c = int(tl + t + th >= 2)
    hot = c & cbh
    return [c, 1 - c, hot, 1 - hot] + [tl | t] * 5


def states_text(change=None):
    lines = [f"supply {SUPPLY}"]
    for index in range(16):
        inputs = [index >> bit & 1 for bit in range(4)]
        outputs = ideal_outputs(*inputs)
        volts = [SUPPLY * value for value in inputs + outputs]
        if change:
            volts = change(index, volts)
        lines.append(f"state {index} " + " ".join(f"{value:g}" for value in volts))
    return "\n".join(lines) + "\n"


def judge(text, array_text=None):
    supply, states = post.read_states(text)
    table, stages, wrong = post.slice_table(supply, states)
    array = post.read_array(array_text or (ROOT / "flash5" / "encoder.spice").read_text())
    return wrong, post.count_errors(array, table, stages)


def test_ideal_slice_gives_no_errors():
    assert judge(states_text()) == (0, {"hot": 0, "code": 0, "flags": 0})


def test_committed_array_is_what_the_writer_gives():
    assert (ROOT / "flash5" / "encoder.spice").read_text() == array_writer.subcircuit()


# LEVELS
# 10 % of 3.3 V is 0.33 V.
def test_output_just_inside_the_low_band_is_a_level():
    text = states_text(lambda index, volts: volts[:4] + [0.32] + volts[5:] if volts[4] == 0 else volts)
    assert judge(text)[0] == 0


def test_output_just_past_the_low_band_is_counted():
    text = states_text(lambda index, volts: volts[:4] + [0.34] + volts[5:] if index == 0 else volts)
    wrong = post.slice_table(*post.read_states(text))[2]
    assert wrong == 1


def test_output_just_past_the_high_band_is_counted():
    text = states_text(lambda index, volts: volts[:5] + [2.96] + volts[6:] if volts[5] == SUPPLY else volts)
    wrong = post.slice_table(*post.read_states(text))[2]
    assert wrong == 8


# FAULTS IN THE LOGIC
# A row whose hot line ignores the row above leaves every row under the
# code's edge hot as well.
def test_hot_line_without_the_row_above_gives_two_hot_lines():
    def no_cbh(index, volts):
        inputs = [index >> bit & 1 for bit in range(4)]
        c = int(sum(inputs[:3]) >= 2)
        return volts[:6] + [SUPPLY * c, SUPPLY * (1 - c)] + volts[8:]
    errors = judge(states_text(no_cbh))[1]
    assert errors["hot"] > 0


def test_slice_without_correction_gives_wrong_codes():
    def plain(index, volts):
        t = index >> 1 & 1
        cbh = index >> 3 & 1
        hot = t & cbh
        return volts[:4] + [SUPPLY * t, SUPPLY * (1 - t), SUPPLY * hot, SUPPLY * (1 - hot)] + volts[8:]
    errors = judge(states_text(plain))[1]
    assert errors["code"] > 0 and errors["hot"] > 0


def test_ratio_flag_from_the_wrong_row_disagrees_with_code():
    text = (ROOT / "flash5" / "encoder.spice").read_text().replace("Xratio c8 cb12", "Xratio c9 cb12")
    errors = judge(states_text(), text)[1]
    assert errors["flags"] > 0 and errors["code"] == 0 and errors["hot"] == 0


def test_swapped_code_bits_are_wrong_codes():
    text = (ROOT / "flash5" / "encoder.spice").read_text()
    text = text.replace(" D0 D1 D2 D3 D4 VDD VSS encoder_slice", " D1 D0 D2 D3 D4 VDD VSS encoder_slice")
    errors = judge(states_text(), text)[1]
    assert errors["code"] > 0


# GARBLED INPUT
def test_garbled_state_line_fails():
    text = states_text().replace("state 3 ", "state 3 volts ")
    with pytest.raises(post.EncoderError):
        post.read_states(text)


def test_missing_state_fails():
    text = "\n".join(line for line in states_text().splitlines() if not line.startswith("state 7 "))
    with pytest.raises(post.EncoderError):
        post.read_states(text)


def test_missing_supply_fails():
    text = "\n".join(line for line in states_text().splitlines() if not line.startswith("supply"))
    with pytest.raises(post.EncoderError):
        post.read_states(text)


def test_stuck_input_fails():
    text = states_text(lambda index, volts: [0.0] + volts[1:])
    with pytest.raises(post.EncoderError):
        post.slice_table(*post.read_states(text))


def test_array_with_a_row_missing_fails():
    text = "\n".join(line for line in (ROOT / "flash5" / "encoder.spice").read_text().splitlines()
                     if not line.startswith("Xrow13 "))
    with pytest.raises(post.EncoderError):
        post.read_array(text)


def test_script_fails_without_a_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "encoder.py"),
                             "--log", str(tmp_path / "run.log")], capture_output=True, text=True)
    assert result.returncode != 0 and "encoder_hot" not in result.stdout


def test_script_prints_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(states_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "encoder.py"),
                             "--log", str(log)], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:4] == [
        "encoder_levels = 0", "encoder_hot = 0", "encoder_code = 0", "encoder_flags = 0"]


# REFERENCE
def test_majority_keeps_a_single_bubble_from_the_code():
    thermometer = [int(k <= 17) for k in range(1, 32)]
    thermometer[14] = 0
    assert sum(post.corrected(thermometer)) == 17


def test_plan_double_bubble_reads_fifteen_with_bypass():
    thermometer = [int(k <= 8) for k in range(1, 32)]
    thermometer[6] ^= 1
    thermometer[9] ^= 1
    supply, states = post.read_states(states_text())
    table, stages, _ = post.slice_table(supply, states)
    array = post.read_array((ROOT / "flash5" / "encoder.spice").read_text())
    hot, code, flags = post.judge(array, table, stages, thermometer)
    assert code == 15 and flags == (1, 0)


# SECOND SIMULATION
# The post script's figures come from one slice's states. Here the whole
# array runs at transistor level at tt for a few patterns, among them code
# 17 with t_15 low, code 6 with t_8 high and code 8 with t_7 and t_10
# flipped, and must read as the script predicts.
SECOND_PATTERNS = [
    (0, ()),
    (31, ()),
    (17, (15,)),
    (6, (8,)),
    (8, (7, 10)),
    (11, ()),
    (12, ()),
]
SLOT_NS = 200


def pattern_bits(code, flips):
    bits = [int(k <= code) for k in range(1, 32)]
    for flip in flips:
        bits[flip - 1] ^= 1
    return bits


def second_deck():
    import test_comparator as comparator
    lines = [f"Vdd vdd 0 {SUPPLY}"]
    for k in range(1, 32):
        points = []
        for slot, (code, flips) in enumerate(SECOND_PATTERNS):
            level = SUPPLY * pattern_bits(code, flips)[k - 1]
            points += [f"{slot * SLOT_NS + 1}n {level:g}", f"{(slot + 1) * SLOT_NS}n {level:g}"]
        lines.append(f"Vt{k} t{k} 0 pwl(0 {points[0].split()[1]} " + " ".join(points) + ")")
    lines.append("Xencoder " + " ".join(f"t{k}" for k in range(1, 32)) +
                 " d0 d1 d2 d3 d4 bypass ratio23 vdd 0 encoder")
    probes = [f"v(d{bit})" for bit in range(5)] + ["v(bypass)", "v(ratio23)"]
    probes += [f"v(xencoder.hotb{k})" for k in range(32)]
    lines += [".control", f"tran 1n {len(SECOND_PATTERNS) * SLOT_NS}n", "linearize"]
    for slot in range(len(SECOND_PATTERNS)):
        index = (slot + 1) * SLOT_NS - 5
        for number, probe in enumerate(probes):
            lines.append(f"let value{number} = {probe}[{index}]")
        lines.append(f"echo sample {slot} " + " ".join(f"$&value{number}" for number in range(len(probes))))
    lines += [".endc", ".end"]
    text = "Encoder at transistor level\n" + "\n".join(lines) + "\n"
    cells = [ROOT / "cells" / f"{name}.spice" for name in ("nand2", "nand3", "nor2", "inverter", "encoder_slice")]
    cells.append(ROOT / "flash5" / "encoder.spice")
    path = ROOT / "build" / "tests" / "encoder_second.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return comparator, comparator.compose(path, "tt", cells)


@pytest.mark.skipif(not (ROOT / "build").is_dir(), reason="needs the build folder that make cells creates")
def test_array_at_transistor_level_reads_as_the_script_predicts():
    sys.path.insert(0, str(ROOT / "tests"))
    comparator, deck = second_deck()
    code, output = comparator.run(ROOT / "build" / "tests" / "encoder_second", deck)
    assert code == 0, output[-2000:]
    samples = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["sample"]:
            samples[int(words[1])] = [float(word) for word in words[2:]]
    assert sorted(samples) == list(range(len(SECOND_PATTERNS)))
    supply, states = post.read_states(states_text())
    table, stages, _ = post.slice_table(supply, states)
    array = post.read_array((ROOT / "flash5" / "encoder.spice").read_text())
    for slot, (code, flips) in enumerate(SECOND_PATTERNS):
        levels = [post.level(volts, SUPPLY) for volts in samples[slot]]
        assert None not in levels, (code, flips, samples[slot])
        read_code = sum(bit << index for index, bit in enumerate(levels[:5]))
        read_hot = [k for k in range(32) if levels[7 + k] == 0]
        hot, predicted, flags = post.judge(array, table, stages, pattern_bits(code, flips))
        assert (read_code, tuple(levels[5:7]), read_hot) == (predicted, flags, hot), (code, flips)
