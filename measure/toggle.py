"""Settling of VREF after the range is toggled.

The testbench starts in the 600 mV range, switches to 1000 mV at the time
given with --up and back to 600 mV at --down. The select edges must begin
exactly at those times, because VREF at --down is taken as the settled
level of the up step. It writes one file into the run folder.

| file         | scale (header `time`) | vector (header `v(vref)`) |
| ------------ | --------------------- | ------------------------- |
| `toggle.dat` | time in s             | VREF in V                 |

The control lines (the run must end well after --down):

    set wr_singlescale
    set wr_vecnames
    tran 100n 400u
    wrdata toggle.dat v(vref)

The up step settles to the level just before --down, the down step to the
last sample. Each is counted from its own edge to the last entry into
final +/- 0.1 %. A final level outside the range's window gives the length
of that phase instead. With --stop the run must end at that time, which
catches a file cut at a line boundary.
"""

from .tc import WINDOWS
from .trace import interpolate, settling_time
from .wrdata import MeasureError, read_table

BAND = 0.001
STOP_TOLERANCE = 1e-3


def step_time(times, volts, start, stop, window):
    low, high = window
    if not low <= interpolate(times, volts, stop) <= high:
        return stop - start
    return settling_time(times, volts, start, stop, BAND)


def measure(folder, up, down, stop=None):
    times, (volts,) = read_table(folder / "toggle.dat", "time", ["v(vref)"])
    end = times[-1]
    if stop is not None and abs(end - stop) > STOP_TOLERANCE * stop:
        raise MeasureError(f"toggle.dat: run ends at {end * 1e6:g} us, expected {stop * 1e6:g} us")
    if not times[0] <= up < down < end:
        raise MeasureError(f"toggle.dat: edges at {up * 1e6:g} and {down * 1e6:g} us do not fit "
                           f"the run ({times[0] * 1e6:g} to {end * 1e6:g} us) in that order")

    rise = step_time(times, volts, up, down, WINDOWS["1000"])
    fall = step_time(times, volts, down, end, WINDOWS["600"])
    return [("toggle_up_us", rise * 1e6), ("toggle_down_us", fall * 1e6)], []
