=====================================
licwave design review of the plan
=====================================

1 Findings
==========

The plan was read against the specification for concrete failing cases
before design work started, and again in a second reading. Each case below
is kept with its severity, the fix as built, and the bench or run that
covers it. Severity is high where a specification row fails as planned.
Figures quoted here are from the schematic; the run is named beside each.

The first reading gave the cases in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - OP1dB budgeted from saturation. An undegenerated pair compresses 1 dB
       at 0.64 of its tail, so 6 mA into 28 ohm a side gives -12.4 dBm.
     - high
     - Gain-stage load re-centred with the load bench's true figure (42.1
       ohm a side with the 100 ohm load at 14 GHz) and the tail raised to
       7 mA. op1db on the schematic is -8.11 dBm at slow_hot and -5.89 dBm
       at fast_cold (p1db bench, 2026-12-20). The extracted figures are in
       the README's results.
     - p1db bench, op1db row, four corners
   * - R2
     - One instance a share: the kit's 10 % area draw per instance puts 23 to
       30 % of samples under a 15 dB range.
     - high
     - Shares built from Nx = 1 unit instances, 7 fixed and 2, 3, 4, 5, 7,
       9, 12 a side, 182 units in all, each its own instance.
     - codes bench, gain_step_min, gain_step_max, gain_range, 30 samples at
       2.25 V and -40 C
   * - R3
     - Separate on-level shifters drop 1 to 5.5 mV of base current, and each
       millivolt moves a share by 5 % cold.
     - high
     - One node vcas2 feeds the fixed cascode base and every on level through
       the gain switch.
     - codes rows; dc bench prints onlevel_spread_mv
   * - R4
     - A detector raised on a shared emitter resistor divides its reading by
       1 + VE/VT.
     - high
     - Pair emitters at vss, current set by a replica diode, common-base
       device above the collectors.
     - testmode bench, detector_step and detector_lowest rows
   * - R5
     - With det_en low the detector's devices see about 2.7 V.
     - high
     - Current steered into a replica when disabled, pair bases pulled down.
     - dc bench at det_en 0 and 1, vce_max row
   * - R6
     - det_out into 10 pF and eight codes at 14 GHz overrun the run limit.
     - high
     - Follower with a current-sensing pull-down on det_out. testmode gates
       its tone on for 10 ns at codes 0 to 5 and 12 ns at codes 6 and 7,
       84 ns of tone in all, and the channel bench, which starts from its
       operating point, 8.95 ns. A corner takes 12 to 14 minutes of one thread on the
       extracted core (the CI run at 79cddce), over the plan's aim.
     - testmode and channel print rf_time_ns
   * - R7
     - Gain-stage gain budgeted from IC/VT; with re, rb and the emitter-node
       pole the channel falls under 14 dB at 20 GHz.
     - high
     - Budget from the real transconductance; the R1 load restores the gain.
     - sparam bench, gain row at slow_hot
   * - R8
     - The headroom stack at 2.25 V and -40 C had no slack and a 0.3 V tail.
     - medium
     - Tail room of 0.45 V from the input-base replica, cascode base 0.2 V
       below vdd.
     - dc bench prints tail_vce_min_v and input_vbc_max_v
   * - R9
     - The top code at fast_cold swings 19 times the lowest code at slow_hot,
       so the detector can saturate on the top step.
     - medium
     - Detector kept square-law up to the top code at fast_cold.
     - testmode bench, detector_step row at fast_cold
   * - R10
     - The CI time budget left out extraction and the fault reruns.
     - medium
     - Budget restated at about 50 CPU minutes. The benches as built cost
       more: the register's 456 MOS and the gain switch add about 7 ms to
       every Newton iteration of a transient, and one sign-off run took
       about an hour of wall time on 8 cores.
     - CI wall time of each run
   * - R11
     - A mirror output sinking from a node near vdd sees 2.1 V.
     - high
     - Every such sink has a resistor or a second HBT above it, sized to keep
       it under 1.5 V at 2.75 V.
     - dc bench, vce_max row at fast_cold
   * - R12
     - The layout fault had no configuration that runs DRC and LVS.
     - medium
     - The drawn core has ``signoff/licwave_core.toml`` of kind analog with
       DRC, LVS, extraction and the core_gain row, and the undrawn-unit fault
       lives there.
     - faults check of that configuration

