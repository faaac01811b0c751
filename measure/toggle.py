"""Settling of VREF after RANGE goes up at --up and back down at --down."""

from .core import settling_or_window
from .trace import check_run_end
from .wrdata import MeasureError, read_table

BAND = 0.001


def measure(folder, up, down, stop=None):
    times, (volts, ptats) = read_table(folder / "toggle.dat", "time", ["v(vref)", "v(ptat)"])
    end = times[-1]
    if stop is not None:
        check_run_end("toggle.dat", times, stop)
    if not times[0] <= up < down < end:
        raise MeasureError(f"toggle.dat: edges at {up * 1e6:g} and {down * 1e6:g} us do not fit "
                           f"the run ({times[0] * 1e6:g} to {end * 1e6:g} us) in that order")

    # the up step settles to the level just before --down
    rise = settling_or_window(times, volts, ptats, up, down, BAND)
    fall = settling_or_window(times, volts, ptats, down, end, BAND)
    return [("toggle_up_us", rise * 1e6), ("toggle_down_us", fall * 1e6)], []
