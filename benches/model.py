#!/usr/bin/env python3
"""Model bench: block runs and whole-circuit sweep on transistors, the fit, then the compiled model."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model/vildualref.va"
OSDI = ROOT / "build/model/vildualref.osdi"

# decks on transistors and what each one must leave behind, longest first
TRANSISTOR_DECKS = {
    "tc.sp": ["tc_600.dat", "tc_1000.dat"],
    "block/core_loop.sp": ["core_held.dat", "core_follow.dat", "core_supply_lower.dat", "core_supply_upper.dat"],
    "block/npn_group.sp": ["npn_group.dat"],
    "block/resistors.sp": ["resistors.dat"],
    "block/buffer.sp": ["buffer_600.dat", "buffer_1000.dat"],
}
MODEL_DECK = ("model_vref.sp", ["model_600.dat", "model_1000.dat"])

# ngspice lines that void a run. A singular matrix that gmin stepping gets past is
# no failure, but an operating point that only a transient found is.
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|"
                     r"Unable to open input file|Transient op|failed to|cannot open|^Too (few|many) parameters",
                     re.MULTILINE)
JOBS = 2


class BenchError(Exception):
    """A run that failed or left no complete output."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def top_levels():
    """cells/vildualref.spice without its includes: the leaf cells come from the netlist."""
    lines = (ROOT / "cells/vildualref.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def place(deck, folder, header, netlist):
    """Copy a deck into the run folder, reading the header and netlist that signoff wrote."""
    text = (ROOT / "benches" / deck).read_text()
    text = re.sub(r"(?m)^\.include header\.spice$", f'.include "{header}"', text)
    text = re.sub(r"(?m)^\.include cells\.spice$", f'.include "{netlist}"', text)

    # the tc testbench names the top level, whose leaf cells come from the netlist here
    text = re.sub(r"(?m)^\.include \.\./cells/vildualref\.spice$",
                  f'.include "{header}"\n.include "{netlist}"\n.include top.spice', text)
    name = deck.replace("/", "_")
    (folder / name).write_text(text)
    return name


def simulate(folder, name, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / name.replace(".sp", ".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    if failure := FAILURE.search(text):
        raise BenchError(f"{name}: ngspice printed '{failure.group(0).strip()}'; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name} wrote no {output}; see {log}")


def measure(folder, *arguments):
    done = subprocess.run([sys.executable, "-m", "measure", "model", *arguments, str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    # compiled model
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}; run make model")

    # transistors, two runs at a time
    (folder / "top.spice").write_text(top_levels())
    runs = [(place(deck, folder, header, netlist), outputs) for deck, outputs in TRANSISTOR_DECKS.items()]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for result in [pool.submit(simulate, folder, name, outputs) for name, outputs in runs]:
            result.result()

    # parameters from the block runs alone
    status, text, problem = measure(folder, "fit")
    (folder / "fit.log").write_text(text + problem)
    if status:
        raise BenchError(f"fit: {problem.strip()}")

    # the model at the corner's supply
    shutil.copyfile(OSDI, folder / "vildualref.osdi")
    deck, outputs = MODEL_DECK
    simulate(folder, place(deck, folder, header, netlist), outputs)

    status, text, problem = measure(folder, "error")
    print(text, end="")
    if status:
        raise BenchError(f"error: {problem.strip()}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