2 Second reading
================

The second reading gave four more cases, listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - An emitter follower cannot hold the cascode bases 0.2 V below vdd;
       its output reaches only about vdd - 0.9 V.
     - high
     - No follower. Each cascode base is fed from vdd by a 1 kohm rppd that
       carries 200 uA from two unit sinks, with a second rppd below it so the
       sinks stay under 1.5 V, and is decoupled by cap_cmim in the stage.
     - dc bench, vce_max_v and onlevel_spread_mv
   * - S2
     - The detector follower's VCE rises by the whole reading, which the
       operating-point check never sees.
     - high
     - The rebuilt detector's reading rises on det_out and its follower's
       collector sits about 0.45 V under vdd, so the follower's VCE falls as
       the reading grows. testmode prints the greatest VCE of every HBT over
       its run (1.408 V typical, 1.401 V slow_hot, 1.432 V fast_cold,
       schematic, 2026-12-20).
     - testmode_vce row of the project's configuration
   * - S3
     - The input pair's highest VCE is at 2.75 V and 85 C, which no corner
       runs.
     - high
     - The input-base replica tracks VBE, so the input VCE is about
       vdd - 0.2 V - vb1 and falls with temperature.
     - dc bench also solves every code at 2.75 V and 85 C
   * - S4
     - det_out has no room for the top two readings at 2.25 V and -40 C.
     - high
     - The rebuilt detector's reading rises from its rest level and its
       follower's collector sits under vdd, so the top reading has the
       follower's own room (375 mV at fast_cold, testmode, schematic,
       2026-12-20). slow_cold is read by the testmode run of CI.
     - testmode bench at slow_cold

3 Review of the first whole channel
===================================

