# Mismatch and long runs

These runs are too long for CI. Each section names the make target that repeats it. Unless a
section says otherwise, every figure is from transistors on the schematic.

## Sigma of VREF by device class

The kit keeps MOS, HBT and resistor mismatch in separate library sections, so `make mismatch`
runs the vref testbench at tt with one class drawn at a time, using the same 30 seeds as
signoff (1 to 30). The "all" row draws every class together, as signoff does. The same
script takes a class with a list of instances (for example `mos:xmla,xmlb`), which keeps
MOS mismatch in those instances only. We used that to split the MOS share by group.

Percentages are of nominal (600 mV and 1000 mV). The hand estimate is the plan's budget at
600 mV.

| Class | Hand estimate | First circuit, 600 / 1000 mV | Resized, 600 / 1000 mV |
|---|---|---|---|
| HBT (npn13G2 Is) | 0.89 % | 5.45 / 9.09 mV (0.91 %) | 3.23 / 5.38 mV (0.54 %) |
| MOS | 0.47 % | 5.34 / 8.84 mV (0.89 %) | 2.31 / 3.64 mV (0.38 %) |
| rppd | 0.10 % | 0.80 / 1.13 mV (0.13 %) | 0.79 / 1.33 mV (0.13 %) |
| all | 1.01 % | 7.92 / 13.00 mV (1.32 %) | 4.75 / 7.68 mV (0.79 %) |

In the first circuit the HBT share was as planned and the MOS share held the excess. By
group, at 600 mV:

| MOS group (first circuit) | Sigma |
|---|---|
| amplifier NMOS load (xmla, xmlb, 40 um by 10 um) | 4.96 mV |
| mirror legs A, B and OUT (100 um by 4 um) | 3.92 mV |
| amplifier input pair (40 um by 10 um) | 2.09 mV |
| buffer | 1.03 mV |
| erramp tail, second stage and GATE driver | 0.01 mV |

The resize changed four things. Q1 and Q2 are now 16 and 128 separate npn13G2, which takes
the HBT share down by the square root of two. The legs are 200 um by 8 um (same W/L, four
times the area), the input pair 160 um by 10 um, and the NMOS load 30 um by 30 um, whose gm
is now well below the pair's. The "all" figures of the resized circuit are 0.79 % and
0.77 % of nominal, below the 1.1 % we aimed at.

The resized figures come from `python3 benches/mismatch_split.py --jobs 5 all mos hbt res`,
run on the resized core and string before the start-up repairs, with the start-up's
replica already doubled. The first-circuit figures come from the same script on the
landed circuit.

## Crossings of process, supply and temperature

`make crossings` runs sweeps/vildualref_crossings.toml, which holds six corners outside the
three that CI runs: slow and cold at 2.4 V, fast and hot at 2.4 V, and slow MOS with fast
passives and HBT (cold) or fast MOS with slow passives and HBT (hot), each at 2.4 V and
3.6 V. The blocks have no short benches of their own that signoff can run, so the
configuration runs the vref, stability and startup testbenches of the whole circuit, on
the schematic. Every row held at every crossing, and no block needed mending.

| Figure | slow, 2.4 V, -40 C | ff bcs, 2.4 V, 105 C | ss bcs, 2.4 V, -40 C | ss bcs, 3.6 V, -40 C | ff wcs, 2.4 V, 105 C | ff wcs, 3.6 V, 105 C |
|---|---|---|---|---|---|---|
| VREF, 600 mV (mV) | 602.58 | 595.64 | 597.40 | 597.45 | 603.07 | 603.02 |
| VREF, 1000 mV (mV) | 1004.41 | 992.84 | 995.81 | 995.89 | 1005.22 | 1005.13 |
| Core phase margin (deg) | 83.8 | 74.7 | 78.8 | 78.7 | 79.1 | 79.1 |
| Buffer phase margin, 600 / 1000 mV (deg) | 71.4 / 70.5 | 68.3 / 65.6 | 65.3 / 64.0 | 65.3 / 64.0 | 75.3 / 72.9 | 75.4 / 72.9 |
| Buffer tail VSD - VDSAT at 1000 mV (V) | 0.53 | 0.78 | 0.52 | 1.72 | 0.78 | 1.98 |
| Start-up to 1 %, 600 / 1000 mV (us) | 28.8 / 28.7 | 18.0 / 18.0 | 22.7 / 22.7 | 22.7 / 22.7 | 25.3 / 25.3 | 25.3 / 25.3 |

