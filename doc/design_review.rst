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
     - Planned: gain-stage load of at least 250 ohm real a side at 14 GHz.
       As integrated the load is lower, and op1db is -9.05 dBm at typical
       and -10.45 dBm at slow_hot in the sign-off run (schematic), a listed
       miss. The tail goes to 7 mA next.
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
     - Follower with a current-sensing pull-down on det_out; testmode gates
       its tone off while shifting, 8 ns of tone a code (64 ns in all), and
       the channel bench 15 ns. The 8 ns window proved too short for the
       low-code readings, which stay listed as misses.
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
     - Open. The drawn core will get a configuration of kind analog with
       DRC, LVS and extraction, and the layout fault will live there.
     - not built yet, listed in signoff/pending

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
     - The follower has a current-sensing pull-down and a clamp on its
       collector, so its VCE stays at or under 1.24 V with the top code's
       reading applied at every corner (detector transient, schematic).
     - testmode bench; the detector's own transient for the VCE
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
     - A copy of the pair current is taken out of the load, so det_out
       rests at 0.84 V at slow_cold and the top reading of 279 mV still fits
       (detector transient, schematic).
     - testmode bench at slow_cold
