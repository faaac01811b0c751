"""Peak and start-up through a slow AVDD ramp, on synthetic transients."""

import pytest

from conftest import sample, write_table
from test_startup import exponential_edge, piecewise

RAMP_END, RUN = 1e-3, 1.2e-3
STEP = 0.5e-6
RUNNING = 0.054
FINALS = {"600": 0.6, "1000": 1.0}


def early(range_mv, peak=None):
    """VREF that starts at 400 us, with an optional bump at 500 us, and is settled before the ramp ends."""
    final = FINALS[range_mv]
    peak = final if peak is None else peak
    return piecewise([(0.0, 0.0), (400e-6, 0.0), (450e-6, final), (500e-6, peak), (550e-6, final),
                      (RUN, final)])


def write_run(folder, traces, run=RUN, ptats=None):
    ptats = ptats or {}
    for range_mv, trace in traces.items():
        times, volts = sample(trace, 0.0, run, STEP)
        _, ptat = sample(ptats.get(range_mv, lambda t: RUNNING), 0.0, run, STEP)
        write_table(folder / f"ramp_{range_mv}.dat", ("time", times), [("vref", volts), ("ptat", ptat)])


def ramp(folder, measure, ramp_end=RAMP_END, stop=RUN):
    return measure("ramp", folder, "--ramp-end", ramp_end, "--stop", stop)


@pytest.mark.parametrize("peak_600, peak_1000", [(0.621, 1.035), (0.64, 1.01)])
def test_known_peak(tmp_path, measure, peak_600, peak_1000):
    write_run(tmp_path, {"600": early("600", peak_600), "1000": early("1000", peak_1000)})
    status, figures, _, error = ramp(tmp_path, measure)
    assert status == 0, error
    assert figures["ramp_peak_600_mv"] == pytest.approx(peak_600 * 1e3, abs=0.01)
    assert figures["ramp_peak_1000_mv"] == pytest.approx(peak_1000 * 1e3, abs=0.01)
    assert figures["ramp_startup_600_us"] == 0.0
    assert figures["ramp_startup_1000_us"] == 0.0


@pytest.mark.parametrize("settle", [40e-6, 95e-6, 105e-6])
@pytest.mark.parametrize("initial", [0.3, 0.9])
def test_start_up_after_the_ramp(tmp_path, measure, settle, initial):
    write_run(tmp_path, {"600": exponential_edge(initial, 0.6, RAMP_END, settle), "1000": early("1000")})
    status, figures, _, error = ramp(tmp_path, measure)
    assert status == 0, error
    assert figures["ramp_startup_600_us"] == pytest.approx(settle * 1e6, abs=1.0)
    assert figures["ramp_startup_1000_us"] == 0.0


@pytest.mark.parametrize("level", [0.3, 0.6])
def test_stopped_core_reads_its_window(tmp_path, measure, level):
    # the second case sits at nominal, so only the core's state gives it away
    write_run(tmp_path, {"600": piecewise([(0.0, 0.0), (RAMP_END, level), (RUN, level)]),
                         "1000": early("1000")},
              ptats={"600": lambda t: 0.003})
    status, figures, _, _ = ramp(tmp_path, measure)
    assert status == 0
    assert figures["ramp_startup_600_us"] == pytest.approx(200.0, abs=0.01)
    assert figures["ramp_peak_600_mv"] == pytest.approx(level * 1e3, abs=0.01)
    assert figures["ramp_startup_1000_us"] == 0.0


@pytest.mark.parametrize("ramp_end, stop", [
    (1.3e-3, RUN),       # after the run
    (0.0, RUN),          # at its start
    (1.1e-3, RUN),       # 100 us before the end, too short for a stopped core to fail
    (RAMP_END, 1.5e-3),  # run ends elsewhere
])
def test_ramp_must_fit_the_run(tmp_path, measure, ramp_end, stop):
    write_run(tmp_path, {"600": early("600"), "1000": early("1000")})
    status, figures, output, _ = ramp(tmp_path, measure, ramp_end, stop)
    assert status == 1
    assert output == ""
    assert figures == {}

