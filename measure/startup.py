"""Start-up time and droop of VREF in each range, from the end of the AVDD ramp."""

from .core import settling_or_window
from .trace import check_run_end, largest_fall
from .wrdata import MeasureError, read_table

RANGES = ("600", "1000")
RUN_END = 300e-6
BAND = 0.01


def droop(name, times, volts):
    """Largest fall of VREF after it first reaches half its final level, as a share of that level."""
    final = volts[-1]
    if final <= 0:
        raise MeasureError(f"{name}: VREF ends at {final * 1e3:.1f} mV, so it has no droop")
    half = next(time for time, volt in zip(times, volts) if volt >= final / 2)
    return largest_fall(times, volts, half) / final


def measure(folder, ramp_end):
    times_us, levels_mv, droops_pct, problems = [], [], [], []
    for range_mv in RANGES:
        name = f"startup_{range_mv}.dat"
        times, (volts, ptats) = read_table(folder / name, "time", ["v(vref)", "v(ptat)"])
        check_run_end(name, times, RUN_END)
        if not times[0] <= ramp_end < times[-1]:
            raise MeasureError(f"{name}: ramp end {ramp_end * 1e6:g} us lies outside the run")

        startup = settling_or_window(times, volts, ptats, ramp_end, times[-1], BAND)
        times_us.append((f"startup_{range_mv}_us", startup * 1e6))
        levels_mv.append((f"vref_{range_mv}_300us_mv", volts[-1] * 1e3))
        try:
            droops_pct.append((f"startup_droop_{range_mv}_pct", droop(name, times, volts) * 100))
        except MeasureError as error:
            problems.append(str(error))
    return times_us + levels_mv + droops_pct, problems
