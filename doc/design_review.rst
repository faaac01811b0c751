Design review of vildualref
===========================

The plan was reviewed twice before the circuit was built. The reviewers worked concrete
cases through it by hand and reported faults with their failing case. The table keeps
each finding, how the design answers it, and the test or run that covers it. Figures
are from transistors, made by ``signoff sim`` on the committed netlists with the core
extracted from its layout (one bench at one corner, tt, slow and fast), unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it gave
   * - DR1
     - R1/R0 of 10.6 assumes dVBE/dT of -1.9 mV/C. The kit's npn13G2 falls about
       1.5 mV/C at 0.25 uA, so VREF would rise by hundreds of ppm/C.
     - blocks tc and vref rows
     - A group of eight npn13G2 at 2 uA was swept over temperature (``make npn``:
       -1.54 mV/C at 27 C), which gave R1/R0 of 8.57 as a start. The core's own sweep then set the
       drawn ratio at 780/103.8 (about 7.5), because the leg current itself rises with
       temperature.
     - tc bench at every corner and supply, extracted core: worst box TC 15.1 ppm/C (tt),
       10.6 (slow), 22.8 (fast). After the npn groups doubled, R1/R0 is 31/4 in unit
       segments.
   * - DR2
     - An NMOS second stage driving GATE holds it to AVSS above the amplifier's dominant
       pole, so the legs see the whole supply ripple (22 to 35 dB at 10 kHz).
     - blocks psrr rows
     - GATE is set by a diode-connected PMOS whose current an NMOS driver sinks, so GATE
       rides on AVDD. All legs have L = 4 um.
     - psrr bench: GATE/AVDD at 10 kHz is 1.0001 (tt) to 1.0003 (fast); PSRR at 10 kHz
       at least 51.4 dB. Project rows gate_ripple and gate_ripple_1000.
   * - DR3
     - The sigma budget used too small an offset gain; 30 seeds could fail 1.5 % by
       chance.
     - risks sigma rows
     - Input pair, legs and OUT leg at 400 um2 per device; the amplifier's NMOS load at
       400 um2 per device.
     - vref bench, 30 fixed seeds at tt: 7.92 mV (1.32 %) and 13.00 mV (1.30 %) on the
       first circuit, 4.82 mV (0.80 %) and 7.77 mV (0.78 %) on the resized, extracted
       core. The breakdown by class is in doc/long_runs.md. The 300-seed run was not
       made.
   * - DR4
     - A start-up that lets go at half current leaves only about 2.5 mV on the amplifier
       at -40 C.
     - risks start-up and vref rows
     - A replica npn13G2 with its base on VA, behind an NMOS cascode, holds the kick on
       until it carries the weak current (about 50 nA at tt, a fifth of a Q1 device).
     - startup bench at -40 C and 105 C, every corner: VA - VB at release 24.3 to 40.5 mV.
       Project rows release_split and release_split_1000. 30 samples at slow and -40 C:
       23.3 to 25.9 mV (doc/long_runs.md).
   * - DR5
     - Start-up measured against the end of its own run passes a stuck core and a trace
       that enters the band early and leaves.
     - risks start-up rows (false pass)
     - Settling is the last exit from the 1 % band; a final level outside the corner
       window gives the run length. VREF at 300 us is a project row.
     - pytest: a trace stuck at 300 mV reads the run length; a trace that enters at
       20 us, leaves and settles at 150 us reads 150 us. Project rows startup_level_600
       and startup_level_1000.
   * - DR6
     - With EN low the Miller capacitor lifts STAGE1 and nothing discharges it, so the
       second stage pulls GATE down on enable and VREF can overshoot.
     - minor
     - ENB pulls STAGE1, STAGE2, TAIL and the buffer's first stage to AVSS. The overshoot
       that remained on enable is fixed by the buffer's start-up hold (RV3 below).
     - enable bench, every corner: STAGE1 when disabled under 0.1 mV. Project rows
       stage1_disabled, stage1_disabled_1000, enable_peak_600 and enable_peak_1000.
   * - DR7
     - At 3.6 V every full-swing gate sees more than the kit's 3.3 V rating, and a kick
       that pulls GATE to AVSS stresses every mirror gate.
     - minor (reliability)
     - Full-swing gates at L of at least 0.6 um (NMOS) or 0.5 um (PMOS); the kick is a
       long NMOS that sinks through the GATE diode.
     - pytest test_full_swing_gates lists every such device and checks its length.
       startup bench: lowest GATE - AVDD is -0.86 V (slow) to -0.61 V (fast). Project
       rows gate_headroom and gate_headroom_1000.
   * - DR8
     - With its n-well on AVDD, the buffer's PMOS pair leaves the tail 0.34 V at the
       slow corner and the 1000 mV tap.
     - risks psrr and vref rows
     - Both input pairs sit in their own n-well tied to their tail.
     - stability bench: tail VSD - VDSAT at slow is 0.53 V (buffer, 1000 mV tap) and
       0.73 V (core amplifier). Project rows buffer_tail_headroom, amp_tail_headroom.
   * - R2.1
     - EN low with TAIL pulled to AVDD turns both PMOS inputs fully on into the STAGE1
       switch and the NMOS load. Only leakage was meant to flow.
     - major (disabled current)
     - TAIL is pulled to AVSS while disabled. GATE at AVDD already cuts the tail source.
     - Planted fault tail_pulled_up restores the pull-up. The enable bench, run by
       ``signoff sim`` on a copy of the first circuit with the patch applied, draws 213 uA at tt (125 to
       306 uA over corners) with EN low. The design draws 0.8 to 16.3 nA. Project rows
       idd_disabled_600 and idd_disabled_1000.
   * - R2.2
     - The second stage's load hangs on GATE, so the GATE driver and that load close a
       positive loop whose gain P is the driver's gm/ID over the second stage's. At
       P = 1 no Miller network saves the phase margin.
     - blocks pm_core
     - The driver's source carries 154 kOhm of rppd, which brings its gm/ID to 1.1 /V
       against 12.5 /V for the second stage (P about 0.09 at tt). The loop probe sits
       at the driver's gate, which both loops pass through.
     - stability bench: core phase margin 74.6 to 83.6 deg, gain margin 13.8 to
       14.4 dB, after the Miller capacitor went to 9.6 pF for the larger legs (first
       circuit: 78.3 to 84.7 deg). Planted fault undegenerated_driver (1 kOhm left), run the same way on a patched copy,
       reads -58 deg at tt.
       Project row gm_core.

