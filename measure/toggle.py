"""Settling of VREF after RANGE goes up at --up and back down at --down."""

from .core import running
from .trace import interpolate, settling_time
from .wrdata import MeasureError, read_table

BAND = 0.001
STOP_TOLERANCE = 1e-3


def step_time(times, volts, ptats, start, stop):
    # the up step settles to the level just before --down
    if not running(interpolate(times, ptats, stop)):
        return stop - start
    return settling_time(times, volts, start, stop, BAND)


def measure(folder, up, down, stop=None):
    times, (volts, ptats) = read_table(folder / "toggle.dat", "time", ["v(vref)", "v(ptat)"])
    end = times[-1]
    if stop is not None and abs(end - stop) > STOP_TOLERANCE * stop:
        raise MeasureError(f"toggle.dat: run ends at {end * 1e6:g} us, expected {stop * 1e6:g} us")
    if not times[0] <= up < down < end:
        raise MeasureError(f"toggle.dat: edges at {up * 1e6:g} and {down * 1e6:g} us do not fit "
                           f"the run ({times[0] * 1e6:g} to {end * 1e6:g} us) in that order")

    rise = step_time(times, volts, ptats, up, down)
    fall = step_time(times, volts, ptats, down, end)
    return [("toggle_up_us", rise * 1e6), ("toggle_down_us", fall * 1e6)], []
