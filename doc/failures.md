# Design failures

Each failure met while building the first cut of vildualref, with its cause and fix.
All were found in ngspice runs of the schematic. The figures come from hand runs of
scratch decks of the blocks and of `signoff sim` benches made while designing; the
scratch decks are not kept, so those figures are a record, not a reproducible result.

## The start-up kick never let go

The first weak reference was a gate-grounded PMOS of 0.5 um by 100 um on AVDD. It gave
353 nA, more than the replica npn13G2 carries at the working point (about 250 nA), so
the replica never pulled SENSE down and the kick stayed on. We put the weak devices one
PMOS diode below AVDD and made them 200 um long, which brought the weak current to about
50 nA at tt. The replica now saturates at the working point, and its base current stays
under 2 nA, so it does not load VA.

## Core loop with 2 degrees of phase margin

The first core loop crossed over at 400 kHz with 2 degrees of margin. Three things
stacked up there: the pole of GATE, the NMOS mirror pole of the input stage, and a
right-half-plane zero, because the nulling resistor (26 kOhm) was below 1/gm of the
second stage. We doubled the GATE driver's source resistor to 154 kOhm, which lowers the
loop gain and the inner loop through the second-stage load, and raised the nulling
resistor to 100 kOhm. The margin is now 78 to 85 degrees at the three corners.

## Systematic offset that grew with temperature

A short second stage (10 um by 2 um) put STAGE1 0.4 V below the NMOS load's gate, and the
first stage's finite gain turned that into 0.3 mV of offset at 27 C and 0.9 mV at
105 C. At the fast corner the TC rose to 63 ppm/C. The second stage is now a copy of the
load device (40 um by 10 um), and both are moderately inverted, so STAGE1 sits within
2 mV of the load's gate and the offset is under 10 uV. The TC at the fast corner fell to
under 20 ppm/C.

## Disabled operating point failed at the slow corner

At ss, 2.4 V and -40 C the operating point with EN low did not converge, and the
transient stopped with "timestep too small". The start-up's enable switch sat in series
above the weak devices, so two nodes were held only by leakage. We removed the switch and
drove the weak devices' gates from ENB instead, so they are the switch themselves.

## Pulling the buffer's first stage up while disabled

To stop the 600 mV range overshooting on enable, we tried pulling the buffer's first
stage to AVDD while disabled. The first-stage output is the drain of an input device
whose n-well sits on the floating tail, so the drain-to-well junction was forward biased
and the disabled current rose to 121 uA. We went back to pulling it to AVSS and bound the
enable peak with a project row instead.

## Measurements lost in the benches

Netlist `.meas` lines that referred to other measures failed to parse, and control
`meas` results taken in one analysis were gone after the next analysis replaced the
plot. The benches now measure with control `meas` right after each analysis, and print
each figure before the next analysis runs.
