import itertools
import subprocess
import sys
from importlib import util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import encoder as post  # noqa: E402
import encoder_settle as settle  # noqa: E402
from test_comparator import compose, patched_copy, run  # noqa: E402

spec = util.spec_from_file_location("encoder_column", ROOT / "flash5" / "encoder.py")
column_writer = util.module_from_spec(spec)
spec.loader.exec_module(column_writer)

SUPPLY = 3.3
COLUMN = (ROOT / "flash5" / "encoder.spice").read_text()
GATE_NETLISTS = [ROOT / "cells" / f"{name}.spice" for name in ("inverter", "nor2", "majority", "xor2", "gray_slice")]


# STATES
# A bench log with every gate at full levels.
def ideal_outputs(tl, t, th):
    bypass = 1 - tl
    return [int(tl + t + th >= 2), tl ^ t, bypass, 1 - (bypass | t)]


def states_text(change=None):
    lines = [f"supply {SUPPLY}"]
    for index in range(8):
        inputs = [index >> bit & 1 for bit in range(3)]
        volts = [SUPPLY * value for value in inputs + ideal_outputs(*inputs)]
        if change:
            volts = change(index, volts)
        lines.append(f"state {index} " + " ".join(f"{value:g}" for value in volts))
    return "\n".join(lines) + "\n"


def ideal_tables():
    return post.gate_tables(*post.read_states(states_text()))[0]


def judge(text, column=COLUMN):
    tables, wrong = post.gate_tables(*post.read_states(text))
    return wrong, post.count_errors(post.read_column(column), tables)


def thermometer(code, flips=()):
    bits = [int(k <= code) for k in range(1, 32)]
    for flip in flips:
        bits[flip - 1] ^= 1
    return bits


def test_ideal_gates_give_no_errors():
    assert judge(states_text()) == (0, {"code": 0, "flags": 0, "gates": 0})


def test_committed_column_is_what_the_writer_gives():
    assert COLUMN == column_writer.subcircuit()


# GENERATOR AGAINST THE MODEL
# Every clean code, every single bubble and every pair of flipped bits
# anywhere in the word.
def every_pattern():
    for code in range(32):
        yield thermometer(code)
        for flip in range(1, 32):
            yield thermometer(code, (flip,))
        for pair in itertools.combinations(range(1, 32), 2):
            yield thermometer(code, pair)


def test_column_reads_as_the_model_for_every_single_and_double_bubble():
    gates = post.read_column(COLUMN)
    tables = ideal_tables()
    wrong = [bits for bits in every_pattern() if post.evaluate(gates, tables, bits) != post.model(bits)]
    assert len(wrong) == 0, wrong[:3]


def test_model_reads_clean_codes_and_flags():
    for code in range(32):
        assert post.model(thermometer(code)) == (code, post.decode(code))


def test_plan_double_bubble_reads_six():
    assert post.model(thermometer(8, (7, 10))) == (6, (1, 0))
    assert post.evaluate(post.read_column(COLUMN), ideal_tables(), thermometer(8, (7, 10))) == (6, (1, 0))


def test_majority_keeps_a_single_bubble_from_the_code():
    assert sum(post.corrected(thermometer(17, (15,)))) == 17


# LEVELS
# 10 % of 3.3 V is 0.33 V.
def test_output_just_inside_the_low_band_is_a_level():
    text = states_text(lambda index, volts: volts[:3] + [0.32] + volts[4:] if volts[3] == 0 else volts)
    assert judge(text)[0] == 0


def test_output_just_past_the_low_band_is_counted():
    text = states_text(lambda index, volts: volts[:3] + [0.34] + volts[4:] if index == 0 else volts)
    assert post.gate_tables(*post.read_states(text))[1] == 1


def test_output_just_past_the_high_band_is_counted():
    text = states_text(lambda index, volts: volts[:4] + [2.96] + volts[5:] if volts[4] == SUPPLY else volts)
    assert post.gate_tables(*post.read_states(text))[1] == 4


