"""State of the core, read from the voltage across R0."""

from .trace import interpolate, settling_time
from .wrdata import MeasureError

# VT ln 8 is 42 mV at -40 C and 70 mV at 105 C; a core in its zero or
# diodes-off state leaves under a few mV across R0.
PTAT_LEAST = 0.02


def running(ptat):
    return ptat >= PTAT_LEAST


def check_running(name, scale, ptats, unit):
    for point, ptat in zip(scale, ptats):
        if not running(ptat):
            raise MeasureError(f"{name}: core not running at {point:g} {unit} "
                               f"({ptat * 1e3:.1f} mV across R0)")


def settling_or_window(times, volts, ptats, start, stop, band):
    """Settling time from start onto the level at stop, or the whole window for a stopped core."""
    # a core stuck off settles nicely too, so it gets the whole window
    if not running(interpolate(times, ptats, stop)):
        return stop - start
    return settling_time(times, volts, start, stop, band)
