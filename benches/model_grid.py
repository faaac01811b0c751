#!/usr/bin/env python3
"""VREF over supply and temperature from the fitted model, with three points on transistors."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import BenchError, simulate

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vildualref.toml"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

SUPPLIES = [round(2.4 + 0.1 * step, 1) for step in range(13)]
TEMPERATURES = sorted(set(range(-40, 106, 5)) | {27})
RANGES = (600, 1000)
PLOTTED = (-40, 27, 105)
POINTS = [(2.4, -40), (3.0, 27), (3.6, 105)]
ENDS = [(2.4, 27), (3.6, 27), (3.6, -40), (2.4, 105)]
JOBS = 2

# Both ranges sit in one deck, each on its own instance and load, so one dc sweep
# per temperature serves both. EN and RANGE are tied to AVDD to follow the sweep.
DECK = """* model_grid: the fitted model against AVDD at each temperature, both ranges
.include "{header}"
.include "{card}"

vdd AVDD 0 {{vdd}}
nlow AVDD 0 AVDD 0 VLOW vildualref_fit
nhigh AVDD 0 AVDD AVDD VHIGH vildualref_fit
xlow VLOW 0 cap_cmim w=81.6u l=81.6u
xhigh VHIGH 0 cap_cmim w=81.6u l=81.6u

