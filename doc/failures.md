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

## Mismatch above the plan's estimate

The first circuit read a sigma of 7.92 mV (600 mV range) and 13.00 mV (1000 mV range) over
30 samples at tt, against a plan of about 1.0 % of nominal. Drawing one device class at a
time (`make mismatch`) showed that the MOS devices held the excess (0.89 % against about
0.5 % in the plan), and that the error amplifier's NMOS load alone gave 4.96 mV. The load
was 40 um by 10 um in moderate inversion, so its gm was above the input pair's and its
threshold mismatch reached the input almost unscaled. The figures are in doc/long_runs.md.

## Input pair in triode at the fast corner

The first resize made the amplifier's load 10 um by 40 um to lower its gm. At ff, 3.6 V
and 105 C its VGS rose to 1.0 V while VA fell to 0.49 V, so the pair's drains sat 0.09 V
below TAIL. The core loop's DC gain fell to 48 dB at the fast corner, and at tt VREF
dropped 1.1 mV between 80 C and 100 C, which held the TC at 26 ppm/C. The load is now 30 um by 30 um (W/L
of 1), which keeps its VGS near 0.8 V at the fast corner and its gm below the pair's.

## Core loop margin after the resize

The mirror legs went from 400 um2 to 1600 um2 each to halve their mismatch. GATE then
carried about three times the gate capacitance, and the larger input pair raised the
crossover from 140 kHz to 240 kHz. The core loop read 32.6 degrees and 4.6 dB of gain margin
at tt. We raised the Miller capacitor from 2.4 pF to 9.6 pF, which brings the crossover to
about 60 kHz. The nulling resistor was tried at 60, 100, 200 and 300 kOhm; 100 kOhm gave the
best gain margin (13.8 to 14.4 dB), because a larger one leaves a zero that flattens the
loop gain just above crossover.

## Kick held on at 3.6 V after doubling the npn groups

With 16 npn13G2 in Q1, each device carries half the current it did, and so does the
single replica in the start-up. At tt, 3.6 V and -40 C the weak current exceeded what the
replica could carry, the kick stayed partly on, and the TC sweep read 258 ppm/C at 3.6 V.
The replica is now two npn13G2, so it again matches one eighth of Q1.

## TC sweep failing at its first point

After the resize, the tc bench at tt and 3.0 V stopped with "timestep too small" at -40 C,
the first point of the temperature sweep, which ngspice solves from scratch. A 1 TOhm shunt
on every node (`.options rshunt=1e12` in the tc bench only) lets that point converge. It
carries 1 pA at 1 V, far below the start-up's 50 nA, and the measurement still refuses a
sweep in which the core is off at any point.

## Stability operating point at the fast corner

With the drawn core, the stability testbench (two copies of the IP) spent 17 minutes in
gmin stepping at ff, 3.6 V and 105 C before it found its operating point, close to
signoff's time limit under load. The same 1 TOhm shunt as in the tc testbench brings the
run to 89 s, and every printed figure agreed with the slow run to four digits.

## Start-up repairs

The start-up's weak branch went below ground on every AVDD ramp and EN edge, because the
channel charge of its two 200 um PMOS devices came out of WEAK and SENSE, which nothing
sources. VREF overshot to 734 mV on enable in the 600 mV range, because the buffer's first
stage and VREF both started at AVSS. These attempts failed before the fixes in the review
table (RV2, RV3):

- A weaker kick (its NMOS 40 um long instead of 10 um) left the ramp peak at 598 mV, but
  the release split fell to 11.9 mV, and enable at the fast corner still peaked at 739 mV.
- A kick limited to 40 times the weak current left the core in its diodes-off state at the
  slow corner (VA = VB = 0.132 V, VREF 79 mV at 300 us). The kick must take the legs to
  about 60 % of their current before Q1 conducts.
- 1 pF on AVDDW against the edge spikes either slowed the weak reference (release at 34 to
  45 us) or, returned to AVSS, copied its 240 nA charging current into SENSE, so the kick
  stayed on during the ramp and VREF peaked at 637.5 mV.
- Moving the enable switch to the long device's drain without pulling AVDDW up left AVDDW
  and WSW to leakage, and the disabled operating point failed at -40 C again.
- A 1 um by 0.6 um switch with no capacitor on its drain pulled WSW to -0.34 V on EN falling.

These were scratch runs on the schematic core, and their decks are not kept.

