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
