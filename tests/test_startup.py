"""Start-up time on synthetic transients."""

import math

import pytest

from conftest import sample, write_table

STEP = 0.5e-6
RUN = 300e-6
FINALS = {"600": 0.6, "1000": 1.0}
RUNNING = 0.054


def exponential_edge(initial, final, ramp_end, settle, band=0.01):
    """An edge from initial at ramp_end that enters final +/- band at ramp_end + settle."""
    tau = settle / math.log(abs(initial - final) / (band * final))

    def trace(t):
        if t <= ramp_end:
            return initial * t / ramp_end if ramp_end else initial
        return final + (initial - final) * math.exp(-(t - ramp_end) / tau)
    return trace


def piecewise(points):
    def trace(t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]
    return trace


def write_run(folder, traces, run=RUN, ptats=None):
    ptats = ptats or {}
    for range_mv, trace in traces.items():
        times, volts = sample(trace, 0.0, run, STEP)
        _, ptat = sample(ptats.get(range_mv, lambda t: RUNNING), 0.0, run, STEP)
        write_table(folder / f"startup_{range_mv}.dat", ("time", times),
                    [("vref", volts), ("ptat", ptat)])


def settled(range_mv, settle, ramp_end=10e-6, initial=0.0):
    return exponential_edge(initial, FINALS[range_mv], ramp_end, settle)


@pytest.mark.parametrize("settle", [95e-6, 105e-6])
@pytest.mark.parametrize("range_mv", ["600", "1000"])
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_exponential_edge(tmp_path, measure, settle, range_mv, direction):
    initial = 0.0 if direction == "rising" else 1.5 * FINALS[range_mv]
    other = "1000" if range_mv == "600" else "600"
    write_run(tmp_path, {range_mv: settled(range_mv, settle, initial=initial),
                         other: settled(other, 50e-6)})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0
    assert figures[f"startup_{range_mv}_us"] == pytest.approx(settle * 1e6, abs=1.0)
    assert figures[f"startup_{other}_us"] == pytest.approx(50.0, abs=1.0)
    assert figures[f"vref_{range_mv}_300us_mv"] == pytest.approx(FINALS[range_mv] * 1e3, abs=0.01)


@pytest.mark.parametrize("settle_600, settle_1000", [(40e-6, 120e-6), (120e-6, 40e-6)])
def test_each_range_under_its_own_name(tmp_path, measure, settle_600, settle_1000):
    write_run(tmp_path, {"600": settled("600", settle_600), "1000": settled("1000", settle_1000)})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0
    assert figures["startup_600_us"] == pytest.approx(settle_600 * 1e6, abs=1.0)
    assert figures["startup_1000_us"] == pytest.approx(settle_1000 * 1e6, abs=1.0)
    assert figures["vref_600_300us_mv"] == pytest.approx(600.0, abs=0.1)
    assert figures["vref_1000_300us_mv"] == pytest.approx(1000.0, abs=0.1)


@pytest.mark.parametrize("stuck_range, stuck_level", [("600", 0.3), ("1000", 0.5), ("600", 0.6)])
def test_core_off_reads_run_length(tmp_path, measure, stuck_range, stuck_level):
    # the last case sits at nominal, so only the core's state gives it away
    good = "1000" if stuck_range == "600" else "600"
    write_run(tmp_path, {stuck_range: exponential_edge(0.0, stuck_level, 10e-6, 20e-6),
                         good: settled(good, 30e-6)},
              ptats={stuck_range: lambda t: 0.003})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0
    assert figures[f"startup_{stuck_range}_us"] == pytest.approx(290.0, abs=0.01)
    assert figures[f"startup_{stuck_range}_us"] > 100.0
    assert figures[f"vref_{stuck_range}_300us_mv"] == pytest.approx(stuck_level * 1e3, abs=0.01)
    assert figures[f"startup_{good}_us"] == pytest.approx(30.0, abs=1.0)


