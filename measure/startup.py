"""Start-up time of VREF in each range, from the end of the AVDD ramp."""

from .core import running
from .trace import settling_time
from .wrdata import MeasureError, read_table

RANGES = ("600", "1000")
RUN_END = 300e-6
RUN_END_TOLERANCE = 1e-3
BAND = 0.01


def startup_time(times, volts, ptats, ramp_end):
    # a core stuck off settles nicely too, so it gets the whole run
    if not running(ptats[-1]):
        return times[-1] - ramp_end
    return settling_time(times, volts, ramp_end, times[-1], BAND)


def measure(folder, ramp_end):
    times_us, levels_mv = [], []
    for range_mv in RANGES:
        name = f"startup_{range_mv}.dat"
        times, (volts, ptats) = read_table(folder / name, "time", ["v(vref)", "v(ptat)"])
        if abs(times[-1] - RUN_END) > RUN_END_TOLERANCE * RUN_END:
            raise MeasureError(f"{name}: run ends at {times[-1] * 1e6:g} us, "
                               f"expected {RUN_END * 1e6:g} us")
        if not times[0] <= ramp_end < times[-1]:
            raise MeasureError(f"{name}: ramp end {ramp_end * 1e6:g} us lies outside the run")
        times_us.append((f"startup_{range_mv}_us", startup_time(times, volts, ptats, ramp_end) * 1e6))
        levels_mv.append((f"vref_{range_mv}_300us_mv", volts[-1] * 1e3))
    return times_us + levels_mv, []