The start-up testbench ramps AVDD to 2.4 V at every corner, so its figures do not depend on
the corner's supply.

## 300 samples at tt

`make sigma300` runs the vref testbench at tt with 300 fixed-seed samples (seeds 1 to 300)
on the extracted core, every device class drawn. All 300 samples ran.

| Range | Mean | Sigma | Sigma of nominal | Least | Greatest | Limit on sigma |
|---|---|---|---|---|---|---|
| 600 mV | 599.18 mV | 4.20 mV | 0.70 % | 587.92 mV | 612.53 mV | 9 mV |
| 1000 mV | 998.73 mV | 6.90 mV | 0.69 % | 980.80 mV | 1020.23 mV | 15 mV |

The 30-sample figures of CI (seeds 1 to 30, 4.82 mV and 7.77 mV) are the higher ones, as
expected from so few samples. The greatest sample, 612.5 mV, is 2.1 % above nominal, well
inside the corner window of the vref rows (582 to 618 mV), so 3 sigma of mismatch fits in
the window at tt.

## Start-up over 30 samples

`make startup30` runs the startup testbench with 30 fixed-seed mismatch samples (seeds 1 to
30) at the slow corner (-40 C) and at the fast corner (105 C), on the schematic. signoff
draws samples at the first corner of a configuration only, so each corner has its own
configuration (sweeps/vildualref_startup30.toml and sweeps/vildualref_startup30_fast.toml,
which share sweeps/startup30_common.toml). Each row must hold in every sample, and both
configurations read SIGNOFF PASS. The figures come from the post-script and run logs of
the samples.

| Figure, 30 samples | Slow, -40 C: least / mean / greatest | Fast, 105 C: least / mean / greatest | Limit |
|---|---|---|---|
| Start-up to 1 %, 600 mV (us) | 27.64 / 28.73 / 30.17 | 17.49 / 18.03 / 18.70 | at most 100 |
| Start-up to 1 %, 1000 mV (us) | 27.70 / 28.66 / 29.82 | 17.37 / 17.94 / 18.40 | at most 100 |
| VA - VB at release, 600 mV copy (mV) | 23.28 / 24.48 / 25.85 | 39.09 / 40.41 / 41.36 | at least 15 |
| VREF at 300 us, 600 mV (mV) | 594.85 / 602.03 / 609.10 | 585.82 / 594.49 / 602.85 | |
| VREF at 300 us, 1000 mV (mV) | 994.16 / 1005.12 / 1019.17 | 978.54 / 994.79 / 1011.64 | |

Every sample started, and none came near the limits.

## VREF over supply and temperature from the model

`make grid` runs the Verilog-A model with its tt fit (from the model testbench's run
folder of the sign-off run) over AVDD from 2.4 V to 3.6 V in 0.1 V steps at 31 temperatures
from -40 C to 105 C, both ranges, and runs the vref testbench on transistors (extracted
core, tt) at three points of the grid. It wrote build/grid/vref_grid.csv and printed:

| Figure | 600 mV range | 1000 mV range |
|---|---|---|
| Line regulation at 27 C, (VREF at 3.6 V - VREF at 2.4 V) / 1.2 V | 0.032 mV/V | 0.053 mV/V |
| Line regulation over temperature | -0.025 (105 C) to 0.045 (-40 C) mV/V | -0.042 to 0.075 mV/V |
| Model minus transistors, 2.4 V and -40 C | -4.4 uV | -7.2 uV |
| Model minus transistors, 3.0 V and 27 C | -3.0 uV | -5.0 uV |
| Model minus transistors, 3.6 V and 105 C | -21.3 uV | -35.5 uV |

A first version of the model fitted its supply term from two steps above 3.0 V only and
read 0.195 mV/V at 27 C, six times the transistors' figure (0.032 mV/V, from
`python3 benches/model_grid.py --ends`, which runs the transistors at both supply ends at
-40, 27 and 105 C). The core's supply runs now take the other two of 2.4, 3.0 and 3.6 V.
