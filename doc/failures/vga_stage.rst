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
was only 39 - j77 ohm a side. The output capacitance is 204 fF a side, not the
110 fF expected. The cell gives 149 fF of it (about 139 fF from the 49 unit
collectors), and the output load and detector add 55 fF. The supply rppd also
put 14 ohm in series with the coils. The coils were cut to 0.19, 0.2 and 0.26 nH
and the supply rppd to 2.5 ohm, which gives 252 - j72 ohm at 14 GHz.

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
gives the ripple of the channel over 8 to 20 GHz at the top code for the load as
built and for R1P and R1N cut to 60 ohm.

=====================  ===========  ===========  ===========  ===========
R1P, R1N               typical      slow_hot     slow_cold    fast_cold
=====================  ===========  ===========  ===========  ===========
125 ohm (as built)     3.15 dB      2.78 dB      3.19 dB      3.42 dB
60 ohm                 ALT_T        ALT_SH       ALT_SC       ALT_FC
=====================  ===========  ===========  ===========  ===========

Optimising the coils and both damping networks together did not bring the ripple
under 3 dB at every corner while the load stayed at 250 ohm. The p1 bench gives an
output compression point of -8.2 dBm at typical, -8.8 dBm at slow_hot and -7.6 dBm
at fast_cold with the load as built, so the 60 ohm value trades margin that the
compression point does not need. This choice is open.

4 Emitter-node capacitor
------------------------

Run: design bench, typical, slow_hot and fast_cold.

A cap_cmim of 300 fF to 1 pF between the two emitter nodes was tried to tilt the
gain down with frequency and lift the 8 GHz edge. The emitter nodes of the 61 uA
unit devices are far less stiff than 1/gm suggests, so the capacitor cost 1.3 to
6.6 dB of gain at 14 GHz and raised the ripple at slow_hot to between 4.0 and
5.7 dB. It was removed.

5 Operating point at the slow corners
-------------------------------------

Run: design bench, slow_hot.

At the ss corner the first Newton step of every operating point returns NaN in
the HBT self-heating, so ngspice falls back to gmin stepping. A deck that reset
the circuit for each code spent over 15 minutes in true gmin stepping, and
``gmin=1e-10`` made it slower. The benches now change the segment lines with
``alter`` and take about 2 minutes at slow_hot. The same start-up will slow any
bench that solves many operating points at the slow corners.