.control
pre_osdi vildualref.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
* With reltol=1e-4 each step of the supply sweep stopped Newton early and left VREF
* up to 9 uV off its op value, as large as the model's error at 27 C. The model is
* cheap, so the sweeps run at a tight tolerance.
option reltol=1e-8
{sweeps}
.endc
.end
"""

SWEEP = """option temp={temp}
dc vdd 2.4 3.6 0.1
let vref_600 = v(VLOW)
let vref_1000 = v(VHIGH)
wrdata {name} vref_600 vref_1000"""

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build/signoff/vildualref/spec/model/tt",
                        help="the model bench's tt run folder (model_card.spice, header.spice, vildualref.osdi)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/grid")
    parser.add_argument("--ends", action="store_true",
                        help="also run the transistors at 2.4 V and 3.6 V at -40, 27 and 105 C")
    return parser.parse_args()


def data_name(temp):
    return f"model_{TEMPERATURES.index(temp):02d}.dat"


# model grid

def run_model(run, out):
    sources = {name: (run / name).resolve() for name in ("model_card.spice", "header.spice", "vildualref.osdi")}
    for name, path in sources.items():
        if not path.is_file():
            raise BenchError(f"{run / name} is missing; run the model bench (signoff run {CONFIG}) first")

    # The kit's MOS models in the header need the kit's own OSDI files, loaded by its
    # .spiceinit from the deck's folder with PDK set to this kit.
    if not SPICEINIT.is_file():
        raise BenchError(f"{SPICEINIT} is missing")
    shutil.copyfile(SPICEINIT, out / ".spiceinit")
    shutil.copyfile(sources["vildualref.osdi"], out / "vildualref.osdi")
    os.environ["PDK"] = "ihp-sg13g2"

    sweeps = "\n".join(SWEEP.format(temp=temp, name=data_name(temp)) for temp in TEMPERATURES)
    deck = DECK.format(header=sources["header.spice"], card=sources["model_card.spice"], sweeps=sweeps)
    (out / "model_grid.sp").write_text(deck)
    simulate(out, "model_grid.sp", [data_name(temp) for temp in TEMPERATURES])

    # every sweep must have run at its own temperature
    log = (out / "model_grid.log").read_text(errors="replace")
    done = [float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", log)]
    if done != [float(temp) for temp in TEMPERATURES]:
        raise BenchError(f"model_grid.sp ran at {done} C, not at {TEMPERATURES} C; see {out / 'model_grid.log'}")

    grid = {}
    for temp in TEMPERATURES:
        grid[temp] = read_sweep(out / data_name(temp))
    return grid


def read_sweep(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["v-sweep", "vref_600", "vref_1000"]:
        raise BenchError(f"{path}: unexpected header {lines[:1]}")
    rows = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"{path}: unparsed line '{line}'")
        supply, low, high = (float(field) for field in fields)
        rows[round(supply, 1)] = {600: low * 1e3, 1000: high * 1e3}
    if sorted(rows) != SUPPLIES:
        raise BenchError(f"{path}: supplies {sorted(rows)}, expected {SUPPLIES}")
    return rows


# transistors at three points

def run_point(point, out):
    supply, temp = point
    folder = out / "transistors" / f"vdd_{supply}_temp_{temp}"
    command = ["signoff", "sim", CONFIG, "vref", "--corner", "tt", "--samples", "0", "-j", "1",
               "--at", f"vdd={supply}", "--at", f"temp={temp}", "--out", str(folder)]
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on the PATH")
    (out / "transistors").mkdir(exist_ok=True)
    log = out / "transistors" / f"vdd_{supply}_temp_{temp}.log"
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"signoff sim at {supply} V, {temp} C exited with {done.returncode}; see {log}")

    # The core must come from its layout. signoff names the cells it ran from schematics.
    summary = re.search(r"^Not a sign-off\. Schematic of ([^;]*);", done.stdout, re.MULTILINE)
    if summary is None:
        raise BenchError(f"{log}: no line naming the schematic cells, so the core's netlist is unknown")
    if "vildualref_core" in summary.group(1):
        raise BenchError(f"{log}: the core ran from its schematic")

    # full precision from ngspice's own print
    runs = list((folder / "spec/vref").glob("*/run.log"))
    if len(runs) != 1:
        raise BenchError(f"{folder / 'spec/vref'}: {len(runs)} run logs, expected 1")
    text = runs[0].read_text(errors="replace")
    if not re.search(rf"^\.temp {temp}(\.0)?$", (runs[0].parent / "run.sp").read_text(), re.MULTILINE):
        raise BenchError(f"{runs[0].parent / 'run.sp'} is not at {temp} C")
    values = {}
    for size in RANGES:
        found = re.findall(rf"^vref_{size}_mv = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{runs[0]}: vref_{size}_mv printed {len(found)} times, expected once")
        values[size] = float(found[0])
    return values


# tables

def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    options = arguments()
    out = options.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    grid = run_model(options.run, out)
    model_seconds = time.monotonic() - start

    write_csv(out / "vref_grid.csv", ["temp_c", "avdd_v", "vref_600_mv", "vref_1000_mv"],
              [[temp, supply, f"{grid[temp][supply][600]:.5f}", f"{grid[temp][supply][1000]:.5f}"]
               for temp in TEMPERATURES for supply in SUPPLIES])

    # line regulation, percent of nominal
    regulation = {}
    rows = []
    for temp in TEMPERATURES:
        for size in RANGES:
            low, high = grid[temp][2.4][size], grid[temp][3.6][size]
            slope = (high - low) / 1.2
            regulation[temp, size] = slope
            rows.append([temp, size, f"{low:.5f}", f"{high:.5f}", f"{slope:.5f}", f"{slope / size * 100:.6f}"])
    write_csv(out / "line_regulation.csv",
              ["temp_c", "range_mv", "vref_2v4_mv", "vref_3v6_mv", "line_mv_per_v", "line_pct_per_v"], rows)

    print(f"model grid: {len(SUPPLIES)} supplies by {len(TEMPERATURES)} temperatures in {model_seconds:.1f} s")
    print("line regulation, (VREF at 3.6 V - VREF at 2.4 V) / 1.2 V")
    print(f"{'temp (C)':>8}  {'600 mV (mV/V)':>13}  {'(%/V)':>9}  {'1000 mV (mV/V)':>14}  {'(%/V)':>9}")
    for temp in TEMPERATURES:
        low, high = regulation[temp, 600], regulation[temp, 1000]
        print(f"{temp:>8}  {low:>13.4f}  {low / 600 * 100:>9.5f}  {high:>14.4f}  {high / 1000 * 100:>9.5f}")
    for size in RANGES:
        worst = max(TEMPERATURES, key=lambda temp: abs(regulation[temp, size]))
        slope = regulation[worst, size]
        print(f"line_regulation_{size}_worst = {slope:.4f} mV/V ({slope / size * 100:.5f} %/V) at {worst} C")
        slope = regulation[27, size]
        print(f"line_regulation_{size}_27c = {slope:.4f} mV/V ({slope / size * 100:.5f} %/V)")

    # transistors, two runs at a time
    points = POINTS + (ENDS if options.ends else [])
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_point, point, out) for point in points]
        measured = dict(zip(points, (future.result() for future in futures)))

    rows = []
    print("model minus transistors, tt, core extracted")
    for (supply, temp), values in measured.items():
        for size in RANGES:
            model = grid[temp][supply][size]
            error = model - values[size]
            rows.append([supply, temp, size, f"{model:.5f}", f"{values[size]:.5f}", f"{error:.5f}"])
            print(f"{supply} V, {temp} C, {size} mV range: model {model:.4f} mV, "
                  f"transistors {values[size]:.4f} mV, error {error * 1e3:+.1f} uV")
    write_csv(out / "points.csv", ["avdd_v", "temp_c", "range_mv", "model_mv", "transistors_mv", "error_mv"], rows)

    if options.ends:
        print("line regulation, model against transistors")
        for temp in PLOTTED:
            for size in RANGES:
                slope = (measured[3.6, temp][size] - measured[2.4, temp][size]) / 1.2
                print(f"{temp} C, {size} mV range: model {regulation[temp, size]:.4f} mV/V, "
                      f"transistors {slope:.4f} mV/V ({slope / size * 100:.5f} %/V)")

    # what the datasheet plot needs
    rows = [["model", size, temp, supply, f"{grid[temp][supply][size]:.5f}"]
            for size in RANGES for temp in PLOTTED for supply in SUPPLIES]
    rows += [["transistors", size, temp, supply, f"{values[size]:.5f}"]
             for (supply, temp), values in measured.items() for size in RANGES]
    write_csv(out / "plot.csv", ["source", "range_mv", "temp_c", "avdd_v", "vref_mv"], rows)

    print(f"tables in {out}: vref_grid.csv, line_regulation.csv, points.csv, plot.csv")
    print(f"run time {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model grid: {error}", file=sys.stderr)
        sys.exit(1)