The first whole channel was read again as a design review: every leaf
netlist, the benches, the measurement code and its tests, the det_out waveform
of the typical testmode run, the kit's KLayout deck for the layout rules, and
one clean-clone CI run. It gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - Sizes the kit's layout rules refuse: rppd of 0.35 um and 0.19 um
       against a 0.50 um minimum length (Rppd.e), cap_cmim of 13,340 um2
       against 5,625 um2 (MIM.g), npn13G2 with Nx = 12.
     - high
     - Supply rppd of the input stage 12.4 by 0.5 um, damping rppd of the
       gain stage 4 by 0.65 um, gain_switch reservoirs as three 66.7 um
       squares (m = 3), the gain-stage tail as two Nx = 7 halves, each with
       its own emitter resistor. The input capacitors are two 25.45 um halves
       because Magic's generator stops at 30 um.
     - DRC of the drawn core; sparam at the four corners
   * - L2
     - Detector follower over 1.5 V in test mode at fast_cold, code 7,
       -35 dBm, which the dc bench cannot see.
     - high
     - Detector rebuilt with a rising reading and the follower's collector
       0.57 V under vdd. The disabled pair is held down by larger keep-alive
       sinks rather than by pulling its cascode base, which had lifted the
       follower to 1.506 V at det_en's rise. testmode prints the greatest VCE
       of every HBT over its run, and det_step prints the follower's VCE at
       enable and over the step. The sense loop's step response is shown by
       det_step and its loop gain by det_loop. Overshoot at most 2.6 % and phase margin at least 121.9 deg
       (the clean-clone CI run at 79cddce (2026-12-21, extracted core, gain_switch, detector and register as schematics)).
     - testmode_vce and detector_overshoot rows
   * - L3
     - Testmode readings taken before det_out settles after each code
       change.
     - high
     - A replica pair sees the output's common-mode step through the same
       coupling, the mirror line is filtered, and the zero-input value is
       read before and after the tone and averaged. Each window prints how
       far its reading moved from the reading 1 ns before it, and the tone
       readings also as a share of the reading. The greatest move of a
       tone reading over its last nanosecond is 0.42 % (the CI run at
       79cddce). The old bench also stepped
       20 to 40 ps through the 14 GHz tone and under-read it (2.39 mV against
       15.68 mV at 1 ps in det_tone); the tone is now integrated at about
       9 ps steps.
     - detector_step and detector_lowest rows; det_tone bench
   * - L4
     - The load bench read half the differential impedance.
     - medium
     - The bench drives 1 A in at one collector and out at the other. With
       the true figure the old gain-stage load gave 37.3 ohm a side with the
       100 ohm load against the 42 ohm that compression needs; it now gives
       42.1 ohm.
     - tests/test_load.py on known loads; op1db row
   * - L5
     - cap_cmim bottom plates and the core-to-coil routes missing from the
       estimated loads.
     - medium
     - Bottom plates and 100 um coil routes were added to the estimates and
       the match re-centred (feedback rppd 384 to 295 ohm). With the core
       drawn, the leaves' estimates gave way to the extraction; the coil
       routes stay as estimates outside the core.
     - sparam at the four corners, schematic and extracted
   * - L6
     - Measurement tests that could not catch the errors they are named
       for.
     - medium
     - Typed-in answers: a scikit-rf attenuator pair written as the sparam
       files gives -6.02 dB, mu = 1.3105 for the complex two-port of the
       review, 1.2655 nV/rtHz against 100 ohm gives 3.01 dB. Worst picks in
       both orders, the exact set of files each deck writes, inf and nan
       refused, a missing ngspice fails, rf_time_ns integrated from the gate.
     - pytest
   * - L7
     - Design-failure notes quoting benches that are not in the repository.
     - low
     - The notes were rewritten without figures from decks that were not
       kept, and the decks that they quote (stage_gain, det_step, det_tone,
       core) are committed.
     - the notes name decks in benches/
   * - L8
     - CI over its 30-minute aim, slow-corner operating points in gmin
       stepping, an operating point for every sparam drive.
     - medium
     - sparam takes its four ports from one sp analysis a code, and sparam,
       codes and dc step their states by altering sources in place of
       parsing the deck again. Every operating point starts at gmin stepping
       (noopiter), because the first Newton pass never converges here: the
       npn13G2 self-heating gives NaN away from the model card's 27 C, and
       the gain switch's level shifters stall even with self-heating off
       (the design-failure note on convergence, with two small decks that
       show it).
       Direct convergence is not reached. The codes mismatch set went from
       35 to 18 minutes of one thread with the same 240 gains. The row-end
       dummies are drawn without emitter windows, because 38 shorted dummy
       HBTs in the extracted core made the sparam operating point fail in
       about one state in a hundred (section 9 of the convergence note).
       The sparam, codes, testmode, channel and power-up decks give each
       gmin step 200 Newton iterations, which converged the states that
       still failed (section 10). The dc bench keeps ngspice's
       defaults; with the drawn gain switch extracted its operating points
       failed at slow_cold, so the channel keeps its schematic (section 11).
     - CI wall time in the closing note
   * - L9
     - make mc passed two parameters to one --at.
     - medium
     - One --at a parameter.
     - make mc
   * - L10
     - xschem sheets drawn with labels only.
     - low
     - Both sheets redrawn with the signal path in wires: inputs on the
       left, pairs with their cascodes above and tails below, load columns
       at the top, outputs on the right, and the gain stage's units in
       segment columns on drawn collector and emitter buses. Supplies, bias
       and segment lines stay as labels. The netlists written from the new
       sheets are identical to the old ones, and the crossed-feedback fault
       was rewritten against the new sheet.
     - make sheets (doc/plots), sorted netlist diff, lvs of the core

4 Review of the plan for the corners, the core, the model and the flow
======================================================================

The plan for the work after the first channel was read against the
specification, the lock and the project as landed. It gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - P1
     - With the core drawn, faults that patch only the schematic move no
       simulated figure.
     - high
     - The crossed-feedback fault patches the layout script and the
       schematic alike, so LVS still matches; on a patched copy sparam gives
       S11 of +6.9 dB at typical (extracted). The interstage-capacitor fault
       comes with the model.
     - faults check of ``signoff/licwave.toml``
   * - P2
     - A new locked file fails the lock check until its copy is in place.
     - high
     - The copy of the lock was the first change of this work.
     - lock check of both configurations
   * - P3
     - The extracted core is one flat subcircuit, and the longest benches on
       it were not priced in CI time.
     - medium
     - One extracted run of the longest benches was timed before the
       layout key went in; the CI run's times are in the closing note.
     - CI wall time in the closing note
   * - P4
     - The shadow register clocked by sload left untimed, and no derate.
     - medium
     - Not built yet: the register's flow comes with the model and the
       datasheet, and its rows are listed in signoff/pending.
     - logic_setup and logic_hold rows, pending
   * - P5
     - The core cannot reach top code without gain_switch, and the gain
       stage holds 91 units a side.
     - medium
     - The core bench drives the core through the real gain_switch, drawn
       and extracted with it in the core's configuration. The array holds 91 units a
       side (7 fixed, 42 load-side, 42 dump-side) in 13 rows of 14 with a
       dummy at each row end, and LVS matches it. The dummies keep the
       npn13G2 footprint without the emitter window, so the extraction holds
       no device there.
     - core_gain row; LVS of the core

