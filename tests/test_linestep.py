"""Line-step deviation, settling and GATE lag on synthetic transients."""

import math

import pytest

from conftest import sample, write_table

UP, DOWN, EDGE, RUN = 150e-6, 250e-6, 1e-6, 350e-6
STEP = 0.05e-6
RUNNING = 0.054
NOMINALS = {"600": 0.6, "1000": 1.0}
GATE = -0.75


def kick(before, settled, amplitude, settle, start, band=0.001):
    """Linear over the edge from before to settled + amplitude, then back onto settled.

    The decay enters settled +/- band exactly `settle` after the end of the edge.
    """
    tau = settle / math.log(abs(amplitude) / (band * settled))

    def trace(t):
        if t <= start + EDGE:
            return before + (settled + amplitude - before) * (t - start) / EDGE
        return settled + amplitude * math.exp(-(t - start - EDGE) / tau)
    return trace


def steps(level, up, down, up_level=None):
    """VREF at level, then the up edge's response, then the down edge's."""
    up_level = level * 1.001 if up_level is None else up_level
    rise = kick(level, up_level, *up, UP)
    fall = kick(rise(DOWN), level, *down, DOWN)
    return lambda t: level if t <= UP else rise(t) if t <= DOWN else fall(t)


def gate_trace(up_change, down_change):
    """GATE - AVDD, off by the given changes in the middle of each edge only."""
    def trace(t):
        for start, change in ((UP, up_change), (DOWN, down_change)):
            if start <= t <= start + EDGE:
                return GATE + change * (1 - abs(2 * (t - start) / EDGE - 1))
        return GATE
    return trace


def write_run(folder, traces, run=RUN, gates=None, ptats=None):
    gates, ptats = gates or {}, ptats or {}
    for range_mv, trace in traces.items():
        times, volts = sample(trace, 0.0, run, STEP)
        _, ptat = sample(ptats.get(range_mv, lambda t: RUNNING), 0.0, run, STEP)
        _, gate = sample(gates.get(range_mv, gate_trace(0.002, -0.002)), 0.0, run, STEP)
        write_table(folder / f"linestep_{range_mv}.dat", ("time", times),
                    [("vref", volts), ("ptat", ptat), ("gate", gate)])


def edges(folder, measure, up=UP, down=DOWN, edge=EDGE, stop=RUN):
    return measure("linestep", folder, "--up", up, "--down", down, "--edge", edge, "--stop", stop)


def quiet(range_mv):
    return steps(NOMINALS[range_mv], (0.002, 2e-6), (-0.002, 2e-6))


@pytest.mark.parametrize("up, down, expected", [
    (0.012, -0.006, 2.0),   # the up overshoot is the worse
    (0.006, -0.012, 2.0),   # the down undershoot is the worse
    (0.003, -0.0045, 0.75),
])
def test_worse_edge_is_picked(tmp_path, measure, up, down, expected):
    write_run(tmp_path, {"600": steps(0.6, (up, 5e-6), (down, 5e-6)),
                         "1000": steps(1.0, (0.025, 5e-6), (-0.01, 5e-6))})
    status, figures, _, error = edges(tmp_path, measure)
    assert status == 0, error
    assert figures["line_step_600_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["line_step_1000_pct"] == pytest.approx(2.5, abs=0.01)


def test_deviation_is_taken_from_the_settled_level(tmp_path, measure):
    # the up step settles 3 mV higher, and the down step's undershoot is measured from 600 mV again
    write_run(tmp_path, {"600": steps(0.6, (0.006, 5e-6), (-0.009, 5e-6), up_level=0.603),
                         "1000": quiet("1000")})
    status, figures, _, error = edges(tmp_path, measure)
    assert status == 0, error
    assert figures["line_step_600_pct"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("settle_up, settle_down", [
    (9.5e-6, 4e-6), (10.5e-6, 4e-6), (4e-6, 9.5e-6), (4e-6, 10.5e-6),
])
def test_settling_of_the_worse_edge(tmp_path, measure, settle_up, settle_down):
    write_run(tmp_path, {"600": steps(0.6, (0.012, settle_up), (-0.012, settle_down)),
                         "1000": quiet("1000")})
    status, figures, _, error = edges(tmp_path, measure)
    assert status == 0, error
    assert figures["line_settle_600_us"] == pytest.approx(max(settle_up, settle_down) * 1e6, abs=0.1)
    assert figures["line_settle_1000_us"] == pytest.approx(2.0, abs=0.1)


def test_settling_counts_from_the_end_of_the_edge(tmp_path, measure):
    write_run(tmp_path, {"600": steps(0.6, (0.012, 6e-6), (-0.003, 1e-6)), "1000": quiet("1000")})
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["line_settle_600_us"] == pytest.approx(6.0, abs=0.1)


def test_stopped_core_reads_its_window(tmp_path, measure):
    write_run(tmp_path, {"600": steps(0.6, (0.012, 5e-6), (-0.3, 5e-6)), "1000": quiet("1000")},
              ptats={"600": lambda t: 0.003 if t > DOWN + 20e-6 else RUNNING})
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["line_settle_600_us"] == pytest.approx(99.0, abs=0.01)
    assert figures["line_settle_1000_us"] == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("up_change, down_change, expected", [
    (-0.004, 0.007, 7.0), (-0.007, 0.004, 7.0), (0.003, -0.0025, 3.0),
])
def test_gate_lag_of_the_worse_edge(tmp_path, measure, up_change, down_change, expected):
    write_run(tmp_path, {"600": quiet("600"), "1000": quiet("1000")},
              gates={"600": gate_trace(up_change, down_change), "1000": gate_trace(-0.001, 0.0015)})
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["gate_lag_600_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["gate_lag_1000_mv"] == pytest.approx(1.5, abs=0.01)


def test_gate_lag_is_read_over_the_edges_only(tmp_path, measure):
    def gate(t):
        return GATE + 0.02 if UP + 5e-6 < t < UP + 6e-6 else gate_trace(-0.004, 0.002)(t)
    write_run(tmp_path, {"600": quiet("600"), "1000": quiet("1000")}, gates={"600": gate})
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["gate_lag_600_mv"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("up, down, edge, stop", [
    (DOWN, UP, EDGE, RUN),              # edges swapped
    (UP, UP + 0.5e-6, EDGE, RUN),       # down edge inside the up edge
    (UP, 400e-6, EDGE, RUN),            # down edge after the run
    (UP, DOWN, 120e-6, RUN),            # edges longer than the gap
    (UP, 330e-6, EDGE, RUN),            # 19 us after the down edge
    (UP, DOWN, EDGE, 300e-6),           # run ends elsewhere
])
def test_edges_must_fit_the_run(tmp_path, measure, up, down, edge, stop):
    write_run(tmp_path, {"600": quiet("600"), "1000": quiet("1000")})
    status, figures, output, _ = edges(tmp_path, measure, up, down, edge, stop)
    assert status == 1
    assert output == ""
    assert figures == {}