# FAULTS IN THE LOGIC
def inverted(position):
    def change(index, volts):
        volts = list(volts)
        volts[position] = SUPPLY - volts[position]
        return volts
    return change


def test_minority_gate_gives_wrong_codes():
    errors = judge(states_text(inverted(3)))[1]
    assert errors["code"] > 0 and errors["gates"] == 8


# With XNOR2 throughout, each tree inverts its Gray bit and each binary
# stage inverts it back, so the codes stay right and only the gate check
# sees the fault.
def test_xnor_fails_the_gate_check_alone():
    errors = judge(states_text(inverted(4)))[1]
    assert errors == {"code": 0, "flags": 0, "gates": 4}


# The XOR2 and the NOR2 see each of their input states in two of the eight
# bench states, so both are changed. The NOR2 follows a changed inverter, so
# that only the inverter is wrong.
def test_one_inverted_state_of_each_gate_is_counted():
    for position, width in ((3, 3), (4, 2), (5, 1), (6, 2)):
        def change(index, volts, position=position, width=width):
            volts = list(volts)
            if index % (1 << width) == 0:
                volts[position] = SUPPLY - volts[position]
            if position == 5:
                volts[6] = SUPPLY * (1 - (round(volts[5] / SUPPLY) | round(volts[1] / SUPPLY)))
            return volts
        tables = post.gate_tables(*post.read_states(states_text(change)))[0]
        assert post.gate_errors(tables) == 1, position


def test_ratio_flag_from_the_wrong_row_disagrees_with_code():
    errors = judge(states_text(), COLUMN.replace("Xratio BYPASS c12", "Xratio BYPASS c13"))[1]
    assert errors["flags"] > 0 and errors["code"] == 0


def test_swapped_code_bits_are_wrong_codes():
    column = COLUMN.replace(" D1 g0 D0 ", " D1 g0 Dswap ").replace(" D2 g1 D1 ", " D2 g1 D0 ")
    column = column.replace(" D1 g0 Dswap ", " D0 g0 D1 ")
    assert judge(states_text(), column)[1]["code"] > 0


# GARBLED INPUT
def test_garbled_state_line_fails():
    with pytest.raises(post.EncoderError):
        post.read_states(states_text().replace("state 3 ", "state 3 volts "))


def test_missing_state_fails():
    text = "\n".join(line for line in states_text().splitlines() if not line.startswith("state 7 "))
    with pytest.raises(post.EncoderError):
        post.read_states(text)


def test_missing_supply_fails():
    text = "\n".join(line for line in states_text().splitlines() if not line.startswith("supply"))
    with pytest.raises(post.EncoderError):
        post.read_states(text)


def test_stuck_input_fails():
    with pytest.raises(post.EncoderError):
        post.gate_tables(*post.read_states(states_text(lambda index, volts: [0.0] + volts[1:])))


def test_column_with_a_row_missing_fails():
    text = "\n".join(line for line in COLUMN.splitlines() if not line.startswith("Xrow13 "))
    with pytest.raises(post.EncoderError):
        post.read_column(text)


def test_column_with_an_unknown_gate_fails():
    with pytest.raises(post.EncoderError):
        post.read_column(COLUMN.replace("VDD VSS nor2", "VDD VSS nand2"))


def test_script_fails_without_a_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "encoder.py"),
                             "--log", str(tmp_path / "run.log")], capture_output=True, text=True)
    assert result.returncode != 0 and "encoder_code" not in result.stdout


def test_script_prints_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(states_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "encoder.py"),
                             "--log", str(log)], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:4] == [
        "encoder_levels = 0", "encoder_code = 0", "encoder_flags = 0", "encoder_gates = 0"]


# BENCH AT TRANSISTOR LEVEL
# The encoder bench on the gates' schematics at tt, as signoff runs it on
# the extracted cells. A planted fault in a copy of a gate must fail it.
def bench_errors(folder, cells):
    status, output = run(folder, compose(ROOT / "benches" / "encoder.sp", "tt", cells))
    assert status == 0, output[-2000:]
    tables, wrong = post.gate_tables(*post.read_states(output))
    assert wrong == 0
    return post.count_errors(post.read_column(COLUMN), tables)


