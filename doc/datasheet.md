# vildualref datasheet

vildualref is an untrimmed bandgap reference for the analog domain of a microcontroller on
IHP SG13G2. It gives a buffered 600 mV or 1000 mV VREF, picked by the RANGE pin, from a
single AVDD supply of 2.4 V to 3.6 V over -40 C to 105 C. It needs no outside bias or
reference, and VREF drives up to 10 pF (the ADC reference buffer and the brown-out
comparator). Every MOS is a thick-oxide sg13_hv device.

The core is a current-mode (Banba) bandgap. An error amplifier holds VA = VB, so each of
the two core legs carries I = VBE1/R1 + VT ln 8/R0, the CTAT current of Q1 (16 npn13G2)
across R1 plus the PTAT current set by the VBE difference of Q1 and Q2 (128 npn13G2) across
R0. A third leg copies I into an rppd string, and a transmission gate picks the 600 mV tap
or the 1000 mV top of the string. A two-stage Miller buffer copies the tap onto VREF. A
self-biased start-up kicks the core out of its zero-current state and lets go once the
core conducts, and it holds VREF at AVSS until the core loop regulates, so slow ramps and
brown-outs never show the core's own settling on VREF. With EN low every block is off,
VREF is pulled to AVSS and only leakage flows.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD | supply | 2.4 V to 3.6 V |
| AVSS | supply | ground |
| EN | input, AVDD level | high enables the IP, low disables it and pulls VREF to AVSS |
| RANGE | input, AVDD level | low selects 600 mV, high selects 1000 mV |
| VREF | output | buffered reference, for a capacitive load of up to 10 pF |

EN and RANGE are static pins. Each drives one thick-oxide inverter pair, so they can be
driven from any AVDD-level logic.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 2.4 | 3.0 | 3.6 | V |
| Temperature | -40 | 27 | 105 | C |
| Load on VREF | | | 10 | pF |
| AVDD ramp at power-up (tested) | | 10 | | us from 0 V to 2.4 V |

## Electrical characteristics

Every figure is from transistors in ngspice, with every block simulated from its extracted
layout. The figures come from the clean-clone run of `.ci/run` on commit 07ec281 (`signoff
run signoff/vildualref.toml`), from the folder it writes (build/signoff/vildualref/spec),
unless the source column names another run. The corners are tt (3.0 V, 27 C), slow (ss
MOS, wcs passives and HBT, 2.4 V, -40 C) and fast (ff MOS, bcs, 3.6 V, 105 C). The worst
column gives the corner that is closest to the limit.

| Parameter | Conditions | Limit | tt | Worst | Source |
|---|---|---|---|---|---|
| VREF, 600 mV range | 3.0 V, 27 C | 594 to 606 mV | 599.92 mV |  | extracted blocks |
| VREF, 1000 mV range | 3.0 V, 27 C | 990 to 1010 mV | 999.87 mV |  | extracted blocks |
| VREF, 600 mV range | every corner | 582 to 618 mV | 599.92 mV | 595.59 mV (fast) | extracted blocks |
| VREF, 1000 mV range | every corner | 970 to 1030 mV | 999.87 mV | 992.65 mV (fast) | extracted blocks |
| Sigma of VREF, 600 / 1000 mV | 3.0 V, 27 C, 30 fixed-seed samples | at most 9 / 15 mV | 4.82 / 7.84 mV |  | extracted blocks |
| Box-method TC, 600 mV range | -40 to 105 C, at 2.4, 3.0 and 3.6 V | at most 80 ppm/C | 17.77 ppm/C | 26.08 ppm/C (fast, 3.6 V) | extracted blocks |
| Box-method TC, 1000 mV range | -40 to 105 C, at 2.4, 3.0 and 3.6 V | at most 80 ppm/C | 17.78 ppm/C | 26.08 ppm/C (fast, 3.6 V) | extracted blocks |
| PSRR at 10 kHz, 600 / 1000 mV | 10 pF load | at least 40 dB | 59.8 / 55.5 dB | 56.5 / 52.2 dB (fast) | extracted blocks |
| PSRR at 1 kHz (stretch), 600 / 1000 mV | 10 pF load | at least 55 dB | 77.6 / 73.2 dB | 59.3 / 54.9 dB (fast) | extracted blocks |
| Start-up to 1 % of final, 600 mV range | AVDD 0 to 2.4 V in 10 us, -40 and 105 C | at most 100 us after the ramp | 67.87 us | 89.05 us (slow, -40 C) | extracted blocks |
| Start-up to 1 % of final, 1000 mV range | as above | at most 100 us | 68.88 us | 90.28 us (slow, -40 C) | extracted blocks |
| Range toggle to 0.1 %, 600 to 1000 mV | 10 pF load | at most 20 us | 1.88 us | 2.10 us (slow) | extracted blocks |
| Range toggle to 0.1 %, 1000 to 600 mV | 10 pF load | at most 20 us | 2.30 us | 2.61 us (slow) | extracted blocks |
| Phase margin, core loop |  | at least 45 deg | 81.7 deg | 76.7 deg (fast) | extracted blocks |
| Phase margin, buffer, 600 / 1000 mV | 10 pF load | at least 45 deg | 78.6 / 76.9 deg | 72.3 / 71.7 deg (slow) | extracted blocks |
| AVDD current, 600 / 1000 mV | 3.0 V, 27 C | at most 64 uA | 39.02 / 38.93 uA |  | extracted blocks |
| Model against transistors, 600 mV range | -40 to 105 C, every corner | at most 2 mV | 0.018 mV | 0.020 mV (slow) | model and extracted blocks |
| Model against transistors, 1000 mV range | -40 to 105 C, every corner | at most 2 mV | 0.032 mV | 0.035 mV (slow) | model and extracted blocks |

