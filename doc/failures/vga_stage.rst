..
   ==========================================================================
   vga_stage.rst   design failures met on the gain stage
   ==========================================================================

vga_stage design failures
=========================

Every figure below is from the schematic netlist (``build/xschem/vga_stage.spice``),
simulated with ngspice through ``signoff sim``. The gain-stage design benches drive
the real ``lna_stage`` through a 1 pF cap_cmim, use ideal DC sources in place of
``bias_mirror`` and ``gain_switch``, and load the output with 100 ohm differential,
40 fF a side and 15 fF a side for the detector. The benches named here are the
design bench (AC, codes and operating point), the zload bench (output impedance)
and the p1 bench (14 GHz transient).

1 Load resonance below the band
-------------------------------

Run: zload and design benches, typical.

The first load had coils of 0.6, 0.4 and 0.15 nH and a 14 ohm supply rppd. It
resonated near 11 GHz, and without the 100 ohm load the output impedance at 14 GHz
was only 39 - j77 ohm a side. The 49 unit collectors give about 139 fF, not the
110 fF expected, and with the wire estimate, the output load and the detector the
output sees 204 fF a side. The supply rppd also put 14 ohm in series with the
coils. Cutting the coils to 0.19, 0.2 and 0.26 nH and the supply rppd to
2.5 ohm gives 252 - j72 ohm at 14 GHz in the stage bench. Section 6 gives the
coil set that the channel carries.

2 Input match at slow_hot
-------------------------

Run: design bench, slow_hot.

With an Nx = 8 input pair the channel S11 reached -6.7 dB at 20 GHz. The input
capacitance of the pair loads the output of the first stage, whose shunt feedback
then matches worse at the top of the band. The pair was cut to Nx = 5, which gives
-8.7 dB at slow_hot and costs about 1 dB of gain. Nx = 4 would give -9.7 dB.

3 Gain ripple against the 250 ohm load (open)
---------------------------------------------

Run: design bench, all four corners.

With 250 ohm real a side at 14 GHz the output pole (204 fF against 42 ohm) leaves
the channel about 3 dB lower at 8 GHz than at 14 GHz. The first stage is flat
within 0.4 dB over the band, so the ripple comes from this load. The table below
gives the ripple of the channel over 8 to 20 GHz at the top code with the
0.19, 0.2 and 0.26 nH coils, for R1P and R1N at 125 ohm and at 60 ohm (192 ohm
real a side at 14 GHz).

=====================  ===========  ===========  ===========  ===========
R1P, R1N               typical      slow_hot     slow_cold    fast_cold
=====================  ===========  ===========  ===========  ===========
125 ohm                3.15 dB      2.78 dB      3.19 dB      3.42 dB
60 ohm                 2.76 dB      2.44 dB      2.79 dB      3.01 dB
=====================  ===========  ===========  ===========  ===========

An optimisation of the coils and both damping networks on an ideal model of the
load did not bring the ripple under 3 dB at every corner while the load stayed at
250 ohm. With 125 ohm the p1 bench gives an output compression point of
-8.2 dBm at typical, -8.8 dBm at slow_hot and -7.6 dBm at fast_cold. The 60 ohm
value lowers the loaded impedance at 14 GHz by about 0.3 dB, and its compression
point was not simulated. Even then fast_cold stays just above 3 dB, so this choice
is open.

4 Emitter-node capacitor
------------------------

Run: design bench, typical, slow_hot and fast_cold.

A cap_cmim of 300 fF to 1 pF between the two emitter nodes was tried to tilt the
gain down with frequency and lift the 8 GHz edge. It cost far more gain than the
8.7 ohm of 1/gm at the emitter node suggests, 1.7 to 6.6 dB at 14 GHz at typical
and 2.6 to 8.4 dB at slow_hot, and raised the ripple at slow_hot to between 4.0
and 5.7 dB. It was removed.

5 Operating point at the slow corners
-------------------------------------

Run: design bench, slow_hot.

At the ss corner the first Newton step of every operating point returns NaN in
the HBT self-heating, so ngspice falls back to gmin stepping. A deck that reset
the circuit for each code spent over 15 minutes in true gmin stepping. Raising
``gmin`` to 1e-10 shortened a lone operating point to 8 s but left that loop
running past 15 minutes. The benches now change the segment lines with ``alter``
and take about 2 minutes at slow_hot. A damping rppd drawn 0.19 um long (60 ohm
at 2 um width) stalled the operating point twice in the same way, while the same
value at 4 um width and 0.65 um length did not, so every rppd of the cell is at
least 0.5 um long. The same start-up will slow any bench that solves many
operating points at the slow corners.

6 Load as integrated (open)
---------------------------

Run: sparam bench of the sign-off configuration, four corners.

The channel carries R1P and R1N at 60 ohm (w = 2 um, l = 0.19 um), the 2.5 ohm
supply rppd and the first coil set, 0.6, 0.4 and 0.15 nH, because that
combination was integrated and measured as a whole channel before the stage
bench above had settled its coils. Over 8 to 20 GHz at the top code it gives a
ripple of 2.13 dB at typical, 2.08 dB at slow_cold, 1.48 dB at fast_cold and
3.31 dB at slow_hot, where the row is missed. Its load is below the 250 ohm real
a side at 14 GHz that the gain stage was planned for. The 0.19 um resistor is
shorter than the 0.5 um that section 5 found safe at the slow corners, and the
slow-corner operating points of the sign-off run still converged. Moving to the
0.19, 0.2 and 0.26 nH set with 60 ohm is the next step, and needs a whole-channel
run first.
