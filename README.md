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
    │ (kick,  │◄──────┤ Q1 8x, Q2 64x,  │   │            │ 600/1000 mV│
    │ replica)│  VA   │ R0, R1A, R1B,   │   │            │ taps, TGs  │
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

Every figure below is from transistors on the schematic (no block is drawn yet), made by
`signoff sim signoff/vildualref.toml BENCH --corner CORNER --samples 0` on the committed
netlists, one bench at one corner. The sigma rows come from the same command with the
30 fixed-seed samples at tt (`--samples` left out). Corners: tt is 3.0 V and 27 C; slow is
ss, 2.4 V, -40 C with wcs passives and HBT; fast is ff, 3.6 V, 105 C with bcs.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| VREF, 600 mV range (vref) | 594 to 606 mV at tt, 582 to 618 elsewhere | 599.90 mV | 601.80 mV | 596.39 mV |
| VREF, 1000 mV range (vref) | 990 to 1010 mV at tt, 970 to 1030 elsewhere | 1000.04 mV | 1003.20 mV | 994.19 mV |
| AVDD current, 600 / 1000 mV (vref) | at most 64 uA at tt | 53.59 / 53.57 uA | 49.27 / 49.25 uA | 58.38 / 58.36 uA |
| Sigma of VREF, 600 / 1000 mV, 30 samples (vref) | at most 9 / 15 mV | 7.92 / 13.00 mV | not run | not run |
| Box TC over -40 to 105 C, worst of 2.4, 3.0, 3.6 V, 600 / 1000 mV (tc) | at most 80 ppm/C | 11.68 / 11.77 | 14.34 / 14.26 | 19.67 / 19.80 |
| PSRR at 10 kHz, 600 / 1000 mV (psrr) | at least 40 dB | 69.4 / 65.0 dB | 66.6 / 62.2 dB | 59.1 / 54.6 dB |
| PSRR at 1 kHz, 600 / 1000 mV (psrr, stretch) | at least 55 dB | 76.8 / 72.4 dB | 72.4 / 68.0 dB | 60.6 / 56.2 dB |
| Start-up to 1 %, worst of -40 and 105 C, 600 / 1000 mV (startup) | at most 100 us | 14.3 / 14.3 us | 18.8 / 18.9 us | 11.3 / 11.3 us |
| Range toggle to 0.1 %, up / down (toggle) | at most 20 us | 2.57 / 2.52 us | 2.62 / 2.55 us | 2.55 / 2.50 us |
| Phase margin, core loop (stability) | at least 45 deg | 81.7 deg | 84.7 deg | 78.3 deg |
| Phase margin, buffer at 600 / 1000 mV (stability) | at least 45 deg | 73.6 / 71.9 deg | 73.4 / 72.9 deg | 69.9 / 67.7 deg |
| Model against transistors (model) | at most 2 mV | not built | not built | not built |

The stretch TC of at most 30 ppm/C at typical reads 10.69 ppm/C (600 mV) and 10.78 ppm/C
(1000 mV) at 3.0 V. The sigma figures leave less room than the plan's 1.0 % estimate
(they read 1.32 % and 1.30 % of nominal). The core is not drawn yet, so no figure here is
from an extracted layout. What is still open is listed in `signoff/pending`.

## Running it

The whole circuit at typical, printing VREF and the AVDD current in both ranges:

    make typical

The tests (pytest on the measurement code, then `signoff run` on each configuration in
`signoff/`):

    make test

One bench at one corner while working: `make sim BENCH=psrr CORNER=slow`. `make npn` sweeps
one group of eight npn13G2 at the PTAT current over temperature and prints dVBE/dT, from
which the first R1/R0 was taken.

## Tools

The flow needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
pytest, and `signoff`, the project's sign-off command. signoff runs the benches at every
corner of the locked rows and judges each figure against the specification. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level |
| benches/ | ngspice testbenches of the whole circuit; benches/block/ holds block benches run by hand |
| measure/ | the Python measurement code run after the benches (box TC, settling, loop gain) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table and the record of design failures |