def test_bench_passes_on_the_schematic(tmp_path):
    assert bench_errors(tmp_path / "run", GATE_NETLISTS) == {"code": 0, "flags": 0, "gates": 0}


@pytest.mark.parametrize("patch, cell, failing", [
    ("majority_as_minority.patch", "majority", {"code", "flags", "gates"}),
    ("xor_as_xnor.patch", "xor2", {"gates"}),
])
def test_bench_fails_a_planted_gate(tmp_path, patch, cell, failing):
    copy = patched_copy(tmp_path, ROOT / "tests" / "faults" / patch, f"cells/{cell}.spice")
    cells = [copy if path.stem == cell else path for path in GATE_NETLISTS]
    errors = bench_errors(tmp_path / "run", cells)
    assert {name for name, count in errors.items() if count} == failing


# WHOLE COLUMN
# The post script's figures come from one gate of each kind. Here the whole
# column runs at transistor level at tt, one pattern a microsecond, and must
# read as the model predicts: the speed bench's codes, then single and
# double bubbles.
PATTERNS = [
    (1, ()), (30, ()), (8, ()), (23, ()), (12, ()), (3, ()), (27, ()), (16, ()),
    (17, (15,)), (6, (8,)), (8, (7, 10)), (0, ()), (31, ()), (16, (15, 17)),
]
SLOT = 1e-6


def column_deck():
    lines = [f"Vdd vdd 0 {SUPPLY}"]
    for k in range(1, 32):
        points = []
        for slot, (code, flips) in enumerate(PATTERNS):
            level = SUPPLY * thermometer(code, flips)[k - 1]
            points += [f"{slot * SLOT * 1e9 + 1:g}n {level:g}", f"{(slot + 1) * SLOT * 1e9:g}n {level:g}"]
        lines.append(f"Vt{k} t{k} 0 pwl(0 {points[0].split()[1]} " + " ".join(points) + ")")
    lines.append("Xencoder " + " ".join(f"t{k}" for k in range(1, 32)) + " d0 d1 d2 d3 d4 bypass ratio23 vdd 0 encoder")
    probes = [f"v(d{bit})" for bit in range(5)] + ["v(bypass)", "v(ratio23)"]
    end = len(PATTERNS) * SLOT
    lines += [".control", f"tran 1n {end:g}", f"meas tran supply avg i(vdd) from={SLOT:g} to={end:g}",
              "let supply_ua = -supply * 1e6", "print supply_ua", "linearize"]
    for slot in range(len(PATTERNS)):
        index = round((slot + 1) * SLOT / 1e-9) - 5
        for number, probe in enumerate(probes):
            lines.append(f"let value{number} = {probe}[{index}]")
        lines.append(f"echo sample {slot} " + " ".join(f"$&value{number}" for number in range(len(probes))))
    lines += [".endc", ".end"]
    return "Encoder column at transistor level\n" + "\n".join(lines) + "\n"


# HAND COUNT OF SWITCHED CAPACITANCE
# Gate capacitance alone, Cox W L with both overlaps, from the kit's tt
# cards of the 5 V devices: toxe 11.6 and 11.75 nm, cgso 0.275 and 0.194 fF
# a micron. The schematic's devices carry no junction areas.
EPSILON_OX = 3.9 * 8.854e-12


def gate_farads(kind, w, l):
    tox, overlap = {"n": (11.6e-9, 2.755e-10), "p": (11.75e-9, 1.942e-10)}[kind]
    return EPSILON_OX / tox * w * l * 1e-12 + 2 * overlap * w * 1e-6


