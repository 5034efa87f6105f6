import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import ramp as figures  # noqa: E402
import ramp_search as search_module  # noqa: E402

LSB = figures.LSB_V
STEP = figures.STEP_V
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "flash5.limits.toml").read_text())["spec"]}


def ideal(k):
    return figures.BYPASS_V - 8 * LSB + k * LSB


# LOGS
# A log whose transitions sit at the given VIN values, each backed by the
# pair of conversions 1/32 LSB apart that the search would have left.
def log_text(points, extra=(), idd=60.0, end=True, counted=False):
    lines = []
    slot = 0

    def code_at(vin):
        return sum(1 for point in points.values() if point <= vin)

    for centre in range(figures.CODES):
        vin = figures.FLOOR_V + (centre + 0.5) * LSB
        code = code_at(vin) if counted else centre
        lines.append(f"conversion {slot} {vin:.9f} {code} {int(code < 8)} {int(8 <= code < 12)} search")
        slot += 1
    for k, point in sorted(points.items()):
        low, high = point - STEP / 2, point + STEP / 2
        pair = (code_at(low), code_at(high)) if counted else (k - 1, k)
        for vin, code in zip((low, high), pair):
            lines.append(f"conversion {slot} {vin:.9f} {code} {int(code < 8)} {int(8 <= code < 12)} search")
            slot += 1
        lines.append(f"transition {k} {low:.9f} {high:.9f}")
    lines.extend(extra)
    lines.append(f"idd_ua {idd}")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def printed(text):
    report = figures.report(figures.figures(*figures.read_log(text)))
    values = {}
    for line in report.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def passes(values, row, figure):
    limit = LIMITS[row]
    return all(limit.get("min", -1e9) <= value <= limit.get("max", 1e9) for value in values[figure])


OWN = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "converter.toml").read_text())["spec"]}


def within_own_row(values, figure):
    limit = OWN[figure]
    return all(limit["min"] <= value <= limit["max"] for value in values[figure])


def widened(code, width):
    # Code `code` gets `width` fitted steps and the rest share what is left, so
    # its DNL is width - 1 against the endpoint fit.
    others = 29
    points = {1: ideal(1)}
    narrow = (30 - width) / others
    for k in range(2, figures.CODES):
        points[k] = points[k - 1] + (width if k - 1 == code else narrow) * LSB
    return points


# FIGURES
def test_ideal_ramp_has_no_error():
    values = printed(log_text({k: ideal(k) for k in figures.TRANSITIONS}))
    assert max(abs(value) for value in values["inl_lsb"]) < 1e-4
    assert max(abs(value) for value in values["dnl_lsb"]) < 1e-4
    assert values["missing_codes"] == [0]
    assert abs(values["bypass_trip_mv"][0]) < 1e-3 and abs(values["ratio_trip_mv"][0]) < 1e-3


def test_code_one_and_seven_tenths_wide_fails():
    values = printed(log_text(widened(16, 1.70)))
    assert max(values["dnl_lsb"]) == pytest.approx(0.70, abs=1e-4)
    assert not passes(values, "dnl", "dnl_lsb")


def test_code_one_and_a_half_wide_passes():
    values = printed(log_text(widened(16, 1.5)))
    assert max(values["dnl_lsb"]) == pytest.approx(0.5, abs=1e-5)
    assert passes(values, "dnl", "dnl_lsb")


@pytest.mark.parametrize("trip_mv, passing", [(-61, False), (-59, True), (61, False), (59, True)])
def test_bypass_trip_at_its_limit(trip_mv, passing):
    points = {k: ideal(k) for k in figures.TRANSITIONS}
    points[8] += trip_mv / 1e3
    values = printed(log_text(points))
    assert values["bypass_trip_mv"][0] == pytest.approx(trip_mv, abs=1e-3)
    assert passes(values, "bypass_trip", "bypass_trip_mv") is passing


@pytest.mark.parametrize("trip_mv, passing", [(-61, False), (-59, True)])
def test_ratio_trip_at_its_limit(trip_mv, passing):
    points = {k: ideal(k) for k in figures.TRANSITIONS}
    points[12] += trip_mv / 1e3
    values = printed(log_text(points))
    assert passes(values, "ratio_trip", "ratio_trip_mv") is passing


