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
