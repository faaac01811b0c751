"""Phase and gain margin from a Tian probe (Tian et al., IEEE Circuits and Devices, 2001)."""

import cmath
import math
import re

from .trace import interpolate
from .wrdata import MeasureError, read_table

FREQUENCY_TOLERANCE = 1e-6
SOURCE_TOLERANCE = 1e-3
LOW_FREQUENCY_PHASE_LIMIT = 90.0


def read_runs(folder, name):
    vectors = [f"v({name}_x)", f"v({name}_y)", f"i(vloop_{name})"]
    runs = []
    for run in ("v", "i"):
        runs.append(read_table(folder / f"loop_{name}_{run}.dat", "frequency", vectors,
                               complex_values=True))
    (frequencies, voltage_run), (current_frequencies, current_run) = runs

    if len(frequencies) != len(current_frequencies) or any(
            abs(a - b) > FREQUENCY_TOLERANCE * abs(a)
            for a, b in zip(frequencies, current_frequencies)):
        raise MeasureError(f"loop {name}: the two runs have different frequency points")
    if frequencies[0] <= 0:
        raise MeasureError(f"loop {name}: frequency must be above 0")

    # the series source must read 1 V in the voltage run and 0 V in the current run
    for x, y in zip(voltage_run[0], voltage_run[1]):
        if abs(y - x - 1) > SOURCE_TOLERANCE * max(1.0, abs(x)):
            raise MeasureError(f"loop_{name}_v.dat: v({name}_y) - v({name}_x) is not the 1 V "
                               "of vloop (probe reversed or wrong run)")
    for x, y in zip(current_run[0], current_run[1]):
        if abs(y - x) > SOURCE_TOLERANCE * max(1.0, abs(x)):
            raise MeasureError(f"loop_{name}_i.dat: v({name}_y) differs from v({name}_x) "
                               "(vloop still on or wrong run)")
    return frequencies, voltage_run[0], voltage_run[1], current_run[2]


def loop_gain(name, frequencies, driven_x, driven_y, injected_current):
    # Middlebrook's Tv = -x/y and Ti = -(1 + i)/i combine as
    # (Tv*Ti - 1) / (Tv + Ti + 2), which reduces to this for unit sources
    gains = []
    for frequency, x, y, i in zip(frequencies, driven_x, driven_y, injected_current):
        if i == y:
            raise MeasureError(f"loop {name}: loop gain can't be resolved at {frequency:g} Hz")
        gains.append((x - i) / (i - y))
    return gains


def unwrapped_phase(gains):
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        phase = math.degrees(cmath.phase(gain))
        phase += 360.0 * round((phases[-1] - phase) / 360.0)
        phases.append(phase)
    return phases


def margin(name, frequencies, gains):
    """Return (phase margin in degrees, unity-gain frequency in Hz)."""
    magnitudes = [abs(gain) for gain in gains]
    if not magnitudes[0] > 1:
        raise MeasureError(f"loop {name}: |T| is {magnitudes[0]:.3g} at {frequencies[0]:g} Hz, "
                           "not above 1")
    phases = unwrapped_phase(gains)
    if abs(phases[0]) > LOW_FREQUENCY_PHASE_LIMIT:
        raise MeasureError(f"loop {name}: T has phase {phases[0]:.0f} deg at {frequencies[0]:g} Hz, "
                           "not a negative feedback loop (probe reversed?)")

    crossing = next((index for index, value in enumerate(magnitudes) if value <= 1), None)
    if crossing is None:
        raise MeasureError(f"loop {name}: |T| stays above 1 up to {frequencies[-1]:g} Hz")

    # log-log interpolation of |T| between the two points around the crossing
    logs = [math.log10(frequencies[crossing - 1]), math.log10(frequencies[crossing])]
    levels = [math.log10(magnitudes[crossing - 1]),
              math.log10(max(magnitudes[crossing], 1e-300))]
    log_unity = logs[0] + (0.0 - levels[0]) * (logs[1] - logs[0]) / (levels[1] - levels[0])
    phase = interpolate(logs, phases[crossing - 1:crossing + 1], log_unity)
    return 180.0 + phase, 10 ** log_unity


def gain_margin(name, frequencies, gains):
    """Gain margin in dB above the unity-gain frequency.

    It is read at every point where the phase of T passes -180 degrees (or
    -540, and so on), and the smallest is kept. A loop whose phase never gets
    there within the sweep is read where its phase comes closest. That also
    catches a loop whose T levels off at a negative real value above its
    crossing, as an inner positive loop makes it do.
    """
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrapped_phase(gains)
    crossing = next((index for index, value in enumerate(magnitudes) if value <= 1), None)
    if crossing is None:
        raise MeasureError(f"loop {name}: |T| stays above 1 up to {frequencies[-1]:g} Hz")
    margins = []
    for index in range(max(crossing, 1), len(gains)):
        before, after = phases[index - 1] + 180.0, phases[index] + 180.0
        for turn in range(-3, 1):
            level = 360.0 * turn
            if (before - level) * (after - level) <= 0 and before != after:
                share = (level - before) / (after - before)
                magnitude = magnitudes[index - 1] ** (1 - share) * magnitudes[index] ** share
                margins.append(-20 * math.log10(max(magnitude, 1e-300)))
    if margins:
        return min(margins)
    closest = min(range(crossing, len(gains)),
                  key=lambda index: abs((phases[index] + 180.0 + 180.0) % 360.0 - 180.0))
    return -20 * math.log10(max(magnitudes[closest], 1e-300))


def measure(folder, names):
    figures = []
    for name in names:
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise MeasureError(f"loop name '{name}' must be lower case letters, digits and _")
        frequencies, driven_x, driven_y, injected_current = read_runs(folder, name)
        gains = loop_gain(name, frequencies, driven_x, driven_y, injected_current)
        phase_margin, unity = margin(name, frequencies, gains)
        figures += [(f"pm_{name}_deg", phase_margin), (f"ugf_{name}_hz", unity),
                    (f"gm_{name}_db", gain_margin(name, frequencies, gains))]
    return figures, []
