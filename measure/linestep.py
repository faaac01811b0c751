"""VREF and GATE through the AVDD steps up at --up and back down at --down."""

from .core import settling_or_window
from .trace import check_run_end, interpolate, largest_deviation
from .wrdata import MeasureError, read_table

NOMINALS = {"600": 0.6, "1000": 1.0}
BAND = 0.001

# A stopped core reads its whole window, which must stay well over the 10 us rows.
LEAST_WINDOW = 50e-6


def check_edges(name, times, up, down, edge):
    if not times[0] <= up < up + edge <= down < down + edge < times[-1]:
        raise MeasureError(f"{name}: edges of {edge * 1e6:g} us at {up * 1e6:g} and {down * 1e6:g} us "
                           f"do not fit the run ({times[0] * 1e6:g} to {times[-1] * 1e6:g} us) in that order")
    for start, stop in ((up + edge, down), (down + edge, times[-1])):
        if stop - start < LEAST_WINDOW:
            raise MeasureError(f"{name}: {(stop - start) * 1e6:g} us after the edge at "
                               f"{start * 1e6:g} us, at least {LEAST_WINDOW * 1e6:g} us needed")


def measure(folder, up, down, edge, stop):
    figures = []
    for range_mv, nominal in NOMINALS.items():
        name = f"linestep_{range_mv}.dat"
        times, (volts, ptats, gates) = read_table(folder / name, "time", ["v(vref)", "v(ptat)", "v(gate)"])
        check_run_end(name, times, stop)
        check_edges(name, times, up, down, edge)

        # each edge is judged against the level at the end of its own window
        steps, settles, lags = [], [], []
        for start, end in ((up, down), (down, times[-1])):
            settled = interpolate(times, volts, end)
            steps.append(largest_deviation(times, volts, start, end, settled))
            settles.append(settling_or_window(times, volts, ptats, start + edge, end, BAND))
            lags.append(largest_deviation(times, gates, start, start + edge, interpolate(times, gates, end)))

        figures += [(f"line_step_{range_mv}_pct", max(steps) / nominal * 100),
                    (f"line_settle_{range_mv}_us", max(settles) * 1e6),
                    (f"gate_lag_{range_mv}_mv", max(lags) * 1e3)]
    return figures, []
