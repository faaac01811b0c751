# vildualref

vildualref is a dual-range sub-1 V bandgap reference for the analog domain of a
microcontroller on IHP SG13G2. A current-mode (Banba) core adds a CTAT current
(VBE/R1) and a PTAT current (VT ln 8/R0), a mirrored copy of that current flows into an
rppd string, and the RANGE pin picks its 600 mV or 1000 mV tap. A two-stage buffer
drives the tap onto VREF, which is loaded by 10 pF. The IP runs from AVDD = 2.4 V to
3.6 V at -40 C to 105 C, needs no outside bias and is untrimmed. Every MOS is a
thick-oxide sg13_hv device.

```
  AVDD ──┬──────────────┬───────────────────┬──────────────────┐
         │              │                   │                  │
    ┌────┴────┐  GATE ┌─┴───────────────┐   │ IOUT       ┌─────┴──────┐
    │ startup ├──────►│ core            ├───┼───────────►│ string     │
    │ (kick,  │◄──────┤ Q1 16x, Q2 128x,│   │            │ 600/1000 mV│
    │ hold)   │  VA   │ R0, R1A, R1B,   │   │            │ taps, TGs  │
    └─────────┘       │ legs A B OUT,   │   │            └─────┬──────┘
                      │ amp input pair  │   │                  │ SEL
  EN ──┐              └──┬─────────▲────┘   │            ┌─────▼──────┐
 RANGE─┤         STAGE1  │         │ GATE   └───────────►│ buffer     ├──► VREF
  ┌────┴────┐         ┌──▼─────────┴────┐        GATE    │ two-stage  │    10 pF
  │ control │         │ erramp: tail,   │                └────────────┘
  └─────────┘         │ 2nd stage, Cc,  │
   EN/ENB, RNG/RNGB   │ GATE driver     │
                      └─────────────────┘
```

## Results