Review of the whole circuit
---------------------------

The landed circuit was reviewed once more as a whole. The rows below are what that
review found, and what a second reading of the changed start-up and buffer found after
the repairs (F1 and F2). Figures are from ``signoff sim`` with the core simulated from its
extracted layout, unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it gave
   * - RV1
     - The psrr and stability benches linearise around an operating point that no
       figure checked, so a core in its zero state or a railed buffer could still
       print a passing PSRR or phase margin.
     - risks psrr and pm rows (false pass)
     - Both benches print VREF in each range and VA - VB at the point they linearise
       around.
     - Project rows psrr_op_vref_600, psrr_op_vref_1000, stability_op_vref_600 and
       stability_op_vref_1000 hold VREF to the corner window, and the matching
       ``_op_split_`` rows hold VA - VB within 5 mV. VREF reads 595.6 to 602.6 mV and
       992.8 to 1004.4 mV, and VA - VB under 1 uV, at the three corners.
   * - RV2
     - During the AVDD ramp the start-up's weak branch went below ground (WEAK -0.78 V,
       SENSE -0.48 V at slow and -40 C). The channel charge of the 200 um PMOS devices
       came out of nodes that nothing sourced, on every ramp and every EN edge.
     - major (substrate injection)
     - The long device now keeps its gate on AVSS and is switched at its drain (node
       WSW, with a small MIM against the switch's charge). WEAK and SENSE are fed from
       short copies of the weak diode. AVDDW is pulled to AVDD while disabled.
     - startup bench, every corner at -40 C and 105 C: lowest start-up node -0.002 to
       -0.011 V. Project rows startup_node_low_600 and startup_node_low_1000 (at least
       -0.3 V).
   * - RV3
     - VREF overshot when the core started: 734 mV after EN rose in the 600 mV range
       and 0.68 V during the ramp at slow. The buffer's first stage and VREF both
       started at AVSS, and the Miller capacitor held them together until the first
       stage reached the driver's working gate voltage (0.76 to 0.91 V).
     - major (ADC and brown-out comparator see it)
     - A start-up hold in the buffer. A small timer, charged from a copy of GATE's
       current and cleared by ENB, shorts the first stage to its mirror and VREF to AVSS
       for a few microseconds. VREF then rises under the loop's control.
     - startup bench, every corner at -40 C and 105 C: highest VREF 603.1 mV and
       1005.2 mV. Project rows startup_peak_600 and startup_peak_1000 (at most 630 and
       1050 mV). enable bench, every corner at -40 C and 105 C: highest VREF 603.1 mV
       and 1005.2 mV (slow, 105 C). Project rows enable_peak_600 and enable_peak_1000,
       tightened to the same bounds.
   * - RV4
     - The rows gate_ripple, release_split, stage1_disabled and gate_headroom judged
       only the 600 mV copy.
     - minor
     - Rows for the 1000 mV copy.
     - Project rows gate_ripple_1000, release_split_1000, stage1_disabled_1000 and
       gate_headroom_1000.
   * - RV5
     - The start-up measurement judged a run against the corner window of VREF, so a
       mismatch sample that settles at 1031 mV read as stuck, and the same windows were
       written again in the measurement code.
     - risks startup, tc and toggle rows (false fail)
     - Settling is judged against the run's own final VREF. A core that is off is found
       from the core itself, by the voltage across R0 (at least 20 mV when running,
       42 mV at -40 C). The tc and toggle measurements use the same test.
     - pytest: a start-up that settles at 1031 mV or 969 mV reads its settling time; a
       trace that sits at 600 mV with 3 mV across R0 reads the run length; a TC sweep
       with the core off at one temperature gives no figure.
   * - F1
     - After the npn groups were doubled, the two-device replica carried 220 nA at the
       working point against 140 nA of weak current at ff, 3.6 V and -40 C (1.6 times).
       On EN rising there the kick stayed partly on until 21.6 us, with VREF 12 % low,
       and let go with VA - VB at 9.9 mV (schematic).
     - risks release_split and start-up margin
     - None kept. Four replica devices (a quarter of Q1) carry three times the weak
       current there, but on the extracted core they slowed every start-up, to 59 us
       at slow and -40 C against 30 us. The replica stays at two devices. The case
       meets every row, because the kick does let go and VREF is within 1 % by 25 us.
     - enable bench at the fast corner and -40 C runs this case (3.6 V) and holds its
       peak rows. No row measures the release split at 3.6 V, so the finding stays
       open here.
   * - F2
     - A brown-out at slow (AVDD 2.4 V to 1.0 V for 20 us, EN tied to AVDD) leaves the
       core half alive, and on recovery VREF peaks at 681 mV (schematic). The hold is
       not re-armed, because ENB never rises, and re-arming it alone did not help.
     - minor (no row covers it)
     - None yet. The case needs a testbench first, and then a hold that is cleared while
       the start-up's SENSE is high rather than on ENB alone.
     - Not covered. Listed here as open.
   * - F3
     - VREF rings during start-up while the kick is on. In the startup bench on the
       extracted core at -40 C, VREF (600 mV range) swings between 0.28 and 0.44 V at
       slow with a period of 0.7 to 1.5 us, and the ringing decays over about 10 us
       before VREF rises to its final value (tt similar, fast and 105 C much less).
     - minor (every start-up row holds)
     - None yet, and the cause is not found. The first suspect is the core loop with
       the kick on, at its lower currents, whose margin has not been measured.
     - startup bench at every corner and both temperature ends: start-up within 31.6 us,
       no overshoot of the final VREF. The ringing itself is not covered by a row, so the
       finding stays open here.

Supply events and the repairs for them
--------------------------------------

The cases below come from supply edges, slow ramps and brown-outs, which the
specification does not list but the IP's loads see. Each got a project row on a short
testbench (linestep, ramp, brownout, and new figures of the startup and enable
testbenches), and the repairs were then reviewed once more by a reviewer with no part in
them, who worked the worst corners by hand and with single runs. Figures are from
``signoff sim`` with the core extracted, at tt, slow and fast, unless the row names a
scratch deck (hand runs that are not kept).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it gave
   * - S1
     - AVDD 2.4 V to 3.6 V and back in 1 us moved VREF by +8.2 % and -8.5 % at tt. On
       an edge of slope S the GATE diode must also charge C_GS, GATE's capacitance to
       nodes that do not follow AVDD, so each leg carries C_GS S / I_diode more current.
       By hand, C_GS was about 0.37 pF (0.17 fF per um of overlap on 1235 um of PMOS
       width on GATE, about 30 fF of wiring in the core and the 80 fF top-level
       estimate), which gives 8.7 % at 1.2 V/us and 5.1 uA.
     - major
     - Attempt 1: the buffer's 480 um of bias devices moved to a bias of their own and
       GATE's wiring in the core shielded by AVDD (GATE to VA, VB and IOUT fell from 77
       to 28 fF). C_GS by hand 0.24 pF, 5.6 %. Attempt 2: a 0.29 pF MIM from AVDD to the
       GATE driver's source, which takes C_GS S out of the driver so the diode's current
       stays put.
     - Rows line_step_600/1000 (3 %) and line_settle_600/1000 (10 us). Attempt 1: +6.4 /
       -6.9 % at tt (scratch deck). Attempt 2: 1.49 to 1.79 % and 6.2 to 7.4 us over
       the three corners, with GATE - AVDD moving 0.95 to 1.55 mV (gate_lag, printed).
   * - S2
     - A 1 ms ramp to 2.4 V let the hold go before the core regulated, and the core
       loop's own overshoot (IOUT 1.054 V) reached VREF: 634 mV at tt.
     - major
     - A regulation sense (UNREG, a scaled copy of the amplifier's second stage against a
       GATE copy) restarts the hold timer while STAGE1 is out of its working range, as
       it is while the supply is too low for the GATE driver. A supply threshold was
       tried first and dropped (Design failures, "Supply detector threshold spread over
       the corners").
     - Rows ramp_peak_600/1000 and ramp_startup_600/1000 at -40 C and 105 C.
   * - S3 (F2)
     - A dip to 1.0 V with EN high left the core half alive and nothing re-armed the
       hold: 681 mV on recovery at slow (schematic).
     - major
     - UNREG re-arms the hold on the dip. After a dip deep enough to stop the core the
       latch has leaked away and the kick starts the core again.
     - Rows brownout_peak_600/1000 and brownout_recovery_600/1000 (dips to 1.0 V for
       20 us, 0.3 V for 50 us and 1.6 V for 8 us). Planted fault
       unconnected_regulation_sense cuts UNREG from the timer and is caught by
       brownout_peak_600 (1181 mV at fast, scratch deck).
   * - S4 (F3)
     - VREF rang between 0.28 and 0.44 V at slow and -40 C while the kick was partly on,
       because the kick and the replica form a loop of their own and the hold had
       already let go.
     - minor
     - The hold timer restarts while SENSE is high, so VREF stays at AVSS until the kick
       is off, and a latch holds SENSE low once it has stayed low for about 10 us. The
       kick still lets go gradually, so the core's own ringing during the kick is not
       removed, only kept off VREF.
     - Rows startup_droop_600/1000 (2 %) at -40 C and 105 C.
   * - S5 (F1)
     - At ff, 3.6 V and -40 C the kick let go with VA - VB at 9.9 mV (schematic), 9.5 mV
       on the extracted core.
     - risks start-up
     - The SENSE pull-up is half the weak current.
     - Rows enable_release_split_600/1000 (15 mV): 19.0 mV at fast and -40 C, 24 to
       41 mV elsewhere.
   * - S6
     - Supply current 53.0 uA at tt.
     - aim
     - Buffer on its own bias, 10.9 uA instead of 24.6 uA, with Cc 4 pF and a Miller
       precharge during the hold.
     - current testbench at tt: 39.1 uA.
   * - S7
     - The drawn core had four small asymmetries: R1B twice side by side at the centre,
       an input pair with equal centroids but unequal spread, Metal3 trunks over two of
       leg A's fingers only, and row-end dummies of the NMOS load sharing drains with B.
     - minor
     - Mirrored resistor order about a centre dummy, pair order ABBABAAB, no trunk over
       the legs, an AVSS-tied split between each dummy and the load.
     - vildualref_core sign-off: DRC clean, LVS match, ptat_share met, open_q2_group
       caught.
   * - S8
     - Review: with a three-inverter HOLD chain no operating point of the whole circuit
       converged, so tc, psrr and stability gave no figure.
     - blocks tc, psrr, pm rows
     - A single inverter to HOLD, and TMR leaks about 2 nA so it is defined while the
       core is off. psrr and stability converge at every corner.
     - The tc testbench's DC sweep still settled in a held or zero state at some
       supplies (tt 3.6 V and fast). It now runs a transient at each temperature, as
       the vref testbench does, and the tc and model rows are met at every corner
       (Design failures, "Temperature sweep of the whole circuit does not converge").
   * - S9
     - Review: VREF overshot by 2.7 % when the hold let go at fast and 105 C, because it
       slews out of the hold at the tail's rate into Cc.
     - blocks startup_droop
     - Nulling resistor 69 kOhm, zero near 0.6 MHz.
     - startup testbench: droop at most 0.9 % (fast, -40 C) on the circuit of that run.
   * - S10
     - Review: UNREG tripped 134 to 186 mV below STAGE1's working level, so a dip to
       1.6 V for 8 us at fast wound the core down without re-arming the hold: 1168 mV.
     - risks brownout rows
     - The GATE copy of the regulation sense is doubled (2/5 of the second stage's
       current).
     - The brown-out testbench gained the 1.6 V dip. Scratch deck at fast: 997 mV.
   * - S11
     - Review: a dip to 1.7 V for 20 us at fast keeps the core regulating, and the 1.9 V
       recovery edge in 1 us lifts VREF to 1054.6 mV (633 mV in the 600 mV range).
     - minor (below the lowest working supply, no row)
     - None yet. The edge is 1.6 times as steep as the line-step case from a supply
       where the GATE driver has no headroom.
     - Scratch deck only. Open.
   * - S12
     - Review: line_settle_600 at the ss, 2.4 V, 105 C crossing reads 9.75 us against
       10 us.
     - risks line_settle at a crossing
     - None yet. The settling is set by the core loop's crossover (58 to 60 kHz).
     - Not a row corner. Open.

Findings while drawing the blocks
---------------------------------

These came up while the five other blocks were drawn and the main configuration was
switched to every block extracted. Figures are from ``signoff sim`` on the extracted
blocks at the corner named, unless the row names another configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it gave
   * - L1
     - The drawn start-up put 59 fF of wiring on SENSE, and the kick let go closer to
       balance: enable_release_split 13.74 mV at fast and -40 C, against 15 mV.
     - fails a row
     - SENSE's devices gathered at one end, an empty track either side (23 fF), and xmw4
       lengthened from 16 um to 17 um. A 22 um xmw4 gave 17.4 mV, but VREF at slow then
       averaged 268 mV from 100 to 120 us after EN, so it was not taken.
     - enable bench at fast, every block extracted: 15.12 mV with the new floorplan and
       16 um; release bench of vildualref_startup at fast: 15.69 mV with 17 um. In the
       clean-clone run on commit 07ec281, enable_release_split reads 15.7 mV at fast and
       -40 C, and the start-up 89.0 us at slow and -40 C (limit 100).
   * - L2
     - The 9.6 pF Miller MIM of the error amplifier, 80 um square, breaks the kit's
       largest MIM per device (MIM.g, 5625 um2).
     - DRC error
     - Drawn and written as two 80 um by 40 um halves in parallel, which LVS merges.
     - vildualref_erramp: DRC clean, LVS match.
   * - L3
     - Cutting the string into ten units adds sixteen contact heads of 35 Ohm, which
       raised VREF by 0.28 % (1002.7 mV at tt).
     - shifts VREF
     - Units of 77.98 um instead of 78.2 um, so the ten units make the 202 kOhm of the two
       resistors they replace. The tap ratio stays exactly 6 of 10 units.
     - blocks bench: 599.92 / 999.87 mV at tt with the string extracted; tap_ratio
       0.6000 at every corner.
   * - L4
     - The stability bench read the tails' VDSAT from device probes, which an extracted
       block splits into fingers and renumbers, so the run stops.
     - bench stops
     - Replicas of the two tails in the testbench, their gate and drain voltages copied by
       ideal sources, so they load no node of the circuit.
     - stability bench on the extracted blocks (amp_tail_headroom and
       buffer_tail_headroom rows).
   * - L5
     - With every block extracted, the vref bench's operating point with AVDD up and EN
       low failed at slow ("singular matrix" at HOLD, then "timestep too small").
     - bench stops
     - AVDD rises from 0 V in the first microsecond of every testbench that starts
       disabled, so the first operating point has every node at AVSS.
     - vref bench at tt, slow and fast: 599.92 / 999.87, 602.58 / 1004.3 and 595.59 /
       992.65 mV.
   * - L6
     - xml2 has five fingers and the tail's and GATE diode's rows have ten, so the
       error amplifier's PMOS row can't be built of whole S D S units. One xml2 finger
       sits at the row's end, and the dummy beyond it is shorted on STAGE2.
     - matching
     - None. The three devices' centroids are within 3 um. xml2 only sets the second
       stage's bias, and the extra dummy puts tens of fF on STAGE2, which is in the
       extraction that the stability rows use.
     - pm_core and gm_core rows of vildualref_erramp.
   * - L7
     - The tail and GATE diode of the error amplifier are 10 um by 4 um fingers, while
       the core's legs, which they copy in W/L, are 20 um by 8 um fingers.
     - matching
     - None. Drawing them in the legs' unit would put four times the gate area on GATE,
       which the supply-edge repair is sized against. They match each other in one row.
     - Not a row of its own. The core loop's rows cover the tail current.
   * - L8
     - The buffer's PBIAS row (23 fingers) and its bias NMOS (3 fingers) have odd counts,
       so each ends in a finger shorted on one net (tail, NBIAS).
     - minor
     - None. LVS drops shorted dummies; the extra junction is in the extraction.
     - buffer_offset rows of vildualref_buffer, and the main configuration's rows.
   * - L9
     - With every block extracted the line step grew to 2.95 % at tt and 3.35 % at fast
       (limit 3 %), because the drawn wiring adds about 90 fF from GATE to nodes that do
       not follow AVDD, which the feed-forward MIM did not cover.
     - fails a row
     - xcff from 14 um by 14 um to 14 um by 19.5 um (0.29 pF to 0.41 pF). An ideal
       capacitor beside it gave the trend first: 2.25 %, 2.16 % and 3.05 % at tt for
       80, 150 and 220 fF more.
     - linestep bench, every block extracted: 2.00 / 1.81 % (tt), 2.30 / 2.13 % (slow),
       2.15 / 1.97 % (fast), settling at most 8.0 us; 2.27 % at most in the clean-clone
       run on commit 07ec281.
   * - L10
     - With every block extracted, the highest VREF on the 1 ms ramp at slow and 105 C
       rose from 620.6 mV to 628.4 mV (limit 630 mV; 627.3 mV with a 100 ns largest step
       instead of 250 ns). The hold lets go 765 us into the ramp, with AVDD near 1.84 V,
       and VREF overshoots as it slews out of the hold.
     - margin of a row
     - None yet. The slew out of the hold is set by the buffer's tail, Miller MIM and Rz
       (S9), which the drawn buffer loads more than its schematic did.
     - ramp bench, every block extracted. Open.
