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

3 Gain-stage input pair and reference sinks near 1.5 V
------------------------------------------------------

Run: dc bench, fast_cold, schematic, 2026-12-20.

The dc bench's pass at 2.75 V and 85 C gave 1.487 V collector to emitter on
the gain-stage input pair (QIP, QIN) and 1.451 V on the two reference sinks
(QS) under the PMOS mirror, against 1.5 V and a design aim of 1.45 V that
leaves room for extraction. The pair's collector follows vcas2, 0.2 V below
vdd, while its emitters follow vb2, so RB2 was lengthened from 1.81 kohm to
2.01 kohm, which lifts vb2 by 50 mV and gives the gain-stage tail the same
50 mV more headroom. The pair then read 1.449 V. RSP above the reference
sinks was lengthened from 1.5 kohm to 1.6 kohm, 20 mV more drop at 200 uA,
for the sinks.

4 Gain-stage input pair over 1.5 V with fast resistors
------------------------------------------------------

Run: ``make crossed`` (dc bench, extracted core), 2026-12-20.

At the crossing of slow transistors with fast passives (ss, HBT wcs, rppd
and cap_cmim bcs), the dc bench's pass at 2.75 V and 85 C gave the gain
stage's input pair 1.509 V between collector and emitter at code 0. vcas2
was 2.571 V, as at fast_cold, but vb2 was 33 mV lower (1.171 V against
1.204 V), because the 250 uA through the low-resistance RB2 sets it. RB2 was
narrowed from 1 um to 0.88 um at the same 7.46 um length, 2.0 kohm to
2.3 kohm, which fits the drawn unit row without moving the vss rail below it.
The same run then gave the pair 1.458 V and the tail 0.298 V in place of
0.269 V (``signoff sim benches/crossed_corners.toml dc --corner
fast_passives``). At the locked corners the greatest VCE fell from 1.450 V to
1.443 V at fast_cold, where the detector's squaring pair is now the highest,
and the pair's base-collector junction at slow_cold went from 0.19 V to
0.26 V forward, far from conduction at -40 C.
