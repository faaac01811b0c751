"""Box temperature coefficient of VREF in each range."""

from .core import check_running
from .trace import interpolate
from .wrdata import MeasureError, read_table

RANGES = ("600", "1000")
COLD, HOT, ROOM = -40.0, 105.0, 27.0
SPAN_TOLERANCE = 0.01


def box_tc(temperatures, volts):
    reference = interpolate(temperatures, volts, ROOM)
    spread = max(volts) - min(volts)
    return spread / (reference * (temperatures[-1] - temperatures[0])) * 1e6


def check_span(name, temperatures):
    if not temperatures:
        raise MeasureError(f"{name}: no point at or above {COLD:g} C")
    if abs(temperatures[0] - COLD) > SPAN_TOLERANCE or abs(temperatures[-1] - HOT) > SPAN_TOLERANCE:
        raise MeasureError(f"{name}: sweep runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                           f"expected {COLD:g} to {HOT:g} C")


def from_cold(temperatures, *columns):
    """Drop the points below COLD.

    The testbench starts its sweep one step below the range, because ngspice solves a
    sweep's first point from scratch and can settle there on a state that the next
    point leaves.
    """
    first = next((index for index, temperature in enumerate(temperatures)
                  if temperature > COLD - SPAN_TOLERANCE), len(temperatures))
    return [temperatures[first:]] + [column[first:] for column in columns]


def measure(folder):
    # a broken or short sweep stops both ranges
    sweeps = {}
    for range_mv in RANGES:
        name = f"tc_{range_mv}.dat"
        temperatures, (volts, ptats) = read_table(folder / name, "temp-sweep", ["v(vref)", "v(ptat)"])
        temperatures, volts, ptats = from_cold(temperatures, volts, ptats)
        check_span(name, temperatures)
        sweeps[range_mv] = temperatures, volts, ptats

    # a sweep that has fallen into the zero state can still look flat
    figures, problems = [], []
    for range_mv in RANGES:
        temperatures, volts, ptats = sweeps[range_mv]
        try:
            check_running(f"tc_{range_mv}.dat", temperatures, ptats, "C")
            figures.append((f"tc_{range_mv}_ppm", box_tc(temperatures, volts)))
        except MeasureError as error:
            problems.append(str(error))
    return figures, problems