def test_missing_code_is_counted():
    points = {k: ideal(k) for k in figures.TRANSITIONS}
    points[21] = points[20]
    values = printed(log_text(points, counted=True))
    assert values["missing_codes"] == [1]
    assert not passes(values, "missing_codes", "missing_codes")


def test_non_monotonic_pair_is_counted_in_dnl():
    points = {k: ideal(k) for k in figures.TRANSITIONS}
    points[10], points[11] = points[11], points[10]
    result = figures.figures(*figures.read_log(log_text(points)))
    assert result["dnl"][10] < -1
    assert result["falls"] > 0


def test_clean_log_has_no_code_error():
    values = printed(log_text({k: ideal(k) for k in figures.TRANSITIONS}))
    assert values["code_errors"] == [0]
    assert within_own_row(values, "code_errors")


def test_wrong_code_in_the_middle_of_a_code_fails():
    middle = figures.FLOOR_V + 7.25 * LSB
    extra = [f"conversion 99 {middle:.9f} 21 0 1 search"]
    values = printed(log_text({k: ideal(k) for k in figures.TRANSITIONS}, extra=extra))
    assert values["code_errors"] == [1]
    assert not within_own_row(values, "code_errors")


@pytest.mark.parametrize("first, second", [(0.3, -0.3), (-0.3, 0.3)])
def test_unequal_neighbours_in_both_orders(first, second):
    points = {k: ideal(k) for k in figures.TRANSITIONS}
    points[14] += first * LSB
    points[15] += second * LSB
    result = figures.figures(*figures.read_log(log_text(points)))
    assert result["dnl"][14] == pytest.approx(second - first, abs=1e-4)
    assert result["dnl"][13] == pytest.approx(first, abs=1e-4)
    assert result["inl"][14] == pytest.approx(first, abs=1e-4)
    assert result["inl"][15] == pytest.approx(second, abs=1e-4)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("end\n", ""),
    lambda text: text.replace("conversion 3 ", "conversion 3 x"),
    lambda text: text.replace("idd_ua 60.0", "idd_ua nan"),
    lambda text: text.replace("transition 5 ", "transition 5 5 "),
    lambda text: text + "conversion 99 2.0 3 1 0 search\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("transition 9 ")) + "\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("idd_ua")) + "\n",
    lambda text: "",
])
def test_garbled_or_truncated_log_fails(edit):
    text = edit(log_text({k: ideal(k) for k in figures.TRANSITIONS}))
    with pytest.raises(figures.RampError):
        figures.figures(*figures.read_log(text))


def test_pair_wider_than_a_thirty_second_fails():
    text = log_text({k: ideal(k) for k in figures.TRANSITIONS})
    low, high = ideal(5) - STEP / 2, ideal(5) + STEP / 2
    wide = ideal(5) + STEP * 1.1
    text = text.replace(f"transition 5 {low:.9f} {high:.9f}", f"transition 5 {low:.9f} {wide:.9f}")
    text = text.replace("idd_ua", f"conversion 300 {wide:.9f} 5 1 0 search\nidd_ua")
    with pytest.raises(figures.RampError, match="apart"):
        figures.figures(*figures.read_log(text))


def test_transition_without_a_code_change_fails():
    text = log_text({k: ideal(k) for k in figures.TRANSITIONS})
    high = ideal(5) + STEP / 2
    text = text.replace(f"conversion 41 {high:.9f} 5 ", f"conversion 41 {high:.9f} 4 ")
    with pytest.raises(figures.RampError, match="do not change code"):
        figures.figures(*figures.read_log(text))


def test_log_at_the_conversion_limit_fails():
    extra = [f"conversion {900 + index} 2.0 3 1 0 idle" for index in range(figures.LIMIT)]
    with pytest.raises(figures.RampError, match="limit"):
        figures.read_log(log_text({k: ideal(k) for k in figures.TRANSITIONS}, extra=extra))


