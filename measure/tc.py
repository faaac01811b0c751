"""Box temperature coefficient of VREF in each range.

The testbench sweeps temperature from -40 C to 105 C (any step, 5 C or
finer is usual) with the range held fixed, and writes one file per range
into the run folder.

| file            | scale (header `temp-sweep`) | vector (header `v(vref)`) |
| --------------- | --------------------------- | ------------------------- |
| `tc_600.dat`    | temperature in C            | VREF in V, 600 mV range   |
| `tc_1000.dat`   | temperature in C            | VREF in V, 1000 mV range  |

The control lines, once per range (the sweep must start at -40 and end
at 105 exactly):

    set wr_singlescale
    set wr_vecnames
    dc temp -40 105 5
    wrdata tc_600.dat v(vref)

The TC is (Vmax - Vmin) / (Vref(27 C) * 145 C) in ppm/C. Every point must
lie inside the range's window, because a sweep that has fallen into a
wrong state can still look flat. A range that leaves its window gives no
figure, and the other range is still reported. A file that can't be read
or a sweep that falls short of -40 to 105 C gives no figure at all.
"""

from .trace import interpolate
from .wrdata import MeasureError, read_table

WINDOWS = {"600": (0.582, 0.618), "1000": (0.970, 1.030)}
COLD, HOT, ROOM = -40.0, 105.0, 27.0
SPAN_TOLERANCE = 0.01


def box_tc(temperatures, volts):
    reference = interpolate(temperatures, volts, ROOM)
    spread = max(volts) - min(volts)
    return spread / (reference * (temperatures[-1] - temperatures[0])) * 1e6


def check_span(name, temperatures):
    if abs(temperatures[0] - COLD) > SPAN_TOLERANCE or abs(temperatures[-1] - HOT) > SPAN_TOLERANCE:
        raise MeasureError(f"{name}: sweep runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                           f"expected {COLD:g} to {HOT:g} C")


def check_window(name, temperatures, volts, window):
    low, high = window
    for temperature, volt in zip(temperatures, volts):
        if not low <= volt <= high:
            raise MeasureError(f"{name}: VREF is {volt * 1e3:.1f} mV at {temperature:g} C, "
                               f"outside {low * 1e3:g} to {high * 1e3:g} mV")


def measure(folder):
    # a broken or short sweep stops both ranges
    sweeps = {}
    for range_mv in WINDOWS:
        name = f"tc_{range_mv}.dat"
        temperatures, (volts,) = read_table(folder / name, "temp-sweep", ["v(vref)"])
        check_span(name, temperatures)
        sweeps[range_mv] = temperatures, volts

    figures, problems = [], []
    for range_mv, window in WINDOWS.items():
        temperatures, volts = sweeps[range_mv]
        try:
            check_window(f"tc_{range_mv}.dat", temperatures, volts, window)
            figures.append((f"tc_{range_mv}_ppm", box_tc(temperatures, volts)))
        except MeasureError as error:
            problems.append(str(error))
    return figures, problems
