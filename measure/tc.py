"""Box temperature coefficient of VREF in each range."""

from .core import check_running
from .trace import interpolate
from .wrdata import MeasureError, read_table

RANGES = ("600", "1000")
COLD, HOT, ROOM = -40.0, 105.0, 27.0
SPAN_TOLERANCE = 0.01
# the testbench runs each temperature on its own and writes the results on this scale
SCALE = "temperature"
COLUMNS = ["v(vref)", "v(ptat)", "v(drift)"]
# VREF's move over the last 20 us before it is read; 50 uV is 0.6 ppm/C of box TC in the
# 600 mV range
MAX_DRIFT = 50e-6


def box_tc(temperatures, volts):
    reference = interpolate(temperatures, volts, ROOM)
    spread = max(volts) - min(volts)
    return spread / (reference * (temperatures[-1] - temperatures[0])) * 1e6


def check_span(name, temperatures):
    if abs(temperatures[0] - COLD) > SPAN_TOLERANCE or abs(temperatures[-1] - HOT) > SPAN_TOLERANCE:
        raise MeasureError(f"{name}: sweep runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                           f"expected {COLD:g} to {HOT:g} C")


def check_settled(name, temperatures, drifts):
    for temperature, drift in zip(temperatures, drifts):
        if not abs(drift) <= MAX_DRIFT:
            raise MeasureError(f"{name}: VREF still moving at {temperature:g} C "
                               f"({drift * 1e6:.0f} uV in the last 20 us)")


def measure(folder):
    # a broken or short sweep stops both ranges
    sweeps = {}
    for range_mv in RANGES:
        name = f"tc_{range_mv}.dat"
        temperatures, (volts, ptats, drifts) = read_table(folder / name, SCALE, COLUMNS)
        check_span(name, temperatures)
        sweeps[range_mv] = temperatures, volts, ptats, drifts

    # a sweep that has fallen into the zero state can still look flat
    figures, problems = [], []
    for range_mv in RANGES:
        temperatures, volts, ptats, drifts = sweeps[range_mv]
        try:
            check_running(f"tc_{range_mv}.dat", temperatures, ptats, "C")
            check_settled(f"tc_{range_mv}.dat", temperatures, drifts)
            figures.append((f"tc_{range_mv}_ppm", box_tc(temperatures, volts)))
        except MeasureError as error:
            problems.append(str(error))
    return figures, problems
