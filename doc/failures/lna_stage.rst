..
   ==========================================================================
   lna_stage.rst   design failures met on the input stage
   ==========================================================================

lna_stage design failures
=========================

The notes below record what failed while the input stage was sized. Figures
are from the schematic in ngspice.

1 Feedback resistor length given without its unit
-------------------------------------------------

The first netlist of the stage gave its feedback rppd a length of 2.69 in
place of 2.69e-6. The kit's resistor model took 2.69 m and behaved as a near
short, and the base-to-collector gain of the stage was 0.9 dB at 14 GHz with an
input return loss of -3.4 dB. With the length in metres the stage gives
17.7 dB base to collector, 11.5 dB from the source EMF and an input return loss
of -23 dB at 14 GHz. Every rppd and cap_cmim size in the schematics is now
written in metres.

2 Input match lost to bottom plates and coil routes
---------------------------------------------------

Run: ``stage_gain`` bench, slow_hot, schematic, 2026-12-20. The rows of the
table below were run with the same circuit and measures, with the coils and
Rf set as given in each row.

The supply rppd (16 ohm) was drawn 0.35 um long, under the 0.50 um of rule
Rppd.e. It is now 12.4 um wide and 0.50 um long at the same value.

cap_cmim has no bottom-plate node, so its Metal5 plate to substrate was
missing from the schematic. The plate capacitance is estimated from the
kit's layer capacitances (7.1 aF/um2 and 27.5 aF/um for Metal5 to substrate)
with the plate 0.6 um larger than the MIM on each side. The input coupling
capacitor turns its Metal5 plate to the pad side (14 fF on inp), the feedback
capacitor keeps it on the base (4 fF), and the interstage capacitor turns it
to the first-stage collector (7.8 fF). Each core-to-coil connection carries
8 fF for 100 um of TopMetal2 at 4 um.

With these loads and the first coil set (0.25, 1.0 and 2.0 nH from the
collector) the input return loss at slow_hot fell from -8.33 dB to -5.84 dB
at 20 GHz, where the differential input impedance was 165 - j138 ohm. The
extra capacitance on the collector lowers the loop gain at 20 GHz, so the
shunt feedback no longer pulls the input down to 100 ohm. Leaving out the
14 fF on inp moved the figure by 0.3 dB only.

The table below gives the channel at slow_hot, top code, with the first
gain-stage coils, for a few of the first-stage coil sets and feedback
resistors that were run. L13 is at the collector, L11 at the supply end.

=====================  ==========  ==========  ============  ===========
L13, L12, L11 (nH)     Rf (ohm)    S11 (dB)    ripple (dB)   least gain
=====================  ==========  ==========  ============  ===========
0.25, 1.0, 2.0         384         -5.84       4.85          15.99 dB
0.5, 0.3, 1.0          384         -7.84       3.47          16.83 dB
0.9, 0.3, 2.0          334         -9.30       2.69          16.96 dB
0.9, 0.3, 3.0          295         -11.05      2.13          16.27 dB
0.9, 0.15, 3.0         263         -13.54      2.10          15.35 dB
=====================  ==========  ==========  ============  ===========

A capacitor across Rf (10 fF and 20 fF) made the match worse (-6.6 dB and
-5.6 dB), and an Nx = 4 gain-stage pair did not help (-7.6 dB against
-7.8 dB). The stage now has Rf at 295 ohm (2 um by 2.0 um) and coils of 0.9,
0.3 and 3.0 nH. L13 peaks the collector so that the load still rises at
20 GHz. With the new loads and the lower Rf together, the noise figure at slow_hot
rose from 4.40 dB to 4.88 dB. Lower values of Rf were not taken, because each
40 ohm step costs about 0.6 dB of the least gain.
