"""Start-up time of VREF in each range.

The testbench ramps the supply, ending the ramp at the time given with
--ramp-end, and runs the transient to exactly 300 us. It writes one file
per range into the run folder.

| file               | scale (header `time`) | vector (header `v(vref)`) |
| ------------------ | --------------------- | ------------------------- |
| `startup_600.dat`  | time in s             | VREF in V, 600 mV range   |
| `startup_1000.dat` | time in s             | VREF in V, 1000 mV range  |

The control lines, once per range:

    set wr_singlescale
    set wr_vecnames
    tran 100n 300u
    wrdata startup_600.dat v(vref)

The final level is the last sample. The start-up time is counted from the
ramp end to the last entry into final +/- 1 %. When the final level lies
outside the range's window the core has not started properly (a core
stuck at half current settles nicely too), so the figure is the whole run
after the ramp end. The last sample is also reported in mV.
"""

from .tc import WINDOWS
from .trace import settling_time
from .wrdata import MeasureError, read_table

RUN_END = 300e-6
RUN_END_TOLERANCE = 1e-3
BAND = 0.01


def startup_time(times, volts, ramp_end, window):
    low, high = window
    if not low <= volts[-1] <= high:
        return times[-1] - ramp_end
    return settling_time(times, volts, ramp_end, times[-1], BAND)


def measure(folder, ramp_end):
    times_us, levels_mv = [], []
    for range_mv, window in WINDOWS.items():
        name = f"startup_{range_mv}.dat"
        times, (volts,) = read_table(folder / name, "time", ["v(vref)"])
        if abs(times[-1] - RUN_END) > RUN_END_TOLERANCE * RUN_END:
            raise MeasureError(f"{name}: run ends at {times[-1] * 1e6:g} us, "
                               f"expected {RUN_END * 1e6:g} us")
        if not times[0] <= ramp_end < times[-1]:
            raise MeasureError(f"{name}: ramp end {ramp_end * 1e6:g} us lies outside the run")
        times_us.append((f"startup_{range_mv}_us", startup_time(times, volts, ramp_end, window) * 1e6))
        levels_mv.append((f"vref_{range_mv}_300us_mv", volts[-1] * 1e3))
    return times_us + levels_mv, []
