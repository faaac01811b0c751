"""Write the committed run folders under tests/cases/ (python3 tests/cases/make_cases.py)."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from conftest import sample, write_table  # noqa: E402
from test_startup import piecewise  # noqa: E402


def startup_folder(name, traces, off=()):
    # the core's voltage across R0 reads 54 mV when running, 3 mV in a range listed as off
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    for range_mv, knots in traces.items():
        times, volts = sample(piecewise(knots), 0.0, 300e-6, 1e-6)
        ptat = [0.003 if range_mv in off else 0.054] * len(times)
        write_table(folder / f"startup_{range_mv}.dat", ("time", times),
                    [("vref", volts), ("ptat", ptat)])
    return folder


def main():
    settled = {"1000": [(0.0, 0.0), (20e-6, 1.0), (300e-6, 1.0)]}

    # a core stuck with its diodes off: 300 mV is within 1 % of itself
    startup_folder("startup_stuck", {"600": [(0.0, 0.0), (20e-6, 0.3), (300e-6, 0.3)], **settled},
                   off=("600",))

    # in the band at 20 us, out again at 60 us, in for good at 150 us
    startup_folder("startup_late", {"600": [(0.0, 0.0), (20e-6, 0.6), (50e-6, 0.6), (60e-6, 0.5),
                                            (140e-6, 0.5), (150e-6, 0.6), (300e-6, 0.6)], **settled})

    # damaged outputs of a good run
    good = startup_folder("startup_truncated", {"600": [(0.0, 0.0), (20e-6, 0.6), (300e-6, 0.6)],
                                                **settled})
    text = (good / "startup_600.dat").read_text()
    (good / "startup_600.dat").write_text(text[:len(text) * 3 // 5])
    empty = startup_folder("startup_empty", {"1000": settled["1000"]})
    (empty / "startup_600.dat").write_text("")
    garbled = startup_folder("startup_garbled", {"600": [(0.0, 0.0), (20e-6, 0.6), (300e-6, 0.6)],
                                                 **settled})
    lines = (garbled / "startup_600.dat").read_text().splitlines(keepends=True)
    lines[150] = lines[150].replace("e-0", "e-0x", 1)
    (garbled / "startup_600.dat").write_text("".join(lines))


if __name__ == "__main__":
    main()
