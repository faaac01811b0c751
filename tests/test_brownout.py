"""Peak and recovery after AVDD dips, on synthetic transients."""

import math

import pytest

from conftest import sample, write_table

DIPS = ((150e-6, 20e-6), (330e-6, 50e-6))
EDGE, RUN = 1e-6, 540e-6
STEP = 0.1e-6
RUNNING = 0.054
FINALS = {"600": 0.6, "1000": 1.0}


def recovered(start, length):
    return start + length + 2 * EDGE


def recovery(final, start, length, settle, peak=None, band=0.01):
    """VREF from the bottom of one dip: up to `peak` (80 % of final when none is given) over
    the recovery edge, then straight onto final, entering final +/- band `settle` after the
    end of that edge."""
    begin = recovered(start, length)
    initial = 0.8 * final if peak is None else peak
    span = settle / (1 - band * final / abs(initial - final))

    def trace(t):
        if t < begin:
            return initial * (1 - (begin - t) / EDGE)
        return final + (initial - final) * max(0.0, 1 - (t - begin) / span)
    return trace


def brownout_trace(final, first, second, before=None):
    """VREF through both dips, with (settle, peak) for the recovery from each."""
    (start_1, length_1), (start_2, length_2) = DIPS
    after_first = recovery(final, start_1, length_1, *first)
    after_second = recovery(final, start_2, length_2, *second)

    def trace(t):
        if t < start_1 + EDGE:
            return final if before is None else before(t)
        if t < recovered(start_1, length_1) - EDGE:
            return 0.0
        if t < start_2 + EDGE:
            return after_first(t)
        if t < recovered(start_2, length_2) - EDGE:
            return 0.0
        return after_second(t)
    return trace


def write_run(folder, traces, run=RUN, ptats=None):
    ptats = ptats or {}
    for range_mv, trace in traces.items():
        times, volts = sample(trace, 0.0, run, STEP)
        _, ptat = sample(ptats.get(range_mv, lambda t: RUNNING), 0.0, run, STEP)
        _, sense = sample(lambda t: 0.1, 0.0, run, STEP)
        _, hold = sample(lambda t: 0.0, 0.0, run, STEP)
        write_table(folder / f"brownout_{range_mv}.dat", ("time", times),
                    [("vref", volts), ("ptat", ptat), ("sense", sense), ("hold", hold)])


def brownout(folder, measure, dips=DIPS, edge=EDGE, stop=RUN):
    arguments = []
    for start, length in dips:
        arguments += ["--dip", start, length]
    return measure("brownout", folder, *arguments, "--edge", edge, "--stop", stop)


def plain(range_mv):
    return brownout_trace(FINALS[range_mv], (20e-6, None), (20e-6, None))


@pytest.mark.parametrize("first, second, expected", [
    ((30e-6, 0.62), (30e-6, 0.61), 620.0),
    ((30e-6, 0.61), (30e-6, 0.645), 645.0),
])
def test_peak_of_the_worse_dip(tmp_path, measure, first, second, expected):
    write_run(tmp_path, {"600": brownout_trace(0.6, first, second),
                         "1000": brownout_trace(1.0, (30e-6, 1.04), (30e-6, None))})
    status, figures, _, error = brownout(tmp_path, measure)
    assert status == 0, error
    assert figures["brownout_peak_600_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["brownout_peak_1000_mv"] == pytest.approx(1040.0, abs=0.01)


def test_peak_before_the_first_dip_is_not_counted(tmp_path, measure):
    start_up = lambda t: 0.66 if 20e-6 < t < 30e-6 else 0.6
    write_run(tmp_path, {"600": brownout_trace(0.6, (30e-6, 0.615), (30e-6, None), before=start_up),
                         "1000": plain("1000")})
    status, figures, _, _ = brownout(tmp_path, measure)
    assert status == 0
    assert figures["brownout_peak_600_mv"] == pytest.approx(615.0, abs=0.01)


@pytest.mark.parametrize("first, second", [
    (95e-6, 40e-6), (105e-6, 40e-6), (40e-6, 95e-6), (40e-6, 105e-6),
])
def test_recovery_of_the_worse_dip(tmp_path, measure, first, second):
    write_run(tmp_path, {"600": brownout_trace(0.6, (first, None), (second, 0.63)),
                         "1000": plain("1000")})
    status, figures, _, error = brownout(tmp_path, measure)
    assert status == 0, error
    assert figures["brownout_recovery_600_us"] == pytest.approx(max(first, second) * 1e6, abs=0.5)
    assert figures["brownout_recovery_1000_us"] == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("dip", [0, 1])
def test_stopped_core_reads_its_window(tmp_path, measure, dip):
    # a core left off by either dip; the first window is 330 - 172 us, the second 540 - 382 us
    start, length = DIPS[dip]
    stop = DIPS[1][0] if dip == 0 else RUN
    off = lambda t: 0.003 if recovered(start, length) < t < stop + EDGE else RUNNING
    write_run(tmp_path, {"600": plain("600"), "1000": plain("1000")}, ptats={"1000": off})
    status, figures, _, _ = brownout(tmp_path, measure)
    assert status == 0
    assert figures["brownout_recovery_1000_us"] == pytest.approx(158.0, abs=0.01)
    assert figures["brownout_recovery_600_us"] == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("dips, stop", [
    (((330e-6, 50e-6), (150e-6, 20e-6)), RUN),   # dips swapped
    (((150e-6, 200e-6), (330e-6, 50e-6)), RUN),  # first dip runs into the second
    (((150e-6, 20e-6), (330e-6, 250e-6)), RUN),  # second dip past the run
    (((150e-6, 20e-6), (250e-6, 50e-6)), RUN),   # 78 us after the first dip
    (((150e-6, 0.0), (330e-6, 50e-6)), RUN),     # no dip at all
    (DIPS, 600e-6),                              # run ends elsewhere
])
def test_dips_must_fit_the_run(tmp_path, measure, dips, stop):
    write_run(tmp_path, {"600": plain("600"), "1000": plain("1000")})
    status, figures, output, _ = brownout(tmp_path, measure, dips, stop=stop)
    assert status == 1
    assert output == ""
    assert figures == {}