W2 = gate_farads("n", 2, 0.8) + gate_farads("p", 2, 0.8)
# Gate load of each pin: a majority input drives two nmos and two pmos, except
# C, which drives one of each, and an XOR2 input its inverter and one AOI
# pair. Inside each row the majority's YB drives its output inverter and the
# XOR2's AB and BB one AOI pair each.
PIN_LOAD = {
    ("majority", 0): 2 * W2, ("majority", 1): 2 * W2, ("majority", 2): W2,
    ("xor2", 0): 2 * W2, ("xor2", 1): 2 * W2,
    ("inverter", 0): gate_farads("n", 1, 0.8) + gate_farads("p", 2, 0.8),
    ("nor2", 0): gate_farads("n", 1, 0.8) + gate_farads("p", 4, 0.8),
    ("nor2", 1): gate_farads("n", 1, 0.8) + gate_farads("p", 4, 0.8),
}


def pins(kind, connection):
    if kind == "gray_slice":
        return [("majority", index, net) for index, net in enumerate(connection[:3])] + \
            [("xor2", index, net) for index, net in enumerate(connection[4:6])]
    return [(kind, index, net) for index, net in enumerate(connection[:2 if kind == "nor2" else 1])]


def charged_nets(gates, tables, bits):
    nets = post.settle(gates, tables, bits)
    loads = {}
    levels = {}
    for row, (kind, connection) in enumerate(gates):
        for gate, index, net in pins(kind, connection):
            loads[net] = loads.get(net, 0.0) + PIN_LOAD[(gate, index)]
            levels[net] = nets[net]
        if kind == "gray_slice":
            c, xa, xb = connection[3], connection[4], connection[5]
            for name, inverse in (("YB", c), ("AB", xa), ("BB", xb)):
                loads[f"{row}.{name}"] = W2
                levels[f"{row}.{name}"] = 1 - nets[inverse]
    return loads, levels


def hand_current():
    gates = post.read_column(COLUMN)
    tables = ideal_tables()
    states = [charged_nets(gates, tables, thermometer(code, flips)) for code, flips in PATTERNS]
    charge = 0.0
    for (loads, before), (_, after) in zip(states, states[1:]):
        charge += sum(loads[net] * SUPPLY for net in loads if before[net] == 0 and after[net] == 1)
    return charge / ((len(PATTERNS) - 1) * SLOT)


@pytest.fixture(scope="module")
def column_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    cells = GATE_NETLISTS + [ROOT / "flash5" / "encoder.spice"]
    status, output = run(folder, compose_text(column_deck(), cells))
    assert status == 0, output[-2000:]
    return output


def compose_text(deck, cells):
    path = ROOT / "build" / "tests" / "encoder_column.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    return compose(path, "tt", cells)


@pytest.mark.skipif(not (ROOT / "build").is_dir(), reason="needs the build folder that make cells creates")
def test_column_at_transistor_level_reads_as_the_model(column_run):
    samples = {}
    for line in column_run.splitlines():
        words = line.split()
        if words[:1] == ["sample"]:
            samples[int(words[1])] = [float(word) for word in words[2:]]
    assert sorted(samples) == list(range(len(PATTERNS)))
    for slot, (code, flips) in enumerate(PATTERNS):
        levels = [post.level(volts, SUPPLY) for volts in samples[slot]]
        assert None not in levels, (code, flips, samples[slot])
        read = sum(bit << index for index, bit in enumerate(levels[:5]))
        assert (read, tuple(levels[5:7])) == post.model(thermometer(code, flips)), (code, flips)


@pytest.mark.skipif(not (ROOT / "build").is_dir(), reason="needs the build folder that make cells creates")
def test_supply_current_within_a_factor_of_two_of_the_hand_count(column_run):
    simulated = [float(value) for value in
                 [line.split("=")[1] for line in column_run.splitlines() if line.startswith("supply_ua")]]
    assert len(simulated) == 1
    hand = hand_current() * 1e6
    print(f"encoder supply {simulated[0]:.3f} uA, hand count {hand:.3f} uA")
    assert hand / 2 <= simulated[0] <= 2 * hand, (simulated[0], hand)


# SETTLING BENCH

def test_committed_settle_deck_is_what_the_script_writes():
    assert (ROOT / "benches" / "encoder_settle.sp").read_text() == settle.deck()


