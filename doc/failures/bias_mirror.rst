bias_mirror design failures
===========================

The notes below record what failed while the bias was brought up with the
other blocks. Figures are from the schematic in ngspice.

1 Cascode base of the gain stage too soft for code changes
-----------------------------------------------------------

vcas2 first came from 1 kohm to vdd carrying 200 uA from two unit sinks. In a
channel transient at typical a change from code 0 to code 7 drew the charge of
seven segment lines from vcas2, which fell from 2.30 V to 1.97 V and took more
than 10 ns to recover, and the top-code gain fell from 23 dB to about 0 dB for
the length of the run. vcas2 now comes from 200 ohm carrying 1 mA from ten unit
sinks, with 1.2 kohm below it to keep the sinks under 1.5 V. The same step then
dips vcas2 by 86 mV and the gain is back within 2 ns.

2 Slow start of the PMOS mirror
-------------------------------

With 1 um long thick-oxide PMOS, the shared gate of the mirror carried about
1 pF, which the 200 uA reference branch pulled down at 0.2 V/ns. After a 1 ns
supply ramp the tail bases stayed near 0.2 V for 6 ns (channel transient,
typical). The mirror devices are now 0.5 um long with half the width, a
quarter of the gate area, at the same currents.