## Replica release after doubling the npn groups

A second reading of the repaired start-up found that two replica devices carry only 1.6
times the weak current at ff, 3.6 V and -40 C, where the weak current is highest. On EN
rising there the kick stayed partly on until 21.6 us and let go with VA - VB at 9.9 mV
(schematic, scratch deck). Four replica devices fixed that case, but on the extracted
core they slowed every start-up (59 us at slow and -40 C, 56 us at tt and -40 C, against
31 us and 24 us with two), because the kick then lets go at a quarter of the working
current. We kept two devices and left the finding open in the review table (F1).

## Transient benches held to their print step

With the drawn core and the start-up hold, one run of the enable testbench (two copies of
the IP over 320 us) took about 22 minutes with eight runs sharing the machine, and the
runs at 105 C on the tt and ss models passed 33 minutes, beyond signoff's 30-minute limit,
in the clean-clone CI run. The cause was the deck, not the circuit. ngspice takes the
print step as the largest time step when none is given, so `.tran 10n 320u` forced at
least 32000 steps whatever the waveform did. At tt, alone on the machine, that run took
12.5 minutes, 6.8 minutes with a 20 ns step, and 1 minute with the step left to the
truncation error up to 1 us, with the same VREF peak (599.91 and 999.96 mV) and disabled
current (0.093 nA). A 100 ns print step with no separate maximum failed with "timestep
too small" at 7.6 us in a Q2 device, so the benches give the maximum step as the fourth
argument: 1 us for vref and enable, 100 ns for startup and toggle, whose settling times
are interpolated between time points. The enable peak rows are judged at both
temperature ends again.

With the larger steps, 9 of the 30 mismatch samples of the vref bench stopped with
"timestep too small" in a Q1 or Q2 device near the kick's release (7.6 us or 16.5 us). A
250 ns maximum step still lost 2 of those 9, while a truncation-error tolerance of 1 instead
of ngspice's 7 passed all 9, so the project's simulation options carry trtol=1. That setting
then stalled the enable bench in the cold runs (slow, and fast at -40 C), 3 ns into the
second rising edge of EN, where the default tolerance had passed all nine runs. Removing the
dummy npn13G2 devices, a larger gmin or a shunt on every node did not help there, and a
50 ns edge did. The enable deck keeps the default tolerance. With it, the planted fault
tail_pulled_up stalled at tt 22 us after the same edge, so it was not caught. The default
tolerance with a 200 ns maximum step passed all nine enable runs and the fault's three,
and the enable deck uses it. These are numerical
properties of the npn13G2 model with self-heating at zero current and -40 C, and we found
no setting that is robust on its own, so each bench is held to the one that passes every
run of the sign-off.

## Faulted core loop stalled the operating point

The planted fault undegenerated_driver was not caught in the CI run, because the stability
testbench at tt ran past 30 minutes under it. Gmin and source stepping failed on the
faulted loop, and ngspice's transient operating point then stalled. Nodesets on the
core's nodes near the running state (VA, VB, VQ2, GATE, TAIL, STAGE1 and the load's gate)
let the faulted circuit solve in 94 s, and pm_core reads -82 deg there. The design's own
figures did not move (pm_core 74.57 deg at fast, as before).

## npn straps too close to the emitter strips

The first drawing tied each npn13G2's base to its collector with two Metal1 straps 0.20 um
from the device's 0.7 um emitter strip over a 1.555 um run. Both lines are wider than
0.3 um, so the space must be at least 0.22 um. signoff's DRC run of the kit's deck passed
it, and the project's own rule script (`make rules`) found it at all 144 working devices. The
straps now start 0.58 um from the device centre, 0.23 um from the emitter strip, and the
core is clean in DRC and LVS again.

## Supply detector threshold spread over the corners

The first repair for brown-outs was a supply detector, a stack of a PMOS diode and two
NMOS diodes whose current beats a long PMOS pull-up above the trip voltage. Swept slowly
from 0 to 3.6 V on its own (scratch decks, not kept), it tripped at 1.90 V at tt, 2.41 V
at slow and -40 C, 1.59 V at ss and 105 C and 2.04 V at ff and -40 C. That is above the
lowest working supply at slow, where the IP would never have let go of its hold. Changing
the device lengths and the sense ratio moved every corner together (1.43 to 2.55 V, or a
detector that read "supply good" near 0.2 V), because three threshold voltages fall by
about 0.8 V over the temperature range. Meanwhile 1 ms ramps showed that the core itself
regulates from 1.78 V (fast) to 1.98 V (slow), because the GATE driver needs its source
resistor's drop plus one VGS. So the hold now watches that directly: a scaled copy of the
core amplifier's second stage (UNREG) restarts the hold timer whenever STAGE1 falls out of
its working range. No supply threshold is drawn.

