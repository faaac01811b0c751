#!/usr/bin/env python3
"""Sigma of VREF at tt with one device class drawn at a time, same seeds as signoff."""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"

# library file and section of each class at tt
SECTIONS = {
    "mos": ("cornerMOShv.lib", "mos_tt"),
    "res": ("cornerRES.lib", "res_typ"),
    "hbt": ("cornerHBT.lib", "hbt_typ"),
    "cap": ("cornerCAP.lib", "cap_typ"),
}
FIGURES = ("vref_600_mv", "vref_1000_mv")


def header(drawn, seed):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt"]
    for name, (library, section) in SECTIONS.items():
        suffix = "_mismatch" if name in drawn else ""
        lines.append(f".lib {MODELS}/{library} {section}{suffix}")
    lines += [f".lib {MODELS}/cornerDIO.lib dio_tt",
              f".option seed={seed} method=gear reltol=1e-4",
              ".temp 27",
              ".param vdd=3.0"]
    return "\n".join(lines) + "\n"


def quiet_cells(folder, kept):
    """Copy cells/ with MOS mismatch switched off (mm_ok=0) in every instance not kept."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "cells").glob("*.spice"):
        lines = []
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if len(words) > 5 and words[5].startswith("sg13_hv_") and words[0] not in kept:
                line = line.replace(" $", " mm_ok=0 $", 1) if "$" in line else line + " mm_ok=0"
            lines.append(line)
        (folder / path.name).write_text("\n".join(lines) + "\n")
    return folder


def deck(drawn, seed, cells):
    body = (ROOT / "benches/vref.sp").read_text().splitlines(keepends=True)
    body = [line.replace("../cells/", f"{cells}/") for line in body]
    return body[0] + header(drawn, seed) + "".join(body[1:])


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"]
    init += [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if result.returncode or len(found) != 1:
            raise RuntimeError(f"{folder}: no {name} (exit {result.returncode})")
        figures[name] = float(found[0])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build/mismatch")
    parser.add_argument("classes", nargs="*", default=["mos", "res", "hbt", "all"],
                        help="mos, res, hbt, cap or all; mos:xmia,xmib draws MOS mismatch in those instances only")
    arguments = parser.parse_args()

    cases = []
    for name in arguments.classes:
        kind, _, instances = name.partition(":")
        drawn = set(SECTIONS) if kind == "all" else {kind}
        cells = ROOT / "cells"
        if instances:
            cells = quiet_cells(arguments.out / name.replace(":", "_").replace(",", "_") / "cells",
                                set(instances.split(",")))
        for seed in range(1, arguments.seeds + 1):
            folder = arguments.out / name.replace(":", "_").replace(",", "_") / f"seed_{seed}"
            cases.append((name, seed, folder, deck(drawn, seed, cells)))

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda case: run(case[2], case[3]), cases))

    print(f"{'class':6} {'figure':14} {'mean':>10} {'sigma':>8}  ({arguments.seeds} seeds)")
    for name in arguments.classes:
        picked = [figures for case, figures in zip(cases, results) if case[0] == name]
        for figure in FIGURES:
            values = [figures[figure] for figures in picked]
            print(f"{name:6} {figure:14} {statistics.mean(values):10.3f} {statistics.stdev(values):8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
