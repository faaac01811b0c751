"""Model fit on synthetic block runs, and the model error on synthetic sweeps."""

import math

import pytest

from conftest import sample, write_table

ROOM = 27.0
KT_Q = 1.380649e-23 / 1.602176634e-19


def thermal_voltage(t):
    return KT_Q * (t + 273.15)


def table(folder, name, columns, step=5.0, scale="temp-sweep"):
    temperatures, _ = sample(lambda t: t, -40.0, 105.0, step)
    write_table(folder / name, (scale, temperatures),
                [(title, [function(t) for t in temperatures]) for title, function in columns])


def write_blocks(folder, vbe=lambda t: 0.62 - 1.8e-3 * (t - ROOM)):
    current = lambda t: 2e-6 * (t + 273.15) / 300.15
    table(folder, "npn_group.dat", [("vbe", vbe), ("iq1", current),
                                    ("dvbe", lambda t: 1.02 * thermal_voltage(t) * math.log(8)),
                                    ("load", lambda t: 1e-3 * current(t))])
    table(folder, "resistors.dat", [("r1", lambda t: 208e3), ("r0", lambda t: 26.8e3),
                                    ("rlower", lambda t: 120e3), ("rall", lambda t: 200e3)])
    table(folder, "core_held.dat", [("iout", lambda t: 4.99e-6), ("offset", lambda t: 3e-7), ("avdd", lambda t: 2.4)])
    table(folder, "core_follow.dat", [("iout", lambda t: 5e-6), ("va", lambda t: 0.6)])

    # I_out rises by 1e-4 dV - 2e-4 dV^2
    for name, step in (("lower", 0.6), ("upper", 1.2)):
        rise = 1e-4 * step - 2e-4 * step ** 2
        table(folder, f"core_supply_{name}.dat", [("iout", lambda t, rise=rise: 4.99e-6 * (1 + rise)),
                                                 ("avdd", lambda t, step=step: 2.4 + step)])
    table(folder, "buffer_600.dat", [("offset", lambda t: 1.5e-6)])
    table(folder, "buffer_1000.dat", [("offset", lambda t: -2e-7)])


def write_sweeps(folder, range_mv, transistors, model, step=5.0):
    # the tc testbench writes one operating point a temperature, on its own scale
    table(folder, f"tc_{range_mv}.dat", [("vref", transistors), ("ptat", lambda t: 0.054), ("drift", lambda t: 0.0)],
          step, "temperature")
    table(folder, f"model_{range_mv}.dat", [("vref", model)], step)


def test_vbe_slope_and_curvature_recovered(tmp_path, measure):
    write_blocks(tmp_path, lambda t: 0.61 - 1.5e-3 * (t - ROOM) - 4.6e-7 * (t - ROOM) ** 2)
    status, figures, _, _ = measure("model", "fit", tmp_path)
    assert status == 0
    assert figures["vbe_0"] == pytest.approx(0.61, rel=1e-5)
    assert figures["vbe_1"] == pytest.approx(-1.5e-3, rel=1e-4)
    assert figures["vbe_2"] == pytest.approx(-4.6e-7, rel=1e-3)
    assert abs(figures["vbe_3"]) < 1e-12

    # the emission factor and the ratios come through as well
    assert figures["eta_0"] == pytest.approx(1.02, rel=1e-5)
    assert figures["replica_0"] == pytest.approx(1e-3, rel=1e-5)
    assert figures["k0_600_0"] == pytest.approx(120e3 / 26.8e3, rel=1e-6)
    assert figures["k1_1000_0"] == pytest.approx(200e3 / 208e3, rel=1e-6)
    assert figures["lambda_0"] == pytest.approx(0.01e-6 / (5e-6 * 0.4), rel=1e-4)
    assert figures["ksup_0"] == pytest.approx(1e-4, rel=1e-4)
    assert figures["ksup2_0"] == pytest.approx(-2e-4, rel=1e-4)
    card = (tmp_path / "model_card.spice").read_text()
    assert card.startswith(".model vildualref_fit vildualref\n")
    assert "+ vsup=2.4000000000e+00" in card


def test_pure_cubic_recovered(tmp_path, measure):
    write_blocks(tmp_path, lambda t: 0.6 + 2e-10 * (t - ROOM) ** 3)
    status, figures, _, _ = measure("model", "fit", tmp_path)
    assert status == 0
    assert figures["vbe_3"] == pytest.approx(2e-10, rel=1e-4)
    assert abs(figures["vbe_1"]) < 1e-9


