gain_switch design failures
===========================

The notes below record what failed while the segment switch was sized. Every
figure is from the schematic netlist in ngspice, with the vga_stage stand-in
of the gain_switch benches (both halves of each segment on one base line, 60 uA
a unit) and vcas2 from a 200 ohm rppd carrying 1 mA with 5.4 pF.

1 On-switch sized to the 300 ohm bound
--------------------------------------

The device characterisation bench at slow_hot gave a current gain of 319 for an
npn13G2 unit at 60 uA. A segment line drives the units of both halves, so the
12-unit line draws 4.5 uA of base current and 300 ohm would drop 1.35 mV
against the 0.2 mV allowed. The on-switches are now 22 um of sg13_hv_pmos for
each unit they serve, up to 264 um, and the drop is at most 0.17 mV at
slow_hot.

2 Skewed gate drivers doubled the vcas2 step
--------------------------------------------

To open each switch before its partner closes, the last driver stage was made
to pull up harder than down. In the gs_tran bench at typical the vcas2 step
for a 6 to 7 code change grew from 56 mV to 97 mV, because the gate charge of
the opening switch reached vcas2 before the closing switch took it back. The
drivers are symmetric again, so gl and gd cross together and the two gate
charges cancel on vcas2.

3 Off-level sink above 1.5 V during a full code jump
----------------------------------------------------

The first off level was one VBE under vdd from a diode-connected unit, with
6.5 kohm and one 100 uA sink below it and 2 pF on voff. A 0 to 7 code change
dumps the charge of seven segment lines into voff, and in the gs_tran bench at
fast_cold the sink reached 1.59 V collector to emitter (1.25 V static). A
resistor divider in place of the diode recovered too slowly (3.5 kohm with
12 pF, a 42 ns time constant) and still gave 1.45 V. The off level is now two
diode-connected units over 3.25 kohm and two unit sinks (200 uA), with 20 pF on
voff, so the sinks pull voff back at 10 mV/ns.

4 Full code jump too slow with the segment-line capacitors
----------------------------------------------------------

vga_stage places 0.2 pF of cap_cmim on every segment line and 0.6 pF on vcas2.
With these in the bench, a 0 to 7 change in the gs_tran bench at slow_hot
drew about 1.3 pC from vcas2, which dipped 67 mV and recovered over 14 ns.
The 2-unit line (225 ohm) trailed the recovering vcas2 by more than 0.5 mV
until 7.6 ns after the change. A 20 pF reservoir on vcas2 inside the cell
slows the ramp, and the three smallest on-switches are 88 um wide, so their
lines follow vcas2 closely.