Every figure below is from the clean-clone run of `.ci/run` on commit 07ec281 (`signoff run
signoff/vildualref.toml`, SIGNOFF PASS for the specification's rows), read from the
folder it writes, build/signoff/vildualref/spec (table.md and values.csv). Every block is
simulated from its extracted layout. The column "tt, core alone" repeats the typical
figures of the clean-clone run on commit 1172666, in which only the core was extracted and
the other blocks were schematics. The corners are tt (3.0 V, 27 C), slow (ss MOS, wcs
passives and HBT, 2.4 V, -40 C) and fast (ff MOS, bcs, 3.6 V, 105 C); rows with an `at`
key run at more supplies or temperatures at each corner, and each cell gives the worst of
them. The AVDD current at slow and fast is read from the vref runs of the same folder; its
row is held at tt only. Rows marked "project" are the project's own and not the
specification's.

| Figure | Limit | tt, core alone | tt | slow | fast |
|---|---|---|---|---|---|
| VREF, 600 mV range (mV) | 594 to 606 at tt, 582 to 618 elsewhere | 599.87 | 599.92 | 602.58 | 595.59 |
| VREF, 1000 mV range (mV) | 990 to 1010 at tt, 970 to 1030 elsewhere | 999.90 | 999.87 | 1004.29 | 992.65 |
| AVDD current, 600 / 1000 mV (uA) | at most 64 at tt | 39.60 / 38.93 | 39.02 / 38.93 | 35.94 / 35.87 | 43.39 / 42.34 |
| AVDD current with EN low, 600 / 1000 mV (nA) | at most 1000 (project) | 0.0434 / 0.0434 | 0.089 / 0.088 | 0.052 / 0.051 | 6.467 / 6.465 |
| Sigma of VREF, 600 / 1000 mV, 30 samples (mV) | at most 9 / 15 | 4.41 / 7.21 | 4.82 / 7.84 |  |  |
| Box TC, worst of 2.4, 3.0 and 3.6 V, 600 / 1000 mV (ppm/C) | at most 80 | 15.40 / 15.50 | 17.77 / 17.78 | 8.76 / 8.76 | 26.08 / 26.08 |
| PSRR at 10 kHz, 600 / 1000 mV (dB) | at least 40 | 59.8 / 55.5 | 59.8 / 55.5 | 57.4 / 53.1 | 56.5 / 52.2 |
| PSRR at 1 kHz, 600 / 1000 mV (dB, stretch) | at least 55 | 77.6 / 73.2 | 77.6 / 73.2 | 73.1 / 68.7 | 59.3 / 54.9 |
| Start-up to 1 %, worst of -40 and 105 C, 600 / 1000 mV (us) | at most 100 | 63.2 / 64.2 | 67.9 / 68.9 | 89.0 / 90.3 | 52.2 / 53.1 |
| Range toggle to 0.1 %, up / down (us) | at most 20 | 1.82 / 2.29 | 1.88 / 2.30 | 2.10 / 2.61 | 1.46 / 1.96 |
| Phase margin, core loop (deg) | at least 45 | 81.8 | 81.7 | 86.3 | 76.7 |
| Gain margin, core loop (dB) | at least 10 (project) | 12.8 | 12.3 | 11.5 | 12.4 |
| Phase margin, buffer at 600 / 1000 mV (deg) | at least 45 | 79.0 / 77.3 | 78.6 / 76.9 | 72.3 / 71.7 | 78.1 / 76.1 |
| Highest VREF in start-up, 600 / 1000 mV (mV) | at most 630 / 1050 (project) | 599.6 / 1000.6 | 600.6 / 1000.9 | 602.8 / 1004.8 | 600.5 / 1001.1 |
| Lowest start-up node, 600 / 1000 mV (V) | at least -0.3 (project) | -0.009 (either) | -0.003 / -0.003 | -0.003 / -0.003 | -0.003 / -0.003 |
| Line step, 600 / 1000 mV (% of nominal) | at most 3 (project) | 1.66 / 1.52 | 2.01 / 1.82 | 2.27 / 2.08 | 2.18 / 1.99 |
| Line step settling to 0.1 %, 600 / 1000 mV (us) | at most 10 (project) | 6.8 / 6.8 | 7.2 / 7.2 | 8.0 / 8.0 | 6.4 / 6.4 |
| Highest VREF on a 1 ms ramp, 600 / 1000 mV (mV) | at most 630 / 1050 (project) | 605.4 / 1001.1 | 619.4 / 1003.9 | 628.4 / 1012.6 | 616.7 / 1002.3 |
| Settling after a 1 ms ramp, 600 / 1000 mV (us) | at most 100 (project) | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| Highest VREF after a brown-out, 600 / 1000 mV (mV) | at most 630 / 1050 (project) | 599.9 / 999.9 | 600.0 / 1000.5 | 602.6 / 1004.3 | 604.6 / 998.8 |
| Recovery after a brown-out to 1 %, 600 / 1000 mV (us) | at most 100 (project) | 48.9 / 49.8 | 50.5 / 51.6 | 67.4 / 68.6 | 50.5 / 51.2 |
| Droop after half the final VREF, 600 / 1000 mV (%) | at most 2 (project) | 0.39 / 0.56 | 0.63 / 0.52 | 0.45 / 0.32 | 1.00 / 0.86 |
| VA - VB at the kick's release after EN, 600 / 1000 mV (mV) | at least 15 (project) | 20.9 / 20.9 | 20.2 / 20.2 | 23.1 / 23.1 | 15.7 / 15.7 |
| Model against transistors, -40 to 105 C, 600 / 1000 mV (mV) | at most 2 | 0.021 / 0.036 | 0.018 / 0.032 | 0.020 / 0.035 | 0.014 / 0.025 |

The stretch row PSRR at 1 kHz is missed at fast in the 1000 mV range (54.9 dB against
55 dB); stretch rows gate nothing. The stretch TC at typical (at most 30 ppm/C) reads 16.33
ppm/C in both ranges at tt. The sigma figures are 0.80 % and 0.78 % of nominal. The tc
testbench now steps 10 C instead of 5 C, so the TC columns are not a like-for-like
comparison. Settling after the 1 ms ramp reads 0 us at every corner because VREF is
already within 1 % of its final level when the ramp ends.

Drawing the other blocks moved three rows most. The line step grew with the drawn wiring
on GATE until the feed-forward MIM was resized (Design failures, "Line step with every
block drawn"). The start-up is 7 us slower at slow and -40 C, with the drawn start-up's
wiring and with xmw4 now 17 um long, which keeps the kick's release split above 15 mV
(15.7 mV at fast and -40 C). The highest VREF on the 1 ms ramp at slow
and 105 C rose to 628.4 mV against 630 mV, which is the row with the least margin now
(Design review, row L10). No schematic-only run and no 300-sample run was made of this
version; "Mismatch and long runs" holds those of the earlier circuit. What is still open
is listed in `signoff/pending`.

## Supply events

The start-up holds VREF at AVSS until the core regulates. It kicks GATE until a replica
npn13G2 on VA carries a little under half the weak current, and a latch then keeps the
kick off once SENSE has stayed low for about 10 us. A timer (TMR, 0.73 pF charged from a copy of GATE's
current) restarts while the kick is on, while the core loop is out of regulation and while
EN is low, and HOLD shorts VREF to AVSS until it has run out. The loop is out of regulation
when UNREG, a scaled copy of the amplifier's second stage, sees STAGE1 fall well below its
working level, as it does whenever the supply is too low for the GATE driver (below 1.8 to
2.0 V, depending on the corner). So a slow ramp or a brown-out keeps VREF at AVSS until the
core has settled, and the core's own overshoot never reaches VREF. On supply edges, a
0.41 pF capacitor from AVDD to the GATE driver's source takes out of the driver the current
that GATE's capacitance to nodes that do not follow AVDD draws (AVSS, VA, VB, IOUT, and in
the drawn blocks TAIL, STAGE2 and the start-up's KOFF and WEAK), so the mirror legs keep
their current.

Three testbenches and two of the older ones check VREF through supply events. Each holds
one copy of the IP in each range, with EN tied to AVDD through 1 kOhm and 10 pF on VREF,
writes its traces with wrdata, and a `python3 -m measure` command prints the figures. The
rows are the project's own, at the end of `signoff/vildualref.toml`.

| Testbench | Stimulus | Figures, each range | Bound |
|---|---|---|---|
| linestep | AVDD 2.4 V to 3.6 V at 150 us and back at 250 us, 1 us edges | largest move of VREF from its settled level (% of nominal), settling to 0.1 % (us), and the largest move of GATE - AVDD during the edges (mV, printed only) | 3 %, 10 us |
| ramp | AVDD 0 to 2.4 V in 1 ms, run to 1.2 ms, at -40 C and 105 C | highest VREF (mV), settling to 1 % after the ramp ends (us) | 630 / 1050 mV, 100 us |
| brownout | AVDD up to the corner's supply in 10 us, then dips to 1.0 V for 20 us at 150 us, to 0.3 V for 50 us at 330 us and to 1.6 V for 8 us at 540 us, 1 us edges | highest VREF from each recovery edge on (mV), settling to 1 % after it (us), the worst dip | 630 / 1050 mV, 100 us |
| startup | as in the start-up rows | largest fall of VREF after it first reaches half its final level (% of final) | 2 % |
| enable | EN rises at 1 us and at 200 us | VA - VB where SENSE falls through 0.4 V for the last time after each rising edge, the lower of the two (mV) | at least 15 mV |

An event's window runs from its edge to the next event or to the end of the run, and its
settled level is VREF at the end of that window. Settling is counted from the end of the
edge. A core that has stopped there (less than 20 mV across R0) reads the whole window,
which is why the brown-out and ramp windows are at least 150 us long. The brownout
testbench also writes SENSE and HOLD for both copies, to show what was re-armed by each
dip. `python3 doc/plot_supply_events.py` draws the line step and the brown-out from a
sign-off run's folders into doc/curve_supply_events.png, here from the clean-clone run named
in the results section:

![line step and brown-out](doc/curve_supply_events.png)

## Supply current

| Block | AVDD current at tt (uA) | What draws it |
|---|---|---|
| vildualref_core | 14.92 | legs A, B and OUT, 4.8 uA each |
| vildualref_erramp | 12.95 | tail 4.8, second stage 2.4, GATE diode 5.1 |
| vildualref_buffer | 10.85 (600 mV), 10.84 (1000 mV) | output source 7.6, tail 1.6, own bias 1.6 |
| vildualref_startup | 0.29 | weak reference, replica, and the copies for the latch, timer and regulation sense |
| vildualref_control | under 0.001 | leakage |
| Total | 39.02 (600 mV), 38.93 (1000 mV) | limit 64 |

The figures are from the current testbench (`signoff sim signoff/vildualref.toml current
--corner tt --samples 0`, every block extracted), which wires the leaves as the top level
does with a 0 V source in each block's supply. They are taken 130 to 150 us after EN rises
in the 600 mV range and 230 to 250 us in the 1000 mV range, once the hold timer has run
out. Earlier, read at 100 to 120 us, the start-up still drew 0.86 uA, because TMR was then
climbing through the HOLD inverter's weak PMOS. The GATE diode can't be cut, because the
supply-edge repair depends on its current.

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD | supply | 2.4 V to 3.6 V |
| AVSS | supply | ground |
| EN | input, AVDD level | high enables the IP; low pulls VREF to AVSS and leaves only leakage |
| RANGE | input, AVDD level | low selects 600 mV, high selects 1000 mV |
| VREF | output | buffered reference, for a load of 10 pF |

## The drawn blocks

Every block is drawn by a short klayout.db script of its own in layout/, with the kit's
PCells and the shapes, cuts, vias, ties and labels of one small module
(layout/primitives.py). `make layout` writes build/gds/. Each block has a configuration of
kind analog (signoff/vildualref_BLOCK.toml, with the corners of
signoff/blocks.corners.toml) that requires zero DRC errors and an LVS match, and holds the
block to a row of its own on a short testbench in which the other blocks are schematics.
In signoff/vildualref.toml every block has its layout, so every testbench of the
specification simulates the extracted blocks. The estimated wire loads of the top level
stay on the nets between blocks until the blocks are joined in one drawing.

![drawn blocks](doc/vildualref_blocks.png)

| Block | Drawn (um) | Area (um2, signoff) | Matching | Row on the block alone (configuration) |
|---|---|---|---|---|
| core | 291.0 x 120.0 | 34928 | npn array, resistor row, mirror legs, input pair and NMOS load (below) | PTAT share of the core's output (vildualref_core) |
| erramp | 132.1 x 132.2 | 17468 | second stage drawn as a copy of the core's NMOS load unit (two 15 um by 30 um fingers on one source strip, gates joined on top) in the same orientation, dummies at both ends; tail, GATE diode and second-stage load interleaved on one PMOS row of 10 um by 4 um fingers with end dummies; Miller MIM as two 80 um by 40 um halves; Rz and the driver's source resistor as straight rppd units (5 of 77 um, 8 of 75 um) | phase and gain margin of the core loop (vildualref_erramp) |
| buffer | 124.5 x 61.1 | 7607 | input pair ABBABAAB in its own n-well on tail, dummies at both ends; mirror load dummy, A, B, dummy; one row of 23 equal 5 um by 2 um fingers on PBIAS for its bias, the tail, the output source and the precharge source; driver as 14 equal fingers with end dummies; 4 pF Miller MIM; Rz as four 34.25 um rppd units | systematic offset at both taps (vildualref_buffer) |
| string | 25.1 x 99.9 | 2504 | ten 77.98 um rppd units, upper and lower parts interleaved 4 : 6 about the middle (DLULULLULULD), dummies at both ends; the two transmission gates above, the PMOS pair in one n-well on IOUT | tap ratio V(SEL) / V(IOUT) in each range (vildualref_string) |
| startup | 203.3 x 28.9 | 5884 | every long device one straight gate of the schematic's length (xmw1 200 um); xmwd, xmw4 and xmw5 side by side between dummies; the two replica npn13G2 from the kit's cell side by side on the bottom edge; the SENSE devices of both rows together | VA - VB at the kick's release after EN (vildualref_startup) |
| control | 14.6 x 13.5 | 197 | four inverters at the schematic's lengths, no matched pair | decode levels at 2.4 V (vildualref_control) |
| all six | | 68587 | | |

Each block's own row, from the same clean-clone run (build/signoff/vildualref_BLOCK/spec),
with the other blocks as schematics:

| Block | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| core | PTAT share of the core's output (V(IOUT) - V(VB)) / (kT/q) | 15.95 to 17.05 | 16.463 | 16.275 | 16.669 |
| erramp | Phase margin, core loop (deg) | at least 45 | 81.7 | 86.3 | 76.7 |
| erramp | Gain margin, core loop (dB) | at least 10 | 12.4 | 11.6 | 12.5 |
| buffer | Systematic offset, 600 mV range (uV) | -1500 to 1500 | 2.44 | 2.70 | 2.46 |
| buffer | Systematic offset, 1000 mV range (uV) | -1500 to 1500 | 0.72 | 1.27 | 0.33 |
| string | V(SEL) / V(IOUT), 600 mV range | 0.599 to 0.601 | 0.60000 | 0.60000 | 0.60000 |
| string | V(SEL) / V(IOUT), 1000 mV range | 0.999 to 1.001 | 1.00000 | 1.00000 | 1.00000 |
| startup | VA - VB at the kick's release after EN, worst of -40 and 105 C (mV) | at least 15 | 20.2 | 23.1 | 15.7 |
| control | Sum of the four outputs' distances from their rails, worst state, at 2.4 V (uV) | at most 10000 | 0.019 | 0.013 | 0.450 |

The core's groups:

| Group | Matching |
|---|---|
| npn13G2 | 3 by 3 common centroid of groups of 16 (Q1 the centre group, Q2 the eight outer ones) in a ring of dummy npn13G2 |
| rppd | 66 equal straight segments (w = 1 um, l = 25.9 um) on one row, two dummies at each end and one in the middle: ABABABABABABABAB RR BABABABABABABAB D ABABABABABABABA RR ABABABABABABABAB. The right half is the left one mirrored with R1A and R1B exchanged, so the centroids of R1A, R1B and R0 fall on the middle dummy and R1A and R1B have the same spread |
| mirror legs | 20 um fingers, L = 8 um, on one row in the order ABOOABOBBAAOAOB so that the three centroids coincide, dummies at both ends. The drains run down on Metal1 to Metal2 buses under the row, each the row's full length, with an AVDD bus nearest the gates; no wire crosses the gates, and the VA and VB trunks end on their buses |
| input pair | common centroid with equal spread (ABBABAAB) in its own n-well on TAIL, shorted dummies at both ends; its Metal2 buses cross every finger |
| NMOS load | four diffusions: dummy, B A, A B, dummy. The drains of A and of B are the outer strips of the middle two, so STAGE1 and LOADG carry the same drain area, and no dummy shares a strip with a load |

Every MOS finger runs the same way, so a tilted implant shifts matched devices alike.
GATE stays on the Metal1 strap that joins the mirror's gate heads, between the ends of the
source and drain strips and the AVDD tie. In the extracted core, GATE has 519 fF to AVDD,
9.1 to 9.3 fF to each leg's drain and 2.8 fF to AVSS. The repetitive device lists of the
core (144 npn13G2 and 66 resistor segments) and of the other blocks' resistor units follow
the drawing one line per device.

Two of the kit's rules are also measured by our own script, `make rules`
(measure/rules.py, klayout.db), which CI runs on every drawn block. Its figures:

| Rule | Limit | core | erramp | buffer | string | startup | control |
|---|---|---|---|---|---|---|---|
| LU.b, farthest point of an N+ area outside a well from a substrate tie (um) | at most 20 | 9.71 | 9.71 | 5.62 | 7.32 | 3.92 | 3.0 |
| Space beside Metal1 wider than 0.3 um, run above 1 um (um) | at least 0.22 | 0.23 | 0.7 | 0.48 | 0.8 | 0.98 | none within 2.2 |
| Space beside Metal2 wider than 0.39 um, run above 1 um (um) | at least 0.24 | 0.24 | 0.3 | 0.3 | 0.4 | 0.255 | none within 2.4 |
| Space beside Metal3 to Metal5 wider than 0.39 um, run above 1 um (um) | at least 0.24 | 1.0 | 1.0 | 0.6 | 0.4 | 1.0 | none drawn |

No line of Metal1 to Metal5 is both wider and longer than 10 um beside another closer
than 0.6 um, and TopMetal2 is not drawn. The script found the Metal1 straps of the core's
npn diodes 0.20 um from the 0.7 um emitter strip of each device, in a layout that had
passed signoff's DRC run of the kit's deck. The straps were moved out to 0.23 um.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project; the
layouts are drawn again there and one row is run. Every one is now a patch on a block's
layout script, because every block is simulated from its layout.

| Fault | Patch | Row that catches it (configuration) |
|---|---|---|
| swapped_amplifier_inputs | core: the input pair's gates strapped the wrong way round | vref_600 (vildualref) |
| seven_q2_groups | core: one Q2 group drawn as dummies, so N = 7 against the model's 8 | model_600 (vildualref) |
| open_q2_group | core: one Q2 group's emitters left unconnected | ptat_share (vildualref_core) |
| swapped_range_decode | control: RNG and RNGB labelled on each other's inverter | vref_600 (vildualref) |
| tail_pulled_up | erramp: the EN pull-up's drain on TAIL instead of GATE | idd_disabled_600 (vildualref) |
| undegenerated_driver | erramp: DRVS taken two Rdeg units above AVSS instead of eight | pm_core (vildualref) |
| unconnected_regulation_sense | startup: the timer restart's gate on AVSS instead of UNREG | brownout_peak_600 (vildualref) |
| tap_one_unit_low | string: one upper unit drawn as a lower one, tap ratio 0.7 | tap_ratio (vildualref_string) |

## Running it

The whole circuit at typical, printing VREF and the AVDD current in both ranges:

    make typical

The tests (the layouts and the model are built first, then pytest on the measurement code,
the rule script and `signoff run` on each configuration in `signoff/` run side by side; the
blocks' own configurations run one after another beside the main one):

    make test

One bench at one corner while working: `make sim BENCH=psrr CORNER=slow`. `make model`
compiles the Verilog-A model with OpenVAF into build/model/vildualref.osdi, and `make rules`
measures the two kit rules on every drawn block.

The long runs are make targets that CI does not run, recorded in doc/long_runs.md:
`make mismatch` (sigma of VREF with one device class drawn at a time), `make sigma300`
(300 samples at tt), `make startup30` (30 samples of the start-up at slow and -40 C and
at fast and 105 C), `make crossings` (the crossings of process, supply and temperature) and
`make grid` (VREF over supply and temperature from the model, with three transistor points).

## Tools

The flow needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Python 3
with pytest, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, and `signoff`, the
project's sign-off command. The datasheet's plots need matplotlib, which CI does not use.
signoff runs the benches at every corner of the locked rows and judges each figure against
the specification. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level |
| benches/ | ngspice testbenches of the whole circuit, of the core and of each drawn block's own row, and the model testbench; benches/block/ holds the block decks that the model testbench runs |
| layout/ | the klayout.db script of each block and the module of drawing primitives they share |
| model/ | the Verilog-A model of VREF |
| sweeps/ | signoff configurations of the long runs, outside CI |
| measure/ | the Python measurement code run after the benches (box TC, settling, supply events, loop gain, the model's fit and error, the kit-rule script) |
| signoff/ | the main sign-off configuration with the locked limits, one configuration for each drawn block with their shared corners, and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the record of design failures, the long runs, and the plots with the scripts that draw them |
