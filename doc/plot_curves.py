# Generates the datasheet's curves (doc/curve_*.png) from the folders that a signoff run wrote.
# Run after `signoff run signoff/vildualref.toml` and `make grid`:
# python3 doc/plot_curves.py [SPEC_FOLDER [GRID_FOLDER]]
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import read_table  # noqa: E402

SPEC = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vildualref/spec")
GRID = Path(sys.argv[2] if len(sys.argv) > 2 else "build/grid")
DOC = Path(__file__).resolve().parent
CORNERS = {"tt": "tt, 3.0 V", "slow": "slow, 2.4 V", "fast": "fast, 3.6 V"}
# the tc bench runs each corner at three supplies; take the corner's own
TC_RUNS = {"tt": "tt_vdd_3.0", "slow": "slow_vdd_2.4", "fast": "fast_vdd_3.6"}
SIZE = (6.4, 3.6)


def folder(bench, run):
    path = SPEC / bench / run
    if not path.is_dir():
        sys.exit(f"plot_curves: {path} is missing; run the sign-off first")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


# VREF against temperature
figure, axes = plt.subplots(1, 2, figsize=SIZE)
for side, range_mv in zip(axes, ("600", "1000")):
    for run, label in CORNERS.items():
        temperatures, (volts, _, _) = read_table(folder("tc", TC_RUNS[run]) / f"tc_{range_mv}.dat",
                                                 "temperature", ["v(vref)", "v(ptat)", "v(drift)"])
        side.plot(temperatures, [v * 1e3 for v in volts], label=label)
    side.set_title(f"{range_mv} mV range")
    side.set_xlabel("temperature (C)")
    side.grid(True, alpha=0.3)
axes[0].set_ylabel("VREF (mV)")
axes[0].legend(fontsize=8)
save(figure, "curve_vref_temperature.png")

# PSRR against frequency
figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
for side, range_mv in zip(axes, ("600", "1000")):
    for run, label in CORNERS.items():
        frequencies, (gain,) = read_table(folder("psrr", run) / f"psrr_{range_mv}.dat",
                                          "frequency", ["v(vref)"], complex_values=True)
        side.semilogx(frequencies, [-20 * math.log10(abs(g)) for g in gain], label=label)
    side.set_title(f"{range_mv} mV range")
    side.set_xlabel("frequency (Hz)")
    side.grid(True, which="both", alpha=0.3)
axes[0].set_ylabel("PSRR (dB)")
axes[0].legend(fontsize=8)
save(figure, "curve_psrr.png")

# start-up at slow and -40 C
figure, side = plt.subplots(figsize=SIZE)
for range_mv in ("600", "1000"):
    times, (volts, _) = read_table(folder("startup", "slow_temp_-40") / f"startup_{range_mv}.dat",
                                   "time", ["v(vref)", "v(ptat)"])
    side.plot([t * 1e6 for t in times], volts, label=f"VREF, {range_mv} mV range")
side.plot([0, 10, 300], [0, 2.4, 2.4], "k--", linewidth=0.8, label="AVDD")
side.set_xlim(0, 150)
side.set_xlabel("time (us)")
side.set_ylabel("V")
side.set_title("AVDD ramped 0 to 2.4 V in 10 us, slow, -40 C")
side.grid(True, alpha=0.3)
side.legend(fontsize=8)
save(figure, "curve_startup.png")

# range toggle at tt
times, (volts, _) = read_table(folder("toggle", "tt") / "toggle.dat", "time", ["v(vref)", "v(ptat)"])
figure, side = plt.subplots(figsize=SIZE)
side.plot([t * 1e6 for t in times], [v * 1e3 for v in volts])
side.set_xlim(130, 300)
side.set_ylim(550, 1050)
side.set_xlabel("time (us)")
side.set_ylabel("VREF (mV)")
side.set_title("RANGE high at 150 us and low at 250 us, tt")
side.grid(True, alpha=0.3)
save(figure, "curve_toggle.png")

# VREF against supply from the model, with the transistor points
path = GRID / "plot.csv"
if not path.is_file():
    sys.exit(f"plot_curves: {path} is missing; run make grid first")
with open(path) as stream:
    rows = list(csv.DictReader(stream))
figure, axes = plt.subplots(1, 2, figsize=SIZE)
for side, range_mv in zip(axes, ("600", "1000")):
    for temperature in ("-40", "27", "105"):
        points = [(float(r["avdd_v"]), float(r["vref_mv"])) for r in rows
                  if r["source"] == "model" and r["range_mv"] == range_mv and r["temp_c"] == temperature]
        if not points:
            sys.exit(f"plot_curves: {path} has no model curve at {temperature} C, {range_mv} mV")
        line, = side.plot(*zip(*points), label=f"model, {temperature} C")
        for r in rows:
            if r["source"] == "transistors" and r["range_mv"] == range_mv and r["temp_c"] == temperature:
                side.plot(float(r["avdd_v"]), float(r["vref_mv"]), "o", color=line.get_color())
    side.set_title(f"{range_mv} mV range, tt")
    side.set_xlabel("AVDD (V)")
    side.grid(True, alpha=0.3)
axes[0].set_ylabel("VREF (mV)")
axes[0].legend(fontsize=8)
save(figure, "curve_vref_supply.png")