def test_offset_of_3_mv_reads_3_mv(tmp_path, measure):
    for range_mv, level in (("600", 0.6), ("1000", 1.0)):
        transistors = lambda t, level=level: level + 1e-4 * (t - ROOM)
        write_sweeps(tmp_path, range_mv, transistors,
                     lambda t, reference=transistors: reference(t) + (3e-3 if t == 30.0 else 0.0))
    status, figures, _, _ = measure("model", "error", tmp_path)
    assert status == 0
    assert figures["model_err_600_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["model_err_1000_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("cold, hot", [(2e-3, -3.5e-3), (-3.5e-3, 2e-3), (3.5e-3, -2e-3), (-2e-3, 3.5e-3)])
def test_worst_picked_in_both_orders(tmp_path, measure, cold, hot):
    def model(t):
        return 0.6 + (cold if t == -40.0 else hot if t == 105.0 else 0.0)
    write_sweeps(tmp_path, "600", lambda t: 0.6, model)
    write_sweeps(tmp_path, "1000", lambda t: 1.0, lambda t: 1.0)
    status, figures, _, _ = measure("model", "error", tmp_path)
    assert status == 0
    assert figures["model_err_600_mv"] == pytest.approx(3.5, rel=1e-6)
    assert figures["model_err_1000_mv"] == 0.0


@pytest.mark.parametrize("name", ["npn_group.dat", "resistors.dat", "core_held.dat", "core_follow.dat",
                                  "core_supply_lower.dat", "core_supply_upper.dat", "buffer_600.dat",
                                  "buffer_1000.dat"])
def test_missing_block_output_fails(tmp_path, measure, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    status, figures, _, error = measure("model", "fit", tmp_path)
    assert status == 1
    assert figures == {}
    assert name in error
    assert not (tmp_path / "model_card.spice").exists()


@pytest.mark.parametrize("name", ["npn_group.dat", "core_held.dat", "buffer_1000.dat"])
def test_truncated_block_output_fails(tmp_path, measure, name):
    write_blocks(tmp_path)
    text = (tmp_path / name).read_text()
    (tmp_path / name).write_text(text[:len(text) // 2])
    status, figures, _, error = measure("model", "fit", tmp_path)
    assert status == 1
    assert figures == {}
    assert name in error


def test_short_block_sweep_fails(tmp_path, measure):
    write_blocks(tmp_path)
    temperatures, _ = sample(lambda t: t, -40.0, 85.0, 5.0)
    write_table(tmp_path / "resistors.dat", ("temp-sweep", temperatures),
                [(title, [1e5] * len(temperatures)) for title in ("r1", "r0", "rlower", "rall")])
    status, _, _, error = measure("model", "fit", tmp_path)
    assert status == 1
    assert "sweep runs from" in error


def test_core_off_in_a_block_fails(tmp_path, measure):
    write_blocks(tmp_path)
    table(tmp_path, "core_follow.dat", [("iout", lambda t: 2e-9 if t > 90 else 5e-6), ("va", lambda t: 0.6)])
    status, _, _, error = measure("model", "fit", tmp_path)
    assert status == 1
    assert "core not running" in error


def test_missing_model_run_drops_that_range(tmp_path, measure):
    write_sweeps(tmp_path, "600", lambda t: 0.6, lambda t: 0.6005)
    write_sweeps(tmp_path, "1000", lambda t: 1.0, lambda t: 1.0)
    (tmp_path / "model_1000.dat").unlink()
    status, figures, _, error = measure("model", "error", tmp_path)
    assert status == 1
    assert figures == {"model_err_600_mv": pytest.approx(0.5, rel=1e-6)}
    assert "model_1000.dat" in error


def test_truncated_transistor_sweep_fails(tmp_path, measure):
    write_sweeps(tmp_path, "600", lambda t: 0.6, lambda t: 0.6)
    write_sweeps(tmp_path, "1000", lambda t: 1.0, lambda t: 1.0)
    text = (tmp_path / "tc_600.dat").read_text()
    (tmp_path / "tc_600.dat").write_text(text[:-10])
    status, figures, _, error = measure("model", "error", tmp_path)
    assert status == 1
    assert list(figures) == ["model_err_1000_mv"]
    assert "truncated" in error


def test_model_missing_a_transistor_temperature_fails(tmp_path, measure):
    write_sweeps(tmp_path, "600", lambda t: 0.6, lambda t: 0.6)
    write_sweeps(tmp_path, "1000", lambda t: 1.0, lambda t: 1.0)
    table(tmp_path, "model_600.dat", [("vref", lambda t: 0.6)], step=7.25)
    status, _, _, error = measure("model", "error", tmp_path)
    assert status == 1
    assert "has no point at" in error


def test_finer_model_sweep_is_read_at_the_transistor_temperatures(tmp_path, measure):
    write_sweeps(tmp_path, "600", lambda t: 0.6, lambda t: 0.6)
    write_sweeps(tmp_path, "1000", lambda t: 1.0, lambda t: 1.0)
    table(tmp_path, "model_600.dat", [("vref", lambda t: 0.6 + (1e-3 if t % 5 else 0.0))], step=2.5)
    status, figures, _, _ = measure("model", "error", tmp_path)
    assert status == 0
    assert figures["model_err_600_mv"] == pytest.approx(0.0, abs=1e-9)


def test_core_off_in_the_sweep_fails(tmp_path, measure):
    write_sweeps(tmp_path, "600", lambda t: 0.6, lambda t: 0.6)
    write_sweeps(tmp_path, "1000", lambda t: 1.0, lambda t: 1.0)
    table(tmp_path, "tc_1000.dat", [("vref", lambda t: 1.0), ("ptat", lambda t: 0.001 if t < -30 else 0.05),
                                    ("drift", lambda t: 0.0)], scale="temperature")
    status, figures, _, error = measure("model", "error", tmp_path)
    assert status == 1
    assert list(figures) == ["model_err_600_mv"]
    assert "core not running" in error