@pytest.mark.parametrize("final", [1.031, 0.969])
def test_running_core_off_nominal_settles_on_its_own_level(tmp_path, measure, final):
    # a mismatch sample outside the corner window that starts properly
    write_run(tmp_path, {"1000": exponential_edge(0.0, final, 10e-6, 35e-6),
                         "600": settled("600", 30e-6)})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0
    assert figures["startup_1000_us"] == pytest.approx(35.0, abs=1.0)
    assert figures["vref_1000_300us_mv"] == pytest.approx(final * 1e3, abs=0.01)


def test_last_entry_counts(tmp_path, measure):
    # in band from 20 us, out again at 60 us, back in for good at 150 us
    trace = piecewise([(0.0, 0.0), (20e-6, 0.6), (60e-6, 0.6), (80e-6, 0.66),
                       (150e-6, 0.606), (160e-6, 0.6), (RUN, 0.6)])
    write_run(tmp_path, {"600": trace, "1000": piecewise([(0.0, 1.0), (RUN, 1.0)])})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 0)
    assert status == 0
    assert figures["startup_600_us"] == pytest.approx(150.0, abs=1.0)
    assert figures["startup_1000_us"] == 0.0


def test_in_band_from_ramp_end(tmp_path, measure):
    trace = piecewise([(0.0, 0.0), (10e-6, 0.6), (RUN, 0.6)])
    write_run(tmp_path, {"600": trace, "1000": settled("1000", 20e-6)})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0
    assert figures["startup_600_us"] == 0.0
    assert figures["startup_1000_us"] == pytest.approx(20.0, abs=1.0)


def test_run_must_end_at_300us(tmp_path, measure):
    write_run(tmp_path, {"600": settled("600", 40e-6), "1000": settled("1000", 40e-6)}, run=250e-6)
    status, figures, _, error = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 1
    assert figures == {}
    assert "300 us" in error


def test_ramp_end_after_run(tmp_path, measure):
    write_run(tmp_path, {"600": settled("600", 40e-6), "1000": settled("1000", 40e-6)})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 400e-6)
    assert status == 1
    assert figures == {}


@pytest.mark.parametrize("range_mv, other", [("600", "1000"), ("1000", "600")])
def test_droop_after_half(tmp_path, measure, range_mv, other):
    # up to final at 20 us, 5 % below it at 40 us, back by 60 us
    final = FINALS[range_mv]
    write_run(tmp_path, {range_mv: piecewise([(0.0, 0.0), (20e-6, final), (40e-6, 0.95 * final),
                                              (60e-6, final), (RUN, final)]),
                         other: settled(other, 30e-6)})
    status, figures, _, error = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0, error
    assert figures[f"startup_droop_{range_mv}_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures[f"startup_droop_{other}_pct"] == 0.0


def test_droop_from_a_peak_on_the_way_up(tmp_path, measure):
    # the fall is counted from 500 mV, past half of 600 mV, before the final level is reached
    write_run(tmp_path, {"600": piecewise([(0.0, 0.0), (20e-6, 0.5), (30e-6, 0.482), (50e-6, 0.6),
                                           (RUN, 0.6)]),
                         "1000": settled("1000", 30e-6)})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0
    assert figures["startup_droop_600_pct"] == pytest.approx(3.0, abs=0.01)


def test_droop_before_half_is_not_counted(tmp_path, measure):
    # up to 250 mV, back to 100 mV, then on to 600 mV without a dip
    write_run(tmp_path, {"600": piecewise([(0.0, 0.0), (5e-6, 0.25), (10e-6, 0.1), (30e-6, 0.6),
                                           (RUN, 0.6)]),
                         "1000": settled("1000", 30e-6)})
    status, figures, _, _ = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 0
    assert figures["startup_droop_600_pct"] == 0.0


def test_no_droop_without_a_level(tmp_path, measure):
    write_run(tmp_path, {"600": piecewise([(0.0, 0.0), (RUN, 0.0)]), "1000": settled("1000", 30e-6)},
              ptats={"600": lambda t: 0.0})
    status, figures, _, error = measure("startup", tmp_path, "--ramp-end", 10e-6)
    assert status == 1
    assert "startup_droop_600_pct" not in figures
    assert figures["startup_droop_1000_pct"] == 0.0
    assert "startup_600.dat" in error
