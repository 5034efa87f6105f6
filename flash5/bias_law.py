import math

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS_K = 273.15
REFERENCE_K = 300.15


class BiasLawError(Exception):
    pass


def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BiasLawError(f"bias law: {name} is not a number: {value!r}") from None
    if not number > 0 or math.isinf(number):
        raise BiasLawError(f"bias law: {name} must be a positive number, got {value!r}")
    return number


def positive_or_zero(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BiasLawError(f"bias law: {name} is not a number: {value!r}") from None
    if not number >= 0 or math.isinf(number):
        raise BiasLawError(f"bias law: {name} must be zero or positive, got {value!r}")
    return number


def kelvin(celsius):
    try:
        number = float(celsius)
    except (TypeError, ValueError):
        raise BiasLawError(f"bias law: temperature is not a number: {celsius!r}") from None
    return positive("temperature in kelvin", number + ZERO_CELSIUS_K)


def thermal_voltage(temperature_k):
    return BOLTZMANN_OVER_Q * positive("temperature in kelvin", temperature_k)


# CONSTANT-GM LAW
# I = n UT ln K / R in weak inversion.
def law_current(slope, temperature_k, ratio, ohms):
    slope = positive("slope factor", slope)
    ratio = positive("ratio", ratio)
    if not ratio > 1:
        raise BiasLawError(f"bias law: the ratio K must exceed 1, got {ratio}")
    return slope * thermal_voltage(temperature_k) * math.log(ratio) / positive("resistance", ohms)


# The slope factor at one current, from a sweep of source-gate voltage with
# the current rising along it.
def slope_factor(volts, amps, at_amps, temperature_k):
    if len(volts) != len(amps):
        raise BiasLawError(f"bias law: {len(volts)} voltages against {len(amps)} currents")
    if len(volts) < 2:
        raise BiasLawError("bias law: a sweep needs at least two points")
    volts = [positive_or_zero("voltage", value) for value in volts]
    amps = [positive("current", value) for value in amps]
    at_amps = positive("current of the slope", at_amps)
    for k in range(1, len(volts)):
        if not volts[k] > volts[k - 1]:
            raise BiasLawError(f"bias law: the sweep's voltage does not rise at point {k}")
        if not amps[k] > amps[k - 1]:
            raise BiasLawError(f"bias law: the current does not rise with the voltage at point {k}")
    for k in range(1, len(amps)):
        if amps[k - 1] <= at_amps <= amps[k]:
            slope = math.log(amps[k] / amps[k - 1]) / (volts[k] - volts[k - 1])
            return 1 / (thermal_voltage(temperature_k) * slope)
    raise BiasLawError(f"bias law: the sweep from {amps[0]:.3g} A to {amps[-1]:.3g} A misses {at_amps:.3g} A")


# TEMPERATURE LAW
# Largest relative departure of I(T) / I(reference) from T / 300.15 K, with
# the resistor held at one value as ngspice holds it.
def temperature_error(currents, reference_c=27.0):
    if reference_c not in currents:
        raise BiasLawError(f"bias law: no current at the reference temperature {reference_c} C")
    if len(currents) < 2:
        raise BiasLawError("bias law: the temperature law needs a second temperature")
    reference = positive(f"current at {reference_c} C", currents[reference_c])
    worst = None
    for celsius, amps in currents.items():
        if celsius == reference_c:
            continue
        ratio = positive(f"current at {celsius} C", amps) / reference
        error = ratio / (kelvin(celsius) / kelvin(reference_c)) - 1
        if worst is None or abs(error) > abs(worst[1]):
            worst = (celsius, error)
    return worst


# ROW BOUNDS
# The tail current at its extremes: coldest with the highest resistance and
# hottest with the lowest, scaled from the design current at the typical
# corner and 27 C and widened by the tolerance.
def current_bounds(ohms, typical, design_a, tolerance, temperatures_c):
    if typical not in ohms:
        raise BiasLawError(f"bias law: no resistance at the typical corner {typical}")
    values = {corner: positive(f"resistance at {corner}", value) for corner, value in ohms.items()}
    design_a = positive("design current", design_a)
    tolerance = positive("tolerance", tolerance)
    if not tolerance < 1:
        raise BiasLawError(f"bias law: a tolerance of {tolerance} leaves no lower bound")
    if not temperatures_c:
        raise BiasLawError("bias law: no temperature")
    coldest = min(kelvin(value) for value in temperatures_c)
    hottest = max(kelvin(value) for value in temperatures_c)
    lowest = (1 - tolerance) * design_a * coldest / REFERENCE_K * values[typical] / max(values.values())
    highest = (1 + tolerance) * design_a * hottest / REFERENCE_K * values[typical] / min(values.values())
    return lowest, highest
