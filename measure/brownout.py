"""VREF after AVDD comes back from each dip: its highest level and its recovery time."""

from .core import settling_or_window
from .trace import check_run_end, window
from .wrdata import MeasureError, read_table

RANGES = ("600", "1000")
BAND = 0.01

# A stopped core reads its whole window, which must stay well over the 100 us rows.
LEAST_WINDOW = 150e-6


def recoveries(name, times, dips, edge):
    """(start of the recovery edge, its end, end of the window) for every dip.

    A dip falls at its start, stays low for its length and comes back, with edges of
    `edge` each. Its window lasts until the next dip starts, or to the end of the run.
    """
    found = []
    starts = [start for start, _ in dips[1:]] + [times[-1]]
    for (start, length), stop in zip(dips, starts):
        rising = start + edge + length
        if not (times[0] <= start and length > 0 and rising + edge < stop):
            raise MeasureError(f"{name}: dip at {start * 1e6:g} us for {length * 1e6:g} us does not fit "
                               f"the run ({times[0] * 1e6:g} to {times[-1] * 1e6:g} us) and the next dip")
        if stop - (rising + edge) < LEAST_WINDOW:
            raise MeasureError(f"{name}: {(stop - rising - edge) * 1e6:g} us after the dip at "
                               f"{start * 1e6:g} us, at least {LEAST_WINDOW * 1e6:g} us needed")
        found.append((rising, rising + edge, stop))
    return found


def measure(folder, dips, edge, stop):
    figures = []
    for range_mv in RANGES:
        name = f"brownout_{range_mv}.dat"
        times, (volts, ptats, _, _) = read_table(folder / name, "time",
                                                 ["v(vref)", "v(ptat)", "v(sense)", "v(hold)"])
        check_run_end(name, times, stop)

        peaks, settles = [], []
        for rising, recovered, end in recoveries(name, times, dips, edge):
            peaks.append(max(window(times, volts, rising, end)))
            settles.append(settling_or_window(times, volts, ptats, recovered, end, BAND))
        figures += [(f"brownout_peak_{range_mv}_mv", max(peaks) * 1e3),
                    (f"brownout_recovery_{range_mv}_us", max(settles) * 1e6)]
    return figures, []
