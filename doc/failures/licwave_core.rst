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
