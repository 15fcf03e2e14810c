..
   ==========================================================================
   gain_switch.rst   design failures met on the segment switch
   ==========================================================================

gain_switch design failures
===========================

The notes below record what failed while the segment switch was sized. It
was sized with a stand-in of vga_stage (both halves of each segment on one
base line, 60 uA a unit) and vcas2 from a 200 ohm rppd carrying 1 mA. The
switch transient and device benches of that work were not kept, so their
figures are left out. The switch is covered in the sign-off configuration by
the dc bench (the on-level spread at every code and corner) and by the
channel bench (code changes from code_in).

1 On-switch sized to the 300 ohm bound
--------------------------------------

A segment line drives the units of both halves, so the 12-unit line carries
the base current of 24 units. At slow_hot, where the current gain is lowest,
300 ohm on that line would drop several times the 0.2 mV allowed. The
on-switches are now 22 um of sg13_hv_pmos for each unit they serve, up to
264 um.

2 Skewed gate drivers doubled the vcas2 step
--------------------------------------------

To open each switch before its partner closes, the last driver stage was made
to pull up harder than down. The vcas2 step for a 6 to 7 code change nearly
doubled, because the gate charge of the opening switch reached vcas2 before
the closing switch took it back. The drivers are symmetric again, so gl and
gd cross together and the two gate charges cancel on vcas2.

3 Off-level sink above 1.5 V during a full code jump
----------------------------------------------------

The first off level was one VBE under vdd from a diode-connected unit, with
6.5 kohm and one 100 uA sink below it and 2 pF on voff. A 0 to 7 code change
dumps the charge of seven segment lines into voff, and at fast_cold the sink
went over 1.5 V collector to emitter. A resistor divider in place of the diode
(3.5 kohm with 12 pF) recovered too slowly. The off level is now two
diode-connected units over 3.25 kohm and two unit sinks (200 uA), with 20 pF
on voff, so the sinks pull voff back at about 10 mV/ns.

4 Full code jump too slow with the segment-line capacitors
----------------------------------------------------------

vga_stage places 0.2 pF of cap_cmim on every segment line and 0.6 pF on vcas2.
A 0 to 7 change at slow_hot draws their charge from vcas2, and the 2-unit
line trailed the recovering vcas2 by more than 0.5 mV for several ns. A 20 pF
reservoir on vcas2 inside the cell slows the ramp, and the three smallest
on-switches are 88 um wide, so their lines follow vcas2 closely.

5 Reservoir capacitors over the MIM area limit
----------------------------------------------

The 20 pF on voff and on vcas2 were each drawn as one cap_cmim of 115.5 um
square (13,340 um2), over the 5,625 um2 that rule MIM.g allows a device. Each
is now one instance of three 66.7 um squares (m = 3, 4,450 um2 each), the
same area and capacitance, with the Metal5 plate on vss. Three separate
instances gave the same circuit, but the dc bench's operating point at
2.75 V and 85 C then stalled (section 8 of the vga_stage note).

6 First layout refused by DRC and LVS
-------------------------------------

``layout/gain_switch.tcl`` draws the cell with Magic's device generators. Its
first versions failed in ``signoff run signoff/licwave_core.toml``
(2026-12-20) for the reasons below. Once the devices sat where the script
meant them, LVS matched, including the two reservoirs as three drawn cap_cmim
each against the schematic's m = 3.

- ``gencell`` puts the corner of a MOS guard-ring metal 0.08 um below and left
  of the box, not the corner of the well. Every device landed 0.77 um low and
  left, its ring missed the rail, the floating wells gave NW.b1 with metal
  spacing errors, and LVS found sl6 and sd6 shorted. Devices are now placed
  by the ring metal.
- With the gate contact on one end only (``topc 0`` or ``botc 0``) the
  generator ends pSD 0.22 um past a PFET gate (pSD.i, pSD.i1) and brings the
  ring's pSD within 0.3 um of an NFET gate (pSD.j, pSD.j1). Both ends are
  contacted again.
- The generator's joined gate bar on Metal2 (``conn_gates 1``) comes 0.15 um
  from the ends of an nmos source or drain strip (M2.b), and its Metal1 bar
  sat 0.185 um from a ring widened by the rail (M1.e). The gates are joined
  by a Metal2 skirt on the channel side instead, the single rail-side pads
  are lengthened for M2.d, and the sources reach the rail on Metal3 outside
  the ring.
- In the 0.5 um lv_nmos the generator's own source and drain Metal2 ends
  0.1 um from its gate pads (M2.b) and is under the Metal2 area. That device
  is drawn without the generator's source and drain vias. It gets one Via1
  in the middle of each strip, and its Metal2 is led out past the ring.
- Magic's cap_cmim generator clamps a side to 30 um and only prints
  "Capacitor width must be <= 30.0". The 66.7 um squares are drawn with its
  side limit raised to 75 um, the square that MIM.g allows.
