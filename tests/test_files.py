"""Damaged, missing and malformed run files for every command."""

import math

import pytest

from conftest import sample, write_table
from test_loop import two_pole, write_loop

COMMANDS = {
    "tc": (["tc"], "tc_600.dat"),
    "startup": (["startup", "--ramp-end", "10e-6"], "startup_1000.dat"),
    "toggle": (["toggle", "--up", "100e-6", "--down", "250e-6", "--stop", "400e-6"], "toggle.dat"),
    "loop": (["loop", "core", "buffer_1000"], "loop_buffer_1000_i.dat"),
    "linestep": (["linestep", "--up", "150e-6", "--down", "250e-6", "--edge", "1e-6", "--stop", "350e-6"],
                 "linestep_600.dat"),
    "ramp": (["ramp", "--ramp-end", "1e-3", "--stop", "1.2e-3"], "ramp_1000.dat"),
    "brownout": (["brownout", "--dip", "150e-6", "20e-6", "--dip", "330e-6", "50e-6", "--edge", "1e-6",
                  "--stop", "540e-6"], "brownout_600.dat"),
}


def good_run(folder, command):
    if command == "tc":
        for range_mv, level in (("600", 0.6), ("1000", 1.0)):
            temperatures, volts = sample(lambda t: level + 2e-5 * (t - 27), -40.0, 105.0, 5.0)
            write_table(folder / f"tc_{range_mv}.dat", ("temperature", temperatures),
                        [("vref", volts), ("ptat", [0.054] * len(volts)), ("drift", [0.0] * len(volts))])
    elif command == "startup":
        for range_mv, level in (("600", 0.6), ("1000", 1.0)):
            times, volts = sample(lambda t: level * (1 - math.exp(-t / 10e-6)), 0.0, 300e-6, 1e-6)
            write_table(folder / f"startup_{range_mv}.dat", ("time", times),
                        [("vref", volts), ("ptat", [0.054] * len(volts))])
    elif command == "toggle":
        times, volts = sample(lambda t: 1.0 if 100e-6 < t <= 250e-6 else 0.6, 0.0, 400e-6, 1e-6)
        write_table(folder / "toggle.dat", ("time", times),
                    [("vref", volts), ("ptat", [0.054] * len(volts))])
    elif command == "linestep":
        for range_mv, level in (("600", 0.6), ("1000", 1.0)):
            times, volts = sample(lambda t: level * (1 - math.exp(-t / 10e-6)), 0.0, 350e-6, 1e-6)
            write_table(folder / f"linestep_{range_mv}.dat", ("time", times),
                        [("vref", volts), ("ptat", [0.054] * len(volts)), ("gate", [-0.75] * len(volts))])
    elif command == "ramp":
        for range_mv, level in (("600", 0.6), ("1000", 1.0)):
            times, volts = sample(lambda t: level * min(1.0, t / 0.5e-3), 0.0, 1.2e-3, 5e-6)
            write_table(folder / f"ramp_{range_mv}.dat", ("time", times),
                        [("vref", volts), ("ptat", [0.054] * len(volts))])
    elif command == "brownout":
        for range_mv, level in (("600", 0.6), ("1000", 1.0)):
            times, volts = sample(lambda t: level * (1 - math.exp(-t / 10e-6)), 0.0, 540e-6, 1e-6)
            write_table(folder / f"brownout_{range_mv}.dat", ("time", times),
                        [("vref", volts), ("ptat", [0.054] * len(volts)), ("sense", [0.1] * len(volts)),
                         ("hold", [0.0] * len(volts))])
    else:
        write_loop(folder, "core", two_pole(1000, 1e3, 1e6))
        write_loop(folder, "buffer_1000", two_pole(3000, 1e3, 2e6))


def cut_mid_line(text):
    position = len(text) * 3 // 5
    while text[position - 1] == "\n":
        position += 1
    return text[:position]


