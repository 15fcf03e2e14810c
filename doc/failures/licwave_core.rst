..
   ==========================================================================
   licwave_core.rst   design failures met on the drawn core
   ==========================================================================

licwave_core design failures
============================

The notes below record what failed while the core was drawn with
``layout/licwave_core.tcl``. DRC, LVS and extraction are those of
``signoff run signoff/licwave_core.toml``. Gain figures come from the core
bench (``benches/core.sp``, the core with its coils, the real gain_switch and
the 100 ohm load) on the extracted netlist, run with ``signoff sim`` on
2026-12-20.

1 Output tracks side by side
----------------------------

The first array ran the collectors of every row to three horizontal Metal4
tracks (vdd, rf_outp and rf_outn, 0.4 um apart) and joined the rows with three
Metal3 trunks 1 um apart. Extraction gave rf_outp 432 fF, of which 187 fF went
to rf_outn and 190 fF to vdd. With the stage sizes of that day the core bench
fell from 22.5 dB least gain on the schematic to 15.5 dB at typical and 6.2 dB
at slow_hot. Each array column now carries its output line on Metal5 and its
vdd line on Metal3, with the buses above the array, so the two supply-side
lines sit two metal levels apart. rf_outp came down to 90 fF.

2 What the extraction still costs
---------------------------------

With the stage sizes of 2026-12-20 the core bench gave a least gain of
15.55 dB at slow_hot on the extracted core against 18.35 dB with every
extracted capacitor taken out of the same netlist. Taking out only the
capacitors of one net group gave 17.64 dB for the gain-stage outputs, 16.29 dB
for the emitter nodes, 16.17 dB for the first-stage outputs and 15.86 dB for
the gain-stage inputs. The output lines of the 100 um array are most of it.
The gain-stage coils are outside the core and were tuned against a 10 fF
estimate of that wiring; tuning them against the extraction is open.

3 Input capacitor over the generator's size
-------------------------------------------

Magic's cap_cmim generator stops at 30 um a side. A 36 um input capacitor came
out as 30 um, and LVS refused it. The input capacitors are two halves of
25.45 um a side (m = 2), the same area, in the schematic and the layout.

4 rppd without EXTBlock
-----------------------

Magic writes rppd without EXTBlock (111/0), and the kit's LVS then finds no
resistor. ``layout/extblock.py`` adds it 0.18 um around the poly of every rppd
cell, the enclosure that rule Rppd.d asks for, after Magic has written the GDS.

5 A bridge across two capacitor plates
--------------------------------------

The two halves of each input capacitor were first joined by a Metal5 bridge
drawn over the gap between their bottom plates and some way into each plate.
LVS then found one plate of each side on a net of its own. The plates are now
joined by a Metal5 line that only touches their outer edges, and the base
reaches the top plates on TopMetal1 beside the capacitors, away from the
bottom plates.

6 Supplies left apart in the channel's configuration
----------------------------------------------------

The first run of the whole channel with the core's layout key gave a least
gain of -70.8 dB at typical (``signoff sim signoff/licwave.toml sparam``,
2026-12-20). The core's vdd and vss are drawn in pieces that the level above
joins, and only ``signoff/licwave_core.toml`` said so. Without ``joined`` the
extraction for the channel named each piece as a net of its own (vdd__ and
well nets), so most of the gain-stage array had no supply. Both
configurations now list vdd and vss as joined, and the same bench gives
19.49 dB.

7 Coils tuned on a 10 fF estimate
---------------------------------

With the coils of the schematic design, the extracted channel gave a least
gain of 14.92 dB, 4.14 dB of ripple and S11 of -7.75 dB at slow_hot
(``signoff sim signoff/licwave.toml sparam --corner slow_hot``, 2026-12-20).
Taking the extracted capacitors of one net group out of that run's netlist,
at the top code, showed where it went. The output lines (90 fF a side against
the 10 fF estimate) cost 2 dB at 20 GHz and most of the ripple, and the
first-stage output (29 fF against 8 fF) took S11 from -12 dB to -8.6 dB.
The interstage bottom plates were also counted twice, once by the extraction
and once by the estimate in licwave_rf. The estimate now lives in the core's
SPICE, which the extraction replaces.

The coils are outside the core, so they were retuned on the extracted
netlist. The attempts, from the sparam bench's deck rerun at the top code
with other coil values, gave the figures below at slow_hot and fast_cold.

.. list-table::
   :header-rows: 1

   * - Coils (L13, L12, L11 / L23, L22, L21, nH)
     - Ripple, slow_hot
     - Ripple, fast_cold
     - S11, slow_hot
   * - 0.9, 0.3, 3.0 / 0.35, 0.25, 0.25
     - 3.88 dB
     - 1.53 dB
     - -8.57 dB
   * - 0.9, 0.3, 3.0 / 0.23, 0.16, 0.16
     - 2.93 dB
     - 3.66 dB
     - -8.56 dB
   * - 0.9, 0.2, 4.0 / 0.26, 0.18, 0.18
     - 2.86 dB
     - 2.86 dB
     - -8.99 dB
   * - 0.9, 0.12, 4.0 / 0.26, 0.18, 0.18
     - 2.80 dB
     - 2.67 dB
     - -9.17 dB

