lna_stage design failures
=========================

The note below records what failed while the input stage was sized. Figures
are from the schematic in ngspice at typical.

1 Feedback resistor length given without its unit
-------------------------------------------------

The first netlist of the stage gave its feedback rppd a length of 2.69 in
place of 2.69e-6. The kit's resistor model took 2.69 m and behaved as a near
short, and the base-to-collector gain of the stage was 0.9 dB at 14 GHz with an
input return loss of -3.4 dB. With the length in metres the stage gives
17.7 dB base to collector, 11.5 dB from the source EMF and an input return loss
of -23 dB at 14 GHz. Every rppd and cap_cmim size in the schematics is now
written in metres.