def cut_at_line(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:len(lines) * 3 // 5])


def replace_middle_line(text, change):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = change(lines[middle])
    return "".join(lines)


def rename_vector(text):
    lines = text.splitlines(keepends=True)
    header = lines[0].split()
    if header[-1].startswith("v("):
        header[-1] = "v(vbg)"
    elif "vloop" in header[-1]:
        header[-1] = header[-1].replace("vloop", "vprobe")
    else:
        header[-1] = "vbe"
    return " ".join(header) + "\n" + "".join(lines[1:])


DAMAGE = {
    "truncated mid-line": cut_mid_line,
    "truncated at a line": cut_at_line,
    "empty": lambda text: "",
    "blank lines only": lambda text: "\n\n",
    "garbled row": lambda text: replace_middle_line(text, lambda line: "?J\x7f#%& binary junk\n"),
    "garbled number": lambda text: replace_middle_line(
        text, lambda line: line.replace("e", "x", 1)),
    "doubled decimal point": lambda text: replace_middle_line(
        text, lambda line: line.replace(".", "..", 1)),
    "extra column": lambda text: replace_middle_line(text, lambda line: line.rstrip() + " 1.0\n"),
    "missing column": lambda text: replace_middle_line(
        text, lambda line: " ".join(line.split()[:-1]) + "\n"),
    "nan": lambda text: replace_middle_line(
        text, lambda line: " ".join(line.split()[:-1] + ["nan"]) + "\n"),
    "minus nan": lambda text: replace_middle_line(
        text, lambda line: " ".join(line.split()[:1] + ["-nan"] + line.split()[2:]) + "\n"),
    "inf": lambda text: replace_middle_line(
        text, lambda line: " ".join(line.split()[:-1] + ["inf"]) + "\n"),
    "wrong vector header": rename_vector,
    "wrong scale header": lambda text: text.replace(text.split()[0], "v-sweep", 1),
    "no header": lambda text: "".join(text.splitlines(keepends=True)[1:]),
    "too few points": lambda text: "".join(text.splitlines(keepends=True)[:4]),
    "scale backwards": lambda text: "".join(
        text.splitlines(keepends=True)[:1] + text.splitlines(keepends=True)[:0:-1]),
}


@pytest.mark.parametrize("command", COMMANDS)
def test_good_run_passes(tmp_path, measure, command):
    arguments, _ = COMMANDS[command]
    good_run(tmp_path, command)
    status, figures, _, error = measure(*arguments[:1], tmp_path, *arguments[1:])
    assert status == 0, error
    assert figures


@pytest.mark.parametrize("damage", DAMAGE)
@pytest.mark.parametrize("command", COMMANDS)
def test_damaged_file_gives_no_figure(tmp_path, measure, command, damage):
    arguments, victim = COMMANDS[command]
    good_run(tmp_path, command)
    path = tmp_path / victim
    damaged = DAMAGE[damage](path.read_text())
    assert damaged != path.read_text()
    path.write_text(damaged)
    status, figures, output, error = measure(*arguments[:1], tmp_path, *arguments[1:])
    assert status == 1
    assert output == ""
    assert figures == {}
    assert error.startswith(f"measure {command}: ")


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_file(tmp_path, measure, command):
    arguments, victim = COMMANDS[command]
    good_run(tmp_path, command)
    (tmp_path / victim).unlink()
    status, figures, output, error = measure(*arguments[:1], tmp_path, *arguments[1:])
    assert status == 1
    assert output == ""
    assert victim in error


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_run_folder(tmp_path, measure, command):
    arguments, _ = COMMANDS[command]
    status, _, output, _ = measure(*arguments[:1], tmp_path / "absent", *arguments[1:])
    assert status == 1
    assert output == ""


@pytest.mark.parametrize("arguments", [
    [], ["width"], ["startup"], ["toggle", "--up", "1e-4"], ["loop"],
    ["startup", "--ramp-end", "nan"], ["toggle", "--up", "x", "--down", "2e-4"],
    ["linestep", "--up", "150e-6", "--down", "250e-6", "--stop", "350e-6"],
    ["ramp", "--ramp-end", "-1e-3", "--stop", "1.2e-3"],
    ["brownout", "--edge", "1e-6", "--stop", "540e-6"],
    ["brownout", "--dip", "150e-6", "--edge", "1e-6", "--stop", "540e-6"],
])
def test_bad_command_line(tmp_path, measure, arguments):
    if len(arguments) > 0 and arguments[0] in COMMANDS:
        arguments = arguments[:1] + [tmp_path] + arguments[1:]
    status, _, output, _ = measure(*arguments)
    assert status == 1
    assert output == ""
