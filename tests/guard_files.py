import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import guard  # noqa: E402


# GUARD SAMPLES
# VDIV at 0.6 V and the taps on their ladder, at every time given; change
# maps (time, net) to another voltage.
def quiet_values(vdd):
    values = {"vdd": vdd, "vdiv": 0.6}
    values.update({f"tap{k}": 0.3 + 0.025 * k for k in range(1, guard.TAPS + 1)})
    return values


def guard_text(times=(0.0, 1e-6, 2e-6), vdd=3.3, change=None):
    lines = []
    for time in times:
        values = quiet_values(vdd)
        if change:
            for net in guard.VECTORS:
                values[net] = change(time, net, values[net])
        lines.append(" ".join(f"{time:.8e} {values[net]:.8e}" for net in guard.VECTORS))
    return "\n".join(lines) + "\n"


def guard_lines(vdd=3.3):
    return [f"guard {net} {volts:.6g}" for net, volts in quiet_values(vdd).items()]


# CLOCK
# A 1 MHz square wave with linear edges, low before its first rising edge.
def square_clock(time, first_edge, period, rise, vdd):
    if time < first_edge:
        return 0.0
    phase = (time - first_edge) % period
    if phase < rise:
        return vdd * phase / rise
    if phase < period / 2:
        return vdd
    if phase < period / 2 + rise:
        return vdd * (1 - (phase - period / 2) / rise)
    return 0.0