The tt column of the TC rows is the worst of the three supplies at tt. The start-up
testbench ramps AVDD to 2.4 V at every corner. The project also holds figures of its own
that the specification does not list (the design review's cases). Among them, VREF never
rises above 603.3 mV or 1005.2 mV, neither during the AVDD start-up ramp nor after EN
rises, at any corner and at both temperature ends (slow, 105 C, is the highest), and no
start-up node falls below -0.003 V. The figures of the supply events (line step, 1 ms ramp, brown-out,
droop and the kick's release) are in the README's results table, from the same run.

## Supply current

| Mode | tt, 3.0 V, 27 C | slow, 2.4 V, -40 C | fast, 3.6 V, 105 C |
|---|---|---|---|
| Enabled, 600 mV range | 39.02 uA | 35.94 uA | 43.39 uA |
| Enabled, 1000 mV range | 38.93 uA | 35.87 uA | 42.34 uA |
| Disabled (EN low), per IP | 0.089 nA | 0.052 nA | 6.47 nA |

The enabled currents are from the vref testbench and the disabled ones from the enable
testbench, both in the sign-off run. The disabled current is leakage and is held to at most
1 uA at every corner by a project row.

## Mismatch

Each sample draws the kit's mismatch of every MOS, npn13G2, rppd and MIM device with a fixed
seed, with every block extracted, at tt.

| Run | Samples | Sigma, 600 mV | Sigma, 1000 mV | Range of samples, 600 mV | Range of samples, 1000 mV |
|---|---|---|---|---|---|
| sign-off (`signoff run`) | 30 (seeds 1 to 30) | 4.82 mV (0.80 %) | 7.84 mV (0.78 %) | | |
| `make sigma300`, on the circuit before the supply-event repairs | 300 (seeds 1 to 300) | 4.20 mV (0.70 %) | 6.90 mV (0.69 %) | 587.9 to 612.5 mV | 980.8 to 1020.2 mV |

The limit is 1.5 % of nominal (9 mV and 15 mV). doc/long_runs.md splits the spread by device
class.

## The model

model/vildualref.va is a Verilog-A model of VREF against temperature, supply and range,
compiled with OpenVAF (`make model`). Each core leg carries VBE1/R1 + eta VT ln 8/R0, the
OUT leg copies it into the string and RANGE picks the tap. The model adds the amplifier's
and the buffer's offsets, the start-up replica's base current, the OUT leg's output
conductance and a supply term. The model testbench (benches/model.py) fits these parameters
at each corner from block simulations alone (one Q1 group in an ideal PTAT loop, the rppd
ratios, the core in its own loop with IOUT held, the buffer) and then compares the model with
the whole circuit over -40 to 105 C. The largest difference is 0.035 mV (table above).

## Line regulation

The line regulation comes from the model fitted at tt. `make grid` runs it over AVDD from
2.4 V to 3.6 V in 0.1 V steps at -40 C to 105 C, both ranges, and checks it against the
transistors (extracted core) at three points of that grid. The figures below are from
`python3 benches/model_grid.py` on the model bench's tt folder of the clean-clone sign-off
run on commit 1172666, in which only the core was extracted. It was not run again with
every block extracted.

| Figure | 600 mV range | 1000 mV range |
|---|---|---|
| (VREF at 3.6 V - VREF at 2.4 V) / 1.2 V, 27 C | 0.0036 mV/V (0.0006 %/V) | 0.0060 mV/V (0.0006 %/V) |
| The same, over -40 C to 105 C | -0.067 to 0.029 mV/V | -0.112 to 0.048 mV/V |
| Largest change of VREF over 2.4 V to 3.6 V, 27 C | 0.09 mV | 0.15 mV |
| Largest change of VREF over 2.4 V to 3.6 V, any temperature | 0.19 mV (105 C) | 0.32 mV (105 C) |
| Model against transistors at 2.4 V and -40 C, 3.0 V and 27 C, 3.6 V and 105 C | -4, -3 and -21 uV | -7, -5 and -36 uV |

VREF is highest near 3.0 V, so the end-to-end slope understates the change over the supply
range, and the table gives both.

## Area

Every block is drawn. signoff's area figure of each is the box around its drawing.

| Block | Drawn (um) | Area (um2) |
|---|---|---|
| core | 291.0 x 120.0 | 34928 |
| erramp | 132.1 x 132.2 | 17468 |
| buffer | 124.5 x 61.1 | 7607 |
| startup | 203.3 x 28.9 | 5884 |
| string | 25.1 x 99.9 | 2504 |
| control | 14.6 x 13.5 | 197 |
| all six | | 68587 (0.069 mm2) |

The blocks are not yet joined in one drawing, so the IP's own outline, with its wiring
between blocks and its supply ring, is larger than their sum.

## Curves

VREF against temperature at each corner's own supply (tc testbench, every block extracted):

![VREF against temperature](curve_vref_temperature.png)

PSRR against frequency into 10 pF (psrr testbench, every block extracted):

![PSRR](curve_psrr.png)

Start-up at the slow corner and -40 C, AVDD ramped from 0 to 2.4 V in 10 us (startup
testbench, every block extracted). VREF stays at AVSS while the kick is on and the core settles,
and rises once the hold timer has run out:

![start-up](curve_startup.png)

Line step at tt and the three brown-out dips at the slow corner (linestep and brownout
testbenches, every block extracted), drawn by doc/plot_supply_events.py:

![supply events](curve_supply_events.png)

Range toggle at tt (toggle testbench, every block extracted):

![range toggle](curve_toggle.png)

VREF against AVDD at tt from the model at -40 C, 27 C and 105 C, with the three transistor
points (`make grid`, from the run on commit 1172666 with the core alone extracted):

![VREF against supply](curve_vref_supply.png)

The drawn blocks, side by side at one scale:

![drawn blocks](vildualref_blocks.png)

The curves are drawn by doc/plot_curves.py from the folders of the sign-off run named
above and of `make grid`, and the blocks by doc/plot_layout.py from their GDS.

## Not run

- The blocks are drawn but not joined in one drawing, so the wiring between blocks is an
  estimated capacitance and the IP has no outline of its own yet.
- Noise was not simulated.
- The crossings of process, supply and temperature ("Mismatch and long runs") ran on the schematic,
  not on the extracted blocks.
- The line regulation table and the curve of VREF against AVDD (`make grid`) are from the
  run on commit 1172666, with the core alone extracted, and were not made again.
- Start-up over 30 mismatch samples (`make startup30`) ran on the schematic.
- Mismatch was run at tt only.
- The AVDD current was simulated in each range and with EN low, not during a range toggle.
- The crossings, `make startup30` and `make sigma300` were last run on the circuit before
  the supply-event repairs, and were not run again.
- Two findings of the last review stay open (Design review, rows S11 and S12): a dip to 1.7 V for
  20 us at fast lifts VREF to 1054.6 mV on recovery (S11, scratch deck, no row), and the
  line-step settling at the ss, 2.4 V, 105 C crossing is 9.75 us against 10 us (S12).