## Latched kick let the core fall back

With a latch that closed as soon as SENSE fell through its inverter's threshold, the first
kick at tt let go at 12 us with the core at 28 % of its current and VA - VB at -9.5 mV, and
the core decayed back to zero. It started only 35 us later, when the latch leaked away.
KOFF now charges from a 24 nA copy of the core's current into 0.34 pF, so the latch closes
about 10 us after SENSE has fallen, and until then the kick lets go gradually as it did
before.

## Kick armed while disabled

To keep the latch open at enable, SENSE was held at AVDD while disabled and the kick had a
switch on EN in series. The kick then pulled GATE down at full strength on the EN edge, and
the enable testbench at the fast corner and 105 C stopped 3 ns after it with "timestep too
small" in a core npn13G2. SENSE is pulled to AVSS while disabled again, as before. The
latch needs no help at enable, because its inverter is fed from a copy of GATE's current,
which is zero while the core is off.

## Kick let go too early at 3.6 V and -40 C

At ff, 3.6 V and -40 C the weak current is about three times its typical value, and the
kick let go with VA - VB at 9.5 mV (enable testbench), under the 15 mV the release rows ask
for. The SENSE pull-up is now half the weak current (2 um by 16 um against the 2 um by
8 um diode). VA - VB at release is then 19.1 mV there (enable testbench, fast, -40 C) and
24.3 mV at slow.

## Hold released slowly, then too sharply

The first hold timer drove the buffer's hold switches from a single weak inverter on TMR,
so HOLD fell over about 5 us, and with the first buffer VREF rose through a half-open
switch to 647 mV in the 600 mV range (startup scratch deck at tt). Two more inverters
squared HOLD up, but with them no operating point of the whole circuit converged: gmin
and source stepping failed, and the transient operating point stopped with "timestep too
small", so the tc, psrr and stability testbenches gave no figure at any corner. The single
inverter is back. With the buffer on its own bias and a 69 kOhm nulling resistor, VREF
comes out of the hold without the slow-release overshoot (597.7 mV against 595.6 mV final
at fast, startup scratch deck).

## Buffer overshoot after the hold

With the buffer on its own bias (46 kOhm nulling resistor), VREF overshot by 2.7 % when the
hold let go at fast and 105 C (611 mV against 595.6 mV), so the start-up droop row failed
there and at tt and 105 C (2.1 %). VREF slews up at the tail's rate into the Miller
capacitor and arrives with the loop's ramp lag of about 90 mV, and the loop's ringing on
that lag made the overshoot. A 69 kOhm nulling resistor puts the zero near 0.6 MHz, under
the output pole, and the overshoot fell to 0.35 % (startup scratch deck at fast, 105 C).

## Regulation sense let go too early at the fast corner

With the regulation sense at a sixteenth of the second stage's current, UNREG fell with
STAGE1 still 230 mV below its working level on a 1 ms ramp at fast, the timer ran out with
IOUT 1.4 % high, and VREF peaked at 1038 mV. At a fifth of that current, and with a
0.73 pF timer charged by 16 nA, VREF peaks at 1017 mV there.

## Line step, first attempt

Moving the buffer's bias devices off GATE and shielding GATE's wiring in the core cut the
line step only from +7.6 / -8.1 % to +6.4 / -6.9 % at tt (scratch deck, extracted core),
against the 3 % aim. The mirror legs themselves carry most of GATE's overlap capacitance
to nodes that do not follow AVDD. The second attempt, the feed-forward capacitor from AVDD
to the GATE driver's source, brought it to 1.5 to 1.8 %. With 0.38 pF the leg current was
right but VREF still moved 2.3 % through IOUT's own junction to the n-well, and 0.29 pF
leaves GATE slightly over-compensated, which covers that.

## Temperature sweep of the whole circuit does not converge

