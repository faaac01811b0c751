# Generates doc/curve_supply_events.png from the linestep and brownout folders that a signoff run wrote.
# python3 doc/plot_supply_events.py [SPEC_FOLDER]
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import read_table  # noqa: E402

SPEC = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vildualref/spec")
DOC = Path(__file__).resolve().parent


def traces(bench, run, range_mv, columns):
    path = SPEC / bench / run / f"{bench}_{range_mv}.dat"
    if not path.is_file():
        sys.exit(f"plot_supply_events: {path} is missing; run the sign-off first")
    times, values = read_table(path, "time", columns)
    return [t * 1e6 for t in times], values


figure, (step, dips) = plt.subplots(1, 2, figsize=(9.6, 3.6))

# line step at tt, both edges on one axis
for range_mv, nominal in (("600", 600.0), ("1000", 1000.0)):
    times, (volts, _, _) = traces("linestep", "tt", range_mv, ["v(vref)", "v(ptat)", "v(gate)"])
    settled = volts[-1] * 1e3
    for start in (150.0, 250.0):
        window = [(t - start, (v * 1e3 - settled) / nominal * 100)
                  for t, v in zip(times, volts) if start - 2 <= t <= start + 15]
        style = "-" if start == 150.0 else "--"
        edge = "up" if start == 150.0 else "down"
        step.plot([w[0] for w in window], [w[1] for w in window], style,
                  label=f"{range_mv} mV range, AVDD {edge}")
step.axhspan(-3, 3, color="0.9", zorder=0)
step.set_xlabel("time from the edge (us)")
step.set_ylabel("VREF error (% of nominal)")
step.set_title("AVDD 2.4 V to 3.6 V and back in 1 us, tt")
step.grid(True, alpha=0.3)
step.legend(fontsize=7)

# brown-out at slow
for range_mv in ("600", "1000"):
    times, (volts, _, _, _) = traces("brownout", "slow", range_mv,
                                     ["v(vref)", "v(ptat)", "v(sense)", "v(hold)"])
    dips.plot(times, volts, label=f"VREF, {range_mv} mV range")
dips.plot([0, 10, 150, 151, 171, 172, 330, 331, 381, 382, 540, 541, 549, 550, 701],
          [0, 2.4, 2.4, 1.0, 1.0, 2.4, 2.4, 0.3, 0.3, 2.4, 2.4, 1.6, 1.6, 2.4, 2.4],
          "k--", linewidth=0.8, label="AVDD")
dips.set_xlabel("time (us)")
dips.set_ylabel("V")
dips.set_title("Dips to 1.0, 0.3 and 1.6 V with EN high, slow, -40 C")
dips.grid(True, alpha=0.3)
dips.legend(fontsize=7)

figure.tight_layout()
figure.savefig(DOC / "curve_supply_events.png", dpi=100)