# SEARCH
# A converter model with the bench's lag: the code read at slot s belongs to
# the VIN of slot s - 1, and the preamps to the VIN of slot s.
class Model:
    def __init__(self, trips, crossings, gain=6 * 5):
        self.trips = trips
        self.crossings = crossings
        self.gain = gain
        self.previous = None
        self.count = 0

    def code(self, vin):
        thermometer = [vin > self.trips[k] for k in figures.TRANSITIONS]
        return sum(thermometer)

    def step(self, slot, vin):
        self.count += 1
        code = self.code(self.previous) if self.previous is not None else 0
        self.previous = vin
        preamps = [self.gain * (vin - self.crossings[k]) / 5 for k in figures.TRANSITIONS]
        return code, int(code < 8), int(8 <= code < 12), preamps


def run_search(model, limit=figures.LIMIT):
    search = search_module.Search(limit)
    scheduler = search_module.Scheduler(search)
    slots = search_module.convert(scheduler, search, model)
    return search, slots


def found_within(search, trips):
    for k in figures.TRANSITIONS:
        low, high = search.transitions[k]
        assert high - low <= STEP * (1 + 1e-6)
        assert low <= trips[k] < high


def test_search_finds_trips_half_a_millivolt_above_the_crossings():
    crossings = {k: ideal(k) for k in figures.TRANSITIONS}
    trips = {k: crossings[k] + 5 * 0.5e-3 for k in figures.TRANSITIONS}
    search, slots = run_search(Model(trips, crossings))
    found_within(search, trips)
    assert slots < figures.LIMIT
    assert slots <= 110


def test_search_steps_and_bisects_where_the_gap_differs():
    crossings = {k: ideal(k) for k in figures.TRANSITIONS}
    trips = {k: crossings[k] + (0.004 if k % 3 == 0 else -0.003) for k in figures.TRANSITIONS}
    search, slots = run_search(Model(trips, crossings))
    found_within(search, trips)
    assert slots < figures.LIMIT


def test_search_reaches_the_limit_and_stops():
    crossings = {k: ideal(k) for k in figures.TRANSITIONS}
    trips = {k: crossings[k] + 0.01 * ((k * 7) % 5 - 2) for k in figures.TRANSITIONS}
    with pytest.raises(search_module.SearchError, match="reached"):
        run_search(Model(trips, crossings), limit=60)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bracket_takes_the_nearest_conversions_in_either_order(order):
    search = search_module.Search()
    entries = [(2.40, 6), (2.45, 7), (2.52, 8), (2.58, 9)]
    for index in order:
        search.results.append((entries[index][0], entries[index][1], 0, 0, index))
    for index in (2, 3):
        search.results.append((entries[index][0], entries[index][1], 0, 0, index))
    assert search.bracket(8, 2.5) == (2.45 if 1 in order else 2.40, 2.52)


# SPEED
import speed  # noqa: E402


def speed_samples(wrong=None, stop=None):
    edges, conversions = speed.schedule()
    lines = []
    events = [(0.0, 31)] + [(conversion["decide"] + 0.5e-6 / conversion["rate"], conversion["code"])
                            for conversion in conversions]
    for index, (time, code) in enumerate(events):
        if wrong and index in wrong:
            code = wrong[index]
        volts = [3.3 * ((code >> bit) & 1) for bit in range(5)]
        volts += [3.3 * bit for bit in speed.flags(code)] + [3.3]
        for offset in (1e-9, 2e-9):
            lines.append(" ".join(f"{time + offset:.9e} {value:.4e}" for value in volts))
    end = stop if stop is not None else edges[-1]
    lines = [line for line in lines if float(line.split()[0]) < end]
    volts = lines[-1].split()[1::2]
    lines.append(" ".join(f"{end:.9e} {value}" for value in volts))
    return "\n".join(lines) + "\n"


def test_speed_pattern_read_right_at_every_rate():
    results, wrong = speed.rate_results(speed.read_samples(speed_samples()))
    assert all(results.values()) and not wrong
    assert speed.rate_msps(results) == 3.0