# Samples every 0.5 ns of VDD and the seven register inputs, each input
# stepping to its code's level late after the thermometer step.
def settle_samples(lateness, step_shape=None, stop=None):
    supply = SUPPLY
    rows = []
    end = stop if stop is not None else len(settle.CODES) * settle.PERIOD
    count = round(end / 0.5e-9)
    for index in range(count + 1):
        time = index * 0.5e-9
        period = min(int(time / settle.PERIOD), len(settle.CODES) - 1)
        since = time - (period * settle.PERIOD + settle.DECIDE)
        code = settle.CODES[period] if since >= lateness.get(period, 0.0) else settle.CODES[max(period - 1, 0)]
        volts = [supply * bit for bit in settle.expected(code)]
        if step_shape:
            volts = step_shape(time, volts)
        held = settle.CODES[max(int((time - settle.PERIOD / 2) / settle.PERIOD), 0)]
        volts += [supply * bit for bit in settle.expected(held)]
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in [supply] + volts))
    return "\n".join(rows) + "\n"


def test_settling_is_read_per_period():
    results = settle.settle_times(settle.read_samples(settle_samples({3: 6e-9, 9: 2e-9})))
    times = {index: seconds for index, (_, _, seconds) in enumerate(results, start=1)}
    assert times[3] == pytest.approx(5.5e-9, abs=1e-12) and times[9] == pytest.approx(1.5e-9, abs=1e-12)
    assert settle.margin(results) == pytest.approx(0.5e-6 - 20e-9 - 5.5e-9 - 1e-9, abs=1e-12)


def test_slowest_period_sets_the_margin_in_either_order():
    first = settle.margin(settle.settle_times(settle.read_samples(settle_samples({2: 10e-9, 5: 4e-9}))))
    second = settle.margin(settle.settle_times(settle.read_samples(settle_samples({2: 4e-9, 5: 10e-9}))))
    expected = 0.5e-6 - 20e-9 - 9.5e-9 - 1e-9
    assert first == pytest.approx(expected, abs=1e-12) and second == pytest.approx(expected, abs=1e-12)


# An input that sits just past 10 % of VDD from its rail has not settled;
# one just inside has.
@pytest.mark.parametrize("offset, settled", [(0.32, True), (0.34, False)])
def test_band_of_ten_percent(offset, settled):
    def shape(time, volts):
        return [value + offset if value == 0 else value for value in volts]
    rows = settle.read_samples(settle_samples({}, shape))
    if settled:
        assert len(settle.settle_times(rows)) == len(settle.CODES) - 1
    else:
        with pytest.raises(settle.SettleError):
            settle.settle_times(rows)


def test_clean_registers_read_no_pulses():
    assert settle.register_pulses(settle.read_samples(settle_samples({}))) == 0


# A flag that pulses for 5 ns after the clock-to-Q allowance is counted, and
# one inside it is not.
@pytest.mark.parametrize("start, pulses", [(11e-9, 10), (4e-9, 0)])
def test_pulse_of_a_registered_flag(start, pulses):
    rows = settle.read_samples(settle_samples({}))
    fall = 13 * settle.PERIOD + settle.PERIOD / 2
    for time, values in rows:
        if fall + start <= time < fall + start + 5e-9:
            values["qratio23"] = SUPPLY - values["qratio23"]
    assert settle.register_pulses(rows) == pulses


def test_wrong_code_at_the_falling_edge_fails():
    with pytest.raises(settle.SettleError):
        settle.settle_times(settle.read_samples(settle_samples({4: 0.6e-6})))


def test_short_garbled_and_missing_samples_fail(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.read_samples(settle_samples({}, stop=8e-6))
    with pytest.raises(settle.SettleError):
        settle.read_samples(settle_samples({}).replace("e-06 ", "e-06x ", 1))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "encoder_settle.py"),
                             str(tmp_path / "encoder_settle.txt")], capture_output=True, text=True)
    assert result.returncode != 0 and "margin_ns" not in result.stdout
