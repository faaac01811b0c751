"""Range-toggle settling on synthetic transients."""

import math

import pytest

from conftest import sample, write_table

UP, DOWN, RUN = 100e-6, 250e-6, 400e-6
RUNNING = 0.054


def approach(initial, final, start, settle, band=0.001):
    tau = settle / math.log(abs(initial - final) / (band * final))
    return lambda t: final + (initial - final) * math.exp(-(t - start) / tau)


def toggle_trace(up_edge, down_edge):
    def trace(t):
        if t <= UP:
            return 0.6
        if t <= DOWN:
            return up_edge(t)
        return down_edge(t)
    return trace


def write_run(folder, trace, run=RUN, ptat=lambda t: RUNNING):
    times, volts = sample(trace, 0.0, run, 0.25e-6)
    _, ptats = sample(ptat, 0.0, run, 0.25e-6)
    write_table(folder / "toggle.dat", ("time", times), [("vref", volts), ("ptat", ptats)])


def edges(folder, measure, *extra):
    return measure("toggle", folder, "--up", UP, "--down", DOWN, *extra)


@pytest.mark.parametrize("settle_up, settle_down", [(30e-6, 70e-6), (70e-6, 30e-6)])
def test_each_edge_under_its_own_name(tmp_path, measure, settle_up, settle_down):
    write_run(tmp_path, toggle_trace(approach(0.6, 1.0, UP, settle_up),
                                     approach(1.0, 0.6, DOWN, settle_down)))
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["toggle_up_us"] == pytest.approx(settle_up * 1e6, abs=1.0)
    assert figures["toggle_down_us"] == pytest.approx(settle_down * 1e6, abs=1.0)


def test_edges_approached_from_the_other_side(tmp_path, measure):
    # the up step overshoots and falls back, the down step undershoots and rises back
    write_run(tmp_path, toggle_trace(approach(1.1, 1.0, UP, 45e-6),
                                     approach(0.5, 0.6, DOWN, 25e-6)))
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["toggle_up_us"] == pytest.approx(45.0, abs=1.0)
    assert figures["toggle_down_us"] == pytest.approx(25.0, abs=1.0)


def test_core_off_in_up_phase_reads_phase_length(tmp_path, measure):
    # the core drops out during the up phase and is running again by the end of the run
    write_run(tmp_path, toggle_trace(approach(0.6, 0.8, UP, 20e-6),
                                     approach(0.8, 0.6, DOWN, 40e-6)),
              ptat=lambda t: 0.002 if UP < t <= DOWN else RUNNING)
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["toggle_up_us"] == pytest.approx(150.0, abs=0.01)
    assert figures["toggle_down_us"] == pytest.approx(40.0, abs=1.0)


def test_core_off_in_down_phase_reads_phase_length(tmp_path, measure):
    write_run(tmp_path, toggle_trace(approach(0.6, 1.0, UP, 20e-6),
                                     approach(1.0, 0.3, DOWN, 40e-6)),
              ptat=lambda t: 0.0 if t > DOWN + 50e-6 else RUNNING)
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["toggle_up_us"] == pytest.approx(20.0, abs=1.0)
    assert figures["toggle_down_us"] == pytest.approx(150.0, abs=0.01)


def test_running_core_off_nominal_settles_on_its_own_level(tmp_path, measure):
    # a mismatch sample that settles at 1031 mV and 618.6 mV
    write_run(tmp_path, toggle_trace(approach(0.6186, 1.031, UP, 20e-6),
                                     approach(1.031, 0.6186, DOWN, 40e-6)))
    status, figures, _, _ = edges(tmp_path, measure)
    assert status == 0
    assert figures["toggle_up_us"] == pytest.approx(20.0, abs=1.0)
    assert figures["toggle_down_us"] == pytest.approx(40.0, abs=1.0)


def test_stop_time_checked(tmp_path, measure):
    write_run(tmp_path, toggle_trace(approach(0.6, 1.0, UP, 20e-6),
                                     approach(1.0, 0.6, DOWN, 40e-6)), run=350e-6)
    status, figures, _, _ = edges(tmp_path, measure, "--stop", 350e-6)
    assert status == 0
    assert figures["toggle_down_us"] == pytest.approx(40.0, abs=1.0)
    status, figures, _, error = edges(tmp_path, measure, "--stop", RUN)
    assert status == 1
    assert figures == {}
    assert "run ends" in error


@pytest.mark.parametrize("up, down", [(DOWN, UP), (UP, 500e-6), (UP, UP)])
def test_edges_must_fit_the_run(tmp_path, measure, up, down):
    write_run(tmp_path, toggle_trace(approach(0.6, 1.0, UP, 20e-6),
                                     approach(1.0, 0.6, DOWN, 40e-6)))
    status, figures, _, _ = measure("toggle", tmp_path, "--up", up, "--down", down)
    assert status == 1
    assert figures == {}