@pytest.mark.parametrize("results, expected", [
    ((False, True, True, True), 0.0),
    ((True, False, True, True), 1.0),
    ((True, True, False, True), 1.5),
    ((True, True, True, False), 2.0),
    ((True, True, True, True), 3.0),
])
def test_rate_is_the_highest_rate_below_the_first_failure(results, expected):
    assert speed.rate_msps(dict(zip(speed.RATES_MSPS, results))) == expected


def test_wrong_code_at_one_point_five_fails_that_rate():
    index = 1 + len(speed.PATTERN) + 3
    results, wrong = speed.rate_results(speed.read_samples(speed_samples(wrong={index: 22})))
    assert results[1.5] is False and results[1.0] is True
    assert speed.rate_msps(results) == 1.0


def test_flag_that_disagrees_with_the_code_fails():
    text = speed_samples()
    edges, conversions = speed.schedule()
    time = conversions[2]["decide"] + 0.5e-6 + 1e-9
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if 0 <= float(words[0]) - time < 3e-9:
            words[13] = "0.0000e+00"
            lines[number] = " ".join(words)
    results, _ = speed.rate_results(speed.read_samples("\n".join(lines) + "\n"))
    assert results[1.0] is False


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(text.split()[3], "x", 1),
    lambda text: "\n".join(line.rsplit(" ", 2)[0] for line in text.splitlines()) + "\n",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_speed_samples_fail(edit):
    with pytest.raises(speed.SpeedError):
        speed.rate_results(speed.read_samples(edit(speed_samples())))


def test_speed_run_that_ends_before_the_last_read_fails():
    edges, _ = speed.schedule()
    with pytest.raises(speed.SpeedError, match="ended"):
        speed.rate_results(speed.read_samples(speed_samples(stop=edges[-3])))


def test_committed_speed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "speed.sp").read_text() == speed.deck()


@pytest.mark.parametrize("volts, expected", [
    ((3.3, 0, 0, 0, 0, 3.3, 0), (1, 1, 0)),
    ((0, 3.3, 0, 3.3, 0, 0, 1.0), (10, 0, 0)),
    ((0, 0, 0, 3.3, 0, 0, 3.3), (8, 0, 1)),
    ((3.3, 3.3, 3.3, 3.3, 3.3, 0, 0), (31, 0, 0)),
])
def test_outputs_read_as_code_and_flags(volts, expected):
    assert search_module.output(volts, 3.3) == expected