5 Review of the drawn core
==========================

The core as drawn was read again as a design review: the layout scripts and
the sign-off's extracted netlist, the leaf netlists, the benches, the
measurement code and its tests, the det_out waveform of the typical testmode
run, and one clean-clone CI run. It gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - The sign-off's extraction rebuilds every parallel group of 5 or 7
       Nx = 1 gain-stage units as one Nx = 5 or Nx = 7 device, with less
       substrate capacitance and one mismatch draw. With the units split
       back, the gain ripple at slow_hot is 3.016 dB against 3 dB.
     - high
     - ``make asdrawn`` runs ``signoff extract`` and ``layout/asdrawn.py``,
       which splits each merged group back into its Nx = 1 units where the
       schematic holds exactly that many on the same nodes (210 HBTs, as
       Magic finds emitters). Both configurations sign off on that netlist
       with ``extracted``, and the crossed-feedback fault rebuilds it. The
       load-side units of the array are gathered into four columns a side,
       so eight output lines cross the array in place of fourteen, and the
       gain stage's supply end and coils were re-tuned
       (the gain stage's design-failure notes). On that netlist, in
       the clean-clone CI run at 79cddce (2026-12-21), the ripple is 2.44 dB
       at slow_hot, its worst corner, with a least gain of 15.20 dB, S11 of
       -9.15 dB and op1db of -9.84 dBm there, and the 30 mismatch samples
       give steps of 2.01 to 2.67 dB and a range of at least 16.67 dB.
     - sparam and codes at the four corners on the as-drawn netlist;
       ``tests/test_asdrawn.py`` counts 91 drawn units a side in the GDS
   * - D2
     - Power-up overstressed HBTs: the channel bench ramped its supplies in
       1 ns, and the detector's sinks hang on vmf behind 84 ns.
     - medium
     - The supplies and iref rise together in 1 us or longer, an operating
       condition. ``benches/powerup.sp`` ramps them so, with no tone, and
       prints the greatest VCE of every HBT over the run. vmf was not made
       faster: both ways tried raised the detector's replica cascode over
       1.5 V during the ramp (the detector's design-failure notes, note 26).
       The greatest VCE over the
       ramp is 1.438 V, on the detector's replica cascode at slow_cold
       (the clean-clone CI run at 79cddce (2026-12-21, extracted core, gain_switch, detector and register as schematics)).
     - powerup_vce row at the four corners
   * - D3
     - The power-up settling figures took their final values from the
       reading window, so an unsettled node read settled.
     - medium
     - powerup.sp takes each final value from an operating point of the
       same netlist in the same deck and prints the time after which each
       bias node and det_out stay within 1 % of it. The channel bench starts
       from its operating point with DC sources and prints how far its
       gains and bias nodes move in its reading windows.
     - powerup bench; channel bench's moves
   * - D4
     - The detector follower's current-sense loop had no stability bench.
     - low
     - ``benches/det_loop.sp`` breaks the loop at M7's gate through 1 GH
       and 1 F and prints the loop gain at rest, the phase margin and the
       gain margin. The phase margin is 121.9 deg at fast_cold to 161.8 deg at
       slow_hot, with a loop gain at rest of 0.4 to 3.2 dB
       (the clean-clone CI run at 79cddce (2026-12-21, extracted core, gain_switch, detector and register as schematics)).
     - detector_loop_margin row (at least 45 deg) at the four corners
   * - D5
     - Test-mode readings of the top codes still moved 1.3 to 3.1 % over the
       last nanosecond of the tone at typical.
     - medium
     - The tone lasts 10 ns at codes 0 to 5 and 12 ns at codes 6 and 7, and
       the bench prints each reading's move over its last nanosecond as a
       share of the reading. The greatest move is
       0.42 % at slow_hot (the clean-clone CI run at 79cddce (2026-12-21, extracted core, gain_switch, detector and register as schematics)).
     - testmode_settled row (at most 1 %) at the four corners
   * - D6
     - The common-mode stability picks over codes and frequency were
       untested.
     - medium
     - Tests with Scc that differs by code and by frequency, the worst at
       either band edge and at either of two codes, with k 1.25625 and
       mu 1.1111 worked out by hand and k 1.8325 and mu 1.3105 typed in.
       A min swapped for a max over codes or over frequency fails them.
     - pytest (``tests/test_post.py``)
   * - D7
     - gain_switch is drawn but the channel simulated its schematic.
     - low
     - Not closed. Given its layout key, the channel's operating points at
       slow_cold failed with the extraction in every setting tried, while
       the schematic converges (the convergence note, section 11). The
       channel keeps the schematic, the item is listed in
       ``signoff/pending``, and the README says so.
     - ``signoff/pending``; the convergence note's one-state runs
   * - D8
     - Stale and untagged figures in this table, the stretch miss in no
       printed list, and a fixed kit path in the register's netlist script.
     - low
     - R6, L2, L3 and L8 are refreshed from the run named in each. The
       stretch miss is listed in ``signoff/pending`` with its figure.
       ``logic/netlist_to_spice.py`` stops when PDK_ROOT is unset.
     - this table; the pending list; ``tests/test_logic_netlist.py``
   * - D9
     - ``make mc`` started eight simulations at once, with no way to limit
       them.
     - low
     - ``JOBS`` reaches every signoff call as ``-j``.
     - ``make -n mc JOBS=2``

6 Review of the plan for the core as drawn, the model and the datasheet
=======================================================================

The plan for the core as drawn and the two pieces of work after it was read
against the specification, the earlier reviews and the sign-off's help. It
gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - Q1
     - A layout fault rerun on a project-made extracted netlist would
       simulate the clean netlist.
     - high
     - One make target (``asdrawn``) goes from the GDS through
       ``signoff extract`` to the split netlist, the crossed-feedback
       fault's build names it, and ``make layout``, which the undrawn-unit
       fault builds, leaves it out.
     - faults check of ``signoff/licwave.toml``
   * - Q2
     - The interstage node is not labelled in the layout's top cell, so a
       model that probes it stops under a layout fault.
     - high
     - Not built yet: it comes with the model, whose rows and fault are
       listed in ``signoff/pending``.
     - model_agreement row and its fault, pending
   * - Q3
     - A 1 us supply ramp under a 14 GHz tone would take hours a corner.
     - high
     - The channel bench starts from its operating point, and power-up has
       its own bench without a tone. The channel bench
       takes 2.8 min at its slowest corner and the power-up bench 2.7 min
       (the CI run at 79cddce).
     - main_function rows; the powerup bench's time
   * - Q4
     - CI was over its CPU aim and the plan adds benches.
     - medium
     - Each new bench was timed at the four corners before it went in; the
       CI run's CPU minutes are given below.
       The CI run at 79cddce and the CPU
       minutes of each bench are given in the closing note of this work; the
       spec group alone needed 166 CPU minutes against the aim of 100, most
       of it in testmode, p1db and the 30 mismatch samples of codes.
     - each closing note's CPU table
   * - Q5
     - No whole-channel row can be tagged extracted while the detector and
       the register have no layout.
     - medium
     - Not built yet: the datasheet keeps the sign-off's tag and says which
       cells each row simulates extracted.
     - the datasheet's results, pending

7 Review of the operating facts
===============================

The README was read against the register's RTL, the locked corners and the
crossed runs, and gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - U1
     - The README lacked the reset rule, register word, iref and vdd_logic,
       so rst_n tied high can force an unknown code, and claimed crossed
       rows met without testmode.
     - low
     - Facts added to sections 1 and 2, crossed claims narrowed.
     - README, crossed-corner table
