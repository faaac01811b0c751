"""Interpolation and settling on sampled waveforms."""

from bisect import bisect_left

from .wrdata import MeasureError


def interpolate(xs, ys, x):
    """Linear interpolation of ys at x, with xs sorted upward."""
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside the data ({xs[0]:g} to {xs[-1]:g})")
    index = bisect_left(xs, x)
    if xs[index] == x:
        return ys[index]
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def settling_time(times, values, start, stop, fraction):
    """Time from start until the trace last enters final +/- fraction.

    The final level is the trace's value at stop, so the trace always ends
    inside the band. Returns 0 when it never leaves the band after start.
    """
    final = interpolate(times, values, stop)
    band = abs(final) * fraction
    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, final))

    last_out = None
    for index, (_, value) in enumerate(points):
        if abs(value - final) > band:
            last_out = index
    if last_out is None:
        return 0.0

    (t0, v0), (t1, v1) = points[last_out], points[last_out + 1]
    edge = final + band if v0 > final else final - band
    if t1 == t0:
        return t1 - start
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start


def window(times, values, start, stop):
    """The trace from start to stop, interpolated at both ends."""
    points = [interpolate(times, values, start)]
    points += [value for time, value in zip(times, values) if start < time < stop]
    points.append(interpolate(times, values, stop))
    return points


def largest_deviation(times, values, start, stop, level):
    """Largest distance of the trace from level between start and stop."""
    return max(abs(value - level) for value in window(times, values, start, stop))


def largest_fall(times, values, start):
    """Largest drop of the trace below its highest value so far, from start on."""
    highest, fall = None, 0.0
    for value in window(times, values, start, times[-1]):
        highest = value if highest is None else max(highest, value)
        fall = max(fall, highest - value)
    return fall


def check_run_end(name, times, stop, tolerance=1e-3):
    if abs(times[-1] - stop) > tolerance * stop:
        raise MeasureError(f"{name}: run ends at {times[-1] * 1e6:g} us, expected {stop * 1e6:g} us")