# DRIVER
# The bench's driver against a converter of ideal elements: comparator k
# trips 0.5 mV above its tap, its preamp crosses zero at the tap, and the
# code is sampled on the rising edge and held from the falling edge, as the
# registers hold it.
def stub_converter(offset_v=0.5e-3):
    lines = [".subckt stubslice vdiv t tap=0.5"]
    lines.append("Bouta outa 0 V = 0.5 - 3 * (v(vdiv) - tap)")
    lines.append("Boutb outb 0 V = 0.5 + 3 * (v(vdiv) - tap)")
    lines.append(f"Bt t 0 V = v(vdiv) > tap + {offset_v} ? 1 : 0")
    lines.append(".ends")
    # The two switches never conduct together, or the held code would follow
    # the next VIN through both.
    lines.append(".model hold sw vt=2.5 vh=0.1 ron=1 roff=1e12")
    lines.append(".subckt flash5 VIN VREFP VREFN CLK PD CODE0 CODE1 CODE2 CODE3 CODE4 BYPASS RATIO23 VDD VSS")
    lines.append("Bdiv vdiv 0 V = v(VIN) / 5")
    for k in range(1, 32):
        lines.append(f"Vtap{k} tap{k} 0 {0.3 + 0.025 * k}")
        lines.append(f"Xcomparator{k} vdiv t{k} stubslice tap={0.3 + 0.025 * k}")
    lines.append("Bsum sum 0 V = " + " + ".join(f"v(t{k})" for k in range(1, 32)))
    lines.append("Bclkn clkn 0 V = v(VDD) - v(CLK)")
    lines.append("Strack sum first clkn 0 hold")
    lines.append("Cfirst first 0 1p")
    lines.append("Bbuffer buffered 0 V = v(first)")
    lines.append("Sregister buffered held CLK 0 hold")
    lines.append("Cheld held 0 1p")
    lines.append("Bn n 0 V = floor(v(held) + 0.5)")
    for bit in range(5):
        lines.append(f"Bcode{bit} CODE{bit} 0 V = v(VDD) * (floor(v(n) / {2 ** bit}) - 2 * floor(v(n) / {2 ** (bit + 1)}))")
    lines.append("Bbypass BYPASS 0 V = v(n) < 7.5 ? v(VDD) : 0")
    lines.append("Bratio RATIO23 0 V = v(n) > 7.5 && v(n) < 11.5 ? v(VDD) : 0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def stub_deck(folder, stub):
    stimulus = (ROOT / "benches" / "ramp.sp").read_text().splitlines()
    text = [stimulus[0], ".param vdd=3.3", stub] + stimulus[1:]
    (folder / "deck.sp").write_text("\n".join(text) + "\n")
    return folder / "deck.sp"


def test_driver_finds_every_trip_of_the_stub(tmp_path):
    deck = stub_deck(tmp_path, stub_converter())
    search = search_module.Search()
    scheduler = search_module.Scheduler(search)
    supply = search_module.simulate(deck, tmp_path, tmp_path / "ramp.log", search, scheduler)
    search_module.write_log(tmp_path / "ramp.log", scheduler, search, supply)
    result = figures.figures(*figures.read_log((tmp_path / "ramp.log").read_text()))
    for k in figures.TRANSITIONS:
        trip = 5 * (0.3 + 0.025 * k + 0.5e-3)
        assert abs(result["transitions"][k] - trip) <= STEP / 2
    assert result["missing"] == []
    assert result["conversions"] < 110


def test_driver_fails_on_an_ngspice_error(tmp_path):
    deck = stub_deck(tmp_path, stub_converter().replace("Bsum sum 0 V = ", "Bsum sum 0 V = v(nowhere) + "))
    search = search_module.Search()
    scheduler = search_module.Scheduler(search)
    with pytest.raises(search_module.SearchError):
        search_module.simulate(deck, tmp_path, tmp_path / "ramp.log", search, scheduler)


# A stub whose VDIV falls to -4 V once VIN passes 4 V stands for a solution
# that the solver has lost. The density pass reaches it at code 20, and the
# search stops there, naming the net.
def test_driver_fails_on_a_lost_solution(tmp_path):
    lost = stub_converter().replace("Bdiv vdiv 0 V = v(VIN) / 5", "Bdiv vdiv 0 V = v(VIN) > 4 ? -4 : v(VIN) / 5")
    deck = stub_deck(tmp_path, lost)
    search = search_module.Search()
    scheduler = search_module.Scheduler(search)
    with pytest.raises(search_module.SearchError, match="lost solution, vdiv at -4 V"):
        search_module.simulate(deck, tmp_path, tmp_path / "ramp.log", search, scheduler)
    assert len(search.results) < figures.CODES


def test_search_finds_a_first_trip_below_the_centre_of_code_zero():
    crossings = {k: ideal(k) - 0.15 for k in figures.TRANSITIONS}
    trips = {k: crossings[k] + 0.002 for k in figures.TRANSITIONS}
    search, slots = run_search(Model(trips, crossings))
    found_within(search, trips)
    assert slots < figures.LIMIT


def test_search_finds_a_last_trip_above_the_centre_of_code_thirty_one():
    crossings = {k: ideal(k) + 0.15 for k in figures.TRANSITIONS}
    trips = {k: crossings[k] - 0.002 for k in figures.TRANSITIONS}
    search, slots = run_search(Model(trips, crossings))
    found_within(search, trips)
    assert slots < figures.LIMIT


def test_search_follows_a_crossing_that_the_density_pass_did_not_see():
    crossings = {k: ideal(k) for k in figures.TRANSITIONS}
    crossings[1] = ideal(1) - 0.2
    trips = dict(crossings)
    search, slots = run_search(Model(trips, crossings))
    found_within(search, trips)