Shorter gain-stage coils move its resonance up for the extra capacitance,
but at fast_cold the wider band then rises towards 20 GHz, so the two corners
pull the coils apart. A shorter L12 and a longer L11 flatten stage one at both.
The last set is the one kept. The ripple target of 2.5 dB is not reached on
the extracted core (2.80 dB at slow_hot against the 3 dB limit); reaching it
needs less capacitance on the output lines or a lower damping resistor in the
gain-stage load, both inside the drawn core.

8 Ripple over the target with every unit drawn
----------------------------------------------

Signed off with every gain-stage unit its own device, the channel gave a
ripple of 3.016 dB and a least gain of 15.18 dB at slow_hot (``signoff sim
signoff/licwave.toml sparam --corner slow_hot``, 2026-12-21, extracted core),
against the 3 dB limit and the 2.5 dB target. The same deck rerun at the top
code gave 2.59 dB at fast_cold. Sections 9 to 11 record the three attempts.
Their intermediate figures come from the sparam bench's deck rerun at the top
code, with the coil values and the supply-end resistor altered in the deck
(band 8 to 20 GHz, 0.5 GHz steps, the bench's own grid), on the extracted core
of each attempt, 2026-12-21. At the starting point this rerun gave exactly
the bench's 15.181 dB and 3.016 dB.

9 Load-side units gathered into four columns
--------------------------------------------

The array's output lines ran up every column, seven a side, because each
column held load-side and dump-side units of one side. The load-side units
(49 a side) now fill four columns a side, with three dump units among them,
and the other three columns a side hold dump units alone and carry no output
line. The map keeps the 13 by 14 array, 91 units a side, the row-end dummies,
mirrored rows, a row centroid of exactly 6 for every segment half and a
column centroid within 0.5 of the centre, as before. Extraction gives
rf_outp 73 fF in place of 90 fF (vss 32 fF, the cascode emitter node 12 fF,
the segment lines 15 fF, vdd 5.7 fF and rf_outn 5.2 fF). Most of what is
left goes with the 49 collectors and their via stacks, so it does not fall
with the line length.

The core bench gave 15.97 dB at slow_hot in place of 15.54 dB (``signoff run
signoff/licwave_core.toml``, 2026-12-21, SIGNOFF PASS). At the top code, with
the coils unchanged, the ripple became 2.65 dB at slow_hot and 2.87 dB at
fast_cold, where the 8 GHz edge is the low one.

10 Gain-stage coils alone
-------------------------

A grid of the gain-stage coils on the core of section 9 (L23 0.26, 0.30 and
0.34 nH, L22 0.18 and 0.22 nH, L21 0.18, 0.22 and 0.26 nH) found no set under
2.5 dB at both corners. Longer coils lift the 8 GHz edge at fast_cold and
lower the 20 GHz edge at slow_hot. The set with the lowest ripple at
slow_hot (the coils unchanged, 2.65 dB) left fast_cold at 2.87 dB, and the
best balance (L21 0.22 nH) gave 2.79 dB at slow_hot and 2.30 dB at fast_cold.
Halving the damping resistor R1 (30 ohm) on top of it did not help at
slow_hot (2.78 to 3.14 dB over four coil sets).

Splitting the channel's gain between the stages at the top code showed why.
At slow_hot the input stage is flat within 0.6 dB over the band, while the
gain stage peaks near 12 GHz and falls 2 dB to 8 GHz and 3.5 dB to 20 GHz. At
fast_cold the input stage rises 2.4 dB towards 20 GHz and the gain stage
varies 2.5 dB, so the coils that flatten one corner tilt the other.

11 Supply-end resistor of the gain stage
----------------------------------------

A larger supply-end rppd in the gain-stage load damps the gain stage's peak.
With the coils held, 10 ohm in place of 2.5 ohm took 0.9 dB off the peak near
12 GHz at slow_hot and only 0.3 dB off the 20 GHz edge, the lowest point. At
fast_cold it lowered the whole band by about 0.6 dB and the 8 GHz edge by
0.7 dB, which a longer L22 gives back. The figures below are at the top code
(L13, L12 and L11 unchanged at 0.9, 0.12 and 4.0 nH). The 2.5 and 6.7 ohm rows
are on the core of section 9, with the resistor altered in its extracted
netlist, and the 10 ohm rows on the core redrawn with it.

.. list-table::
   :header-rows: 1

   * - Supply end, coils (L23, L22, L21, nH)
     - Ripple, slow_hot
     - Ripple, fast_cold
     - Least gain, slow_hot
   * - 2.5 ohm, 0.26, 0.18, 0.22
     - 2.79 dB
     - 2.30 dB
     - 15.37 dB
   * - 6.7 ohm, 0.26, 0.18, 0.22
     - 2.44 dB
     - 2.39 dB
     - 15.20 dB
   * - 10 ohm, 0.26, 0.18, 0.22
     - 2.22 dB
     - 2.40 dB
     - 15.07 dB
   * - 10 ohm, 0.26, 0.20, 0.22
     - 2.30 dB
     - 2.26 dB
     - 15.05 dB
   * - 10 ohm, 0.26, 0.20, 0.24
     - 2.37 dB
     - 2.03 dB
     - 14.96 dB

The supply end was first drawn at 10 ohm (20 um by 0.5 um) with coils of
0.26, 0.20 and 0.22 nH. The sparam bench then gave ripples of 1.95, 1.84,
2.30 and 2.26 dB at typical, slow_cold, slow_hot and fast_cold, but the p1db
bench gave -10.12 dBm at slow_hot against the -10 dBm limit, where the core
of section 8 gave -9.31 dBm (``signoff sim signoff/licwave.toml sparam`` and
``p1db`` at the four corners, 2026-12-21). The gain stage compresses at its
input, so its output compression falls with its own gain at 14 GHz, and the
damping had taken 0.7 dB of that gain at slow_hot. The supply end is now
6.7 ohm (30 um by 0.5 um, 23 mV at the stage's 3.5 mA a side) in the
schematic and the layout, with coils of 0.26, 0.18 and 0.22 nH, which trades
part of the ripple margin for compression. The table below gives the channel
as it stands, from the committed benches on the extracted core (``signoff sim
signoff/licwave.toml BENCH --corner typical,slow_cold,slow_hot,fast_cold``,
2026-12-21).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - least gain, top code, 8 to 20 GHz
     - 18.77 dB
     - 20.08 dB
     - 15.20 dB
     - 21.81 dB
   * - ripple, top code
     - 2.09 dB
     - 2.00 dB
     - 2.44 dB
     - 2.39 dB
   * - noise figure, greatest in the band
     - 3.91 dB
     - 3.35 dB
     - 5.08 dB
     - 2.78 dB
   * - input return loss, every code
     - -15.88 dB
     - -16.35 dB
     - -9.15 dB
     - -14.17 dB
   * - output 1 dB compression
     - not rerun
     - not rerun
     - -9.84 dBm
     - not rerun
   * - smallest and largest code step
     - 2.19, 2.52 dB
     - no operating point
     - 2.19, 2.53 dB
     - 2.19, 2.52 dB
   * - greatest HBT VCE
     - 1.379 V
     - no operating point
     - 1.341 V
     - second pass stalled

The slow_cold column of the sparam bench covers codes 1 to 7 (section 12).
The p1db bench was run at slow_hot alone with this supply end. The 30
mismatch samples of the codes bench at 2.25 V and -40 C (``signoff sim
signoff/licwave.toml codes --corner typical --samples 30 --at vdd=2.25 --at
temp=-40``, 2026-12-21) give steps of 2.01 to 2.67 dB and a range of at least
16.67 dB, every operating point converging. The core bench gives 15.55 dB at
slow_hot (``signoff run signoff/licwave_core.toml``, 2026-12-21, SIGNOFF
PASS).

12 Operating points at slow_cold
--------------------------------

At slow_cold the sparam bench's operating point at code 0 failed dynamic
gmin, true gmin and source stepping, and its transient operating point ran
for 20 minutes without an answer, so that run was stopped. The first
operating point of the dc and codes benches failed the same way at
slow_cold, and the dc bench's second pass at fast_cold (2.75 V, 85 C) failed
at its first state. Rerunning the slow_cold decks with other gain-stage
netlists showed that this did not start with the supply end:

=====================================================  =======================
Core netlist at slow_cold                              First operating point
=====================================================  =======================
as drawn before section 9 (2.5 ohm, seven columns)     fails in dc and codes
section 9 (2.5 ohm, four columns)                      fails in dc and codes
10 ohm supply end                                      fails in dc, converges
                                                       in codes
6.7 ohm supply end                                     fails in dc and codes
=====================================================  =======================

In the sparam deck alone, the 6.7 ohm supply end failed at code 0 drawn at
two positions, and at code 0, 2 or 5 with the width set to 24, 27, 28, 29,
32 or 33 um in its extracted netlist. The 10 ohm core passed every code
there. The failure follows small changes in the netlist, as in sections 5 and 9
of the note on operating-point convergence.

Every run of this section simulated the drawn gain switch's extraction, which
the channel's configuration then named. With its schematic in its place (the
note on operating-point convergence, section 11), the 6.7 ohm core converged
in every state of sparam, dc and codes at slow_cold (``signoff sim
signoff/licwave.toml sparam dc codes --corner slow_cold --samples 0``,
2026-12-21): ripple 2.00 dB, least gain 20.08 dB, S11 -16.35 dB, greatest VCE
1.341 V, steps 2.19 to 2.52 dB.
