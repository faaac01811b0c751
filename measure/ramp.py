"""VREF through a slow AVDD ramp: its highest level and its start-up after the ramp."""

from .core import settling_or_window
from .trace import check_run_end
from .wrdata import MeasureError, read_table

RANGES = ("600", "1000")
BAND = 0.01

# A stopped core reads its whole window, which must stay well over the 100 us rows.
LEAST_WINDOW = 150e-6


def measure(folder, ramp_end, stop):
    figures = []
    for range_mv in RANGES:
        name = f"ramp_{range_mv}.dat"
        times, (volts, ptats) = read_table(folder / name, "time", ["v(vref)", "v(ptat)"])
        check_run_end(name, times, stop)
        if not times[0] < ramp_end < times[-1]:
            raise MeasureError(f"{name}: ramp end {ramp_end * 1e6:g} us lies outside the run "
                               f"({times[0] * 1e6:g} to {times[-1] * 1e6:g} us)")
        if times[-1] - ramp_end < LEAST_WINDOW:
            raise MeasureError(f"{name}: {(times[-1] - ramp_end) * 1e6:g} us after the ramp, "
                               f"at least {LEAST_WINDOW * 1e6:g} us needed")

        startup = settling_or_window(times, volts, ptats, ramp_end, times[-1], BAND)
        figures += [(f"ramp_peak_{range_mv}_mv", max(volts) * 1e3),
                    (f"ramp_startup_{range_mv}_us", startup * 1e6)]
    return figures, []