Since the start-up gained its latch and timer, the tc testbench's DC sweep settled at some
corners in a state that a transient never reaches: the timer half charged with the hold
closed (VREF near 9 mV with the core running), or the core's zero state. We tried nodesets
at the running state, a 100 GOhm and a 10 GOhm node shunt, a gmin of 10 pS, a weaker SENSE
restart of the timer, a 2 nA leak on TMR, removing the latch, and starting the sweep at
-45 C and dropping that point. Each fixed some supplies and broke others.

Cause, found in the run logs and a scratch copy of the tt, 3.6 V run: where Newton
iteration, gmin stepping and source stepping fail, ngspice falls back to a transient
operating point of 10 us by default, and takes the state reached then as the operating
point. 10 us is less than the hold timer needs (25 to 40 us), hence the half-charged
timer. With that fallback lengthened to 300 us, the first point came out right, but 5 C
later the sweep solved the point afresh and settled on a state 0.9 % low (594.6 against
599.9 mV at -35 C, with VA = VB and a delta-VBE 1.15 mV smaller), and went on from it;
a transient operating point at -35 C gives 599.9 mV. Why a fresh solve finds that state
was not found.

Second attempt: one transient operating point a temperature (`optran 0 0 0 STEP 150u 0`,
a power-up at that temperature with the supply there from the start). At every corner and
supply, some temperatures stopped with "timestep too small": the node voltages turned NaN
after a singular matrix at one of the 53 row-end dummy npn13G2 of the drawn core, whose
terminals are all on AVSS. That happened with steps of 500, 200 and 100 ns (1 to 9
temperatures of 60 a run with 100 ns).

Fix: the tc testbench runs a transient at each temperature from -40 to 105 C in 5 C
steps, as the vref testbench does: the supply is there from the start, EN rises at 1 us,
the 600 mV range is read from 140 to 150 us, RANGE rises at 150 us and the 1000 mV range
is read from 240 to 250 us. The initial operating point is the disabled circuit's, which
converges. The table also carries how far VREF moved over the 20 us before each reading,
and the measurement refuses a range in which that exceeds 50 uV (0.6 ppm/C of box TC in
the 600 mV range). At tt, 3.0 V and -40 C the transient reads 599.649 mV and the
transient operating point 599.896 mV, both settled (delta-VBE differs by 48 uV); the
cause of that 0.04 % was not found, and it moves the box TC by 3 ppm/C at most.

## Start-up and ramp runs at the slow corner and 105 C outlasted the time limit

In the clean-clone run of .ci/run on the commit that moved the tc testbench to transients,
the startup and ramp runs at the slow corner and 105 C were still going after about 30
minutes, so their rows were not measured; the same runs at -40 C take a minute or two.
A scratch copy of the startup run, stopped at 4 us, spent 142 of 186 s factoring the
matrix with ngspice's default linear solver, Sparse 1.3, against 2.8 s at -40 C for a
similar number of iterations (554 against 409). With KLU the same 4 us took 1.5 s with the
same 554 iterations, the vref testbench at tt gave the same figures to the last printed
digit, and the startup and ramp testbenches at the slow corner finished in 34 s and 74 s
(`signoff sim`).

First fix: `klu` among the [spice] options of the sign-off configuration, for every bench.
In the next clean-clone run the startup and ramp rows were met, but two things broke that
lean on nodesets. The npn_group block deck of the model bench, whose mirror and amplifier
are ideal and which keeps its zero state out with a nodeset on VA, came out in that zero
state at the slow corner, and nodesets on more of its nodes were refused by KLU ("KLU mode
cannot create a new element") or did not help. And with the planted fault
undegenerated_driver, the stability testbench's operating point at the fast corner, also
steered by nodesets, stopped with "timestep too small", so the fault gave no value there.
Both had worked with Sparse.

Fix: KLU is named in the transient testbenches only (`.options klu` in vref, tc, startup,
enable, toggle, linestep, ramp, brownout and current), which use no nodesets. The op and
ac testbenches (psrr, stability, the model's DC sweeps and the block decks) keep Sparse.

## Two layout drawings at once broke each other

In the clean-clone run of .ci/run on commit 7d5d35f, the planted fault
swapped_amplifier_inputs gave no verdict: its build, `make layout`, stopped with
"FileNotFoundError: /tmp/bondpad_code_pre.py". The kit's PCell library writes each
preprocessed module under one fixed name in the temp folder and removes it after loading,
and signoff builds the faults side by side, so one drawing removed the file that another
was loading. layout/vildualref_core.py now gives each drawing a temp folder of its own
before it loads the library, and removes it at exit.

## Block decks left on the old port lists

The clean-clone run before this issue's last one failed its model rows because the buffer
block deck still instantiated the buffer without its HOLD port ("Too few parameters for
subcircuit type vildualref_buffer"), and benches/core.sp, the core configuration's deck,
still gave the start-up its old six ports. That configuration never ran in CI while the
first one failed, so it went unseen. Both decks now have the ports of today's cells; a
script run once over every deck and cell (not kept) found no other instance whose port
count differs from its subcircuit's.

## Operating point with AVDD up and EN low

With every block drawn and extracted, the vref testbench's first operating point at the
slow corner (AVDD at 2.4 V, EN low) failed: dynamic and true gmin stepping and source
stepping gave up ("singular matrix: check node xdut.xloops.hold") and the transient
operating point stopped with "timestep too small". The same run had passed with another
length of the start-up's xmw4, and the blocks testbench had failed the same way at the
1000 mV operating point once the string's tap was moved, so the solve was on an edge
rather than wrong. Fix: in every testbench that starts disabled (vref, tc, toggle,
enable, current, blocks and release), AVDD now rises from 0 V in the first microsecond,
before EN. The operating point at 0 is then the one with every node at AVSS, which always
solves.

## Drawn SENSE wiring took the start-up's release split below 15 mV

With the start-up drawn, enable_release_split at the fast corner and -40 C fell from
16.1 mV to 13.7 mV. The first floorplan put xmw4 at the far end of the PMOS row from the
SENSE devices of the NMOS row, so the SENSE track ran 155 um between GATE and WEAK and
carried 59 fF (the release bench gave 0.04 mV less split for every fF added on SENSE).
Fix: the SENSE devices of both rows now sit together at the right-hand end, the track has
an empty track on either side, and SENSE carries 23 fF. That alone gave 15.1 mV, so xmw4
went from 16 um to 17 um long, for 15.7 mV. A 22 um xmw4 gave 17.4 mV, but VREF at the slow
corner then averaged only 268 mV from 100 to 120 us after EN (602 mV settled), because an
early release leaves the core to climb alone; 17 um keeps the start-up at 89 us against
its 100 us.

## Miller MIM over the kit's largest device

The first drawing of vildualref_erramp failed DRC with "MIM.g: Max. MIM area per MIM
device (um2) = 5625.00": the 9.6 pF Miller capacitor was one 80 um square. It is now two
80 um by 40 um devices in parallel, in the drawing and in the schematic, which LVS merges
back into one.

## Metal2 end of a via on the start-up's weak device

The first drawing of vildualref_startup had one DRC error, M2.c1 (Metal2 end enclosure of
Via1), where xmw1's gate line lands on the substrate tie. The Metal2 now runs 0.05 um past
the via.

## Line step with every block drawn

The first clean-clone run with every block extracted (commit 1226038) missed line_step at
tt and fast: 2.95 % and 3.35 % in the 600 mV range, against 1.66 % and 1.78 % with the
core alone extracted. The supply-edge feed-forward MIM (xcff) takes out of the GATE
driver the current that charges GATE's capacitance to nodes that do not follow AVDD. It
was sized for the schematic, and the drawn blocks add about 90 fF of such wiring on GATE
(26 fF to TAIL and 24 fF to STAGE2 along the error amplifier's PMOS row, 19 fF to KOFF and
7 fF to WEAK in the start-up, and more to AVSS). An ideal capacitor added beside xcff in a
scratch testbench gave 2.25 % (80 fF), 2.16 % (150 fF) and 3.05 % (220 fF) at tt. Fix: xcff
is now 14 um by 19.5 um (0.41 pF, 0.12 pF more), which gave 2.00 %, 2.30 % and 2.15 % at
tt, slow and fast. Moving GATE's trunk next to AVDD in the error amplifier changed its
coupling by 2 fF only, so the trunks were left as drawn.

## Schematic faults stopped acting once their blocks were drawn

In the same run four planted faults were not caught. swapped_range_decode, tail_pulled_up
and undegenerated_driver patched the schematics of blocks that the benches now simulate
from their layouts, so the patch changed nothing that was simulated (and the last one no
longer applied, since Rdeg had been split into units). unconnected_regulation_sense gave
"no such vector sense": under a fault only labelled nets can be probed, and SENSE, inside
the drawn start-up, had no label. Fix: each of the four is now a patch on the block's
layout script with `make layout` as its build, and the inner nets that the benches probe
(SENSE, WMID, UNREG, TMR, KOFF, WEAK, AVDDW, WSW, QC and LATCHS in the start-up, tail and
PBIAS in the buffer, TAP600 in the string) are labelled. With the driver's source resistor
wholly shorted the core loop's gain fell below 1 at 1 Hz and the loop could not be
measured, so undegenerated_driver leaves two of the eight units.

## Model and transistor sweeps on different temperatures

The same run gave no model figure: the tc testbench had moved to 10 C steps and the
model's sweep stayed at 5 C, and the measurement required one grid. The model is now read
at each temperature of the transistor sweep, which its finer sweep must hold.

## CI over its time

That run took 43.6 minutes against 30: the specification's rows 1556 s and the faults
965 s (the model fault alone, with its three model benches, 964 s). The transient
testbenches ran at a truncation-error tolerance of 1, which only the sampled vref runs
need; at 7 the tc testbench ran in 3.0 instead of 4.5 minutes at tt with the same figures
(16.33 ppm/C). The tolerance of 1 now stays in the vref testbench alone, the drawn blocks'
own configurations run beside the main one, and make test runs pytest, the rule script
and the sign-off side by side. The run on commit 5025e03 then took 32.6 minutes (the
rows 1298 s, the faults 644 s). The ramp testbench was the largest remaining share (six
runs of 285 s); at a 250 ns largest step instead of 100 ns it ran twice as fast, and its
closest row read 628.4 mV instead of 627.3 mV at slow and 105 C, so the finer step was not
hiding a peak. The brownout testbench went to 250 ns as well (same figures at slow), the
supply-event testbenches are listed early, and the blocks' configurations run at a lower
priority. The clean-clone run on commit 07ec281 then took 27.3 minutes (the rows
992 s, the faults 636 s), and a second one on cf54d77, with the same code, 29.9 minutes
(the rows 1060 s, the faults 725 s). The margin to 30 minutes is small and varies from
run to run; the model fault's three model benches are the longest part of the faults.

## The npn block deck fell into its zero state again

In the clean-clone run on commit 8c7d8ab the model rows gave no figure, because the
npn_group block deck came out at the slow corner with no current at -40 C, although it
had run in the same place a run earlier with a truncation-error tolerance of 1 in the
configuration's options (a DC sweep, which that option should not touch). Its ideal loop
had two wrong states: zero, which the nodeset on VA was meant to keep out, and, once
1 pA or 1 nA more was fed into Q1, one with VA 3 mV or 0.45 V below AVSS, where the
current copy into Q1 went negative. Fix: the copy is now clamped at zero, as a PMOS
mirror is, and 100 pA more flows into Q1, so the only state left is the running one. A
sharp clamp, max(), stalled the typical corner's sweep in the next clean-clone run (one
ngspice run still busy after 13 minutes), so the clamp is rounded off within 1 nA of
zero. Run by hand on the decks that signoff wrote, each corner then took 3 to 9 s
(1.44 uA at -40 C at the slow corner), and the model bench gave its figures at all three.

## String units raised VREF

The string, first drawn as ten 78.2 um units in place of its two resistors, gave 1002.7 mV
in the 1000 mV range at tt on the blocks testbench (999.9 mV before), because each unit
adds two 35 Ohm contact heads and ten units carry sixteen more than two resistors did.
Fix: the units are 77.98 um, so the ten make the same 202 kOhm; the testbench then gave
999.87 mV. The tap ratio is six units in ten either way.

## Tail headroom probes on extracted blocks

The stability testbench read the tails' VDSAT from device probes (@n.xrange600.xamp.xmt...),
which stop the run once the error amplifier and the buffer are extracted, because their
devices are split into fingers and renumbered. Fix: replicas of the two tails in the
testbench, with their gate and drain voltages copied by ideal sources, so they load no
node of the circuit.

## Operating points of the blocks testbench

The first blocks testbench took its figures from three operating points (each range and
disabled). With the string's tap fault, the 1000 mV operating point at the slow corner
failed, so the fault gave no value there; a 1 TOhm shunt on every node left the
fault-free slow run still solving after 8 minutes, and nodesets put the 600 mV point in
the zero state. Fix: the testbench is a transient, like the vref testbench, and reads
each state once it has settled.
