..
   ==========================================================================
   vga_stage.rst   design failures met on the gain stage
   ==========================================================================

vga_stage design failures
=========================

Every figure below is from the schematic netlists, simulated with ngspice
through ``signoff sim`` on the benches in ``benches/`` (sparam, p1db, load and
stage_gain). The load bench drives 1 A into one collector and out of the
other, so it reads the differential impedance, and its real part a side is
half the differential real part. An earlier version of the bench drove 0.5 A
each way and read half the true impedance. The figures of the first version
of this note that came from it, and from design benches that were not kept
(they held ideal DC sources in place of ``bias_mirror`` and ``gain_switch``),
are withdrawn.

1 Load resonance below the band
-------------------------------

Run: load bench, typical, schematic, 2026-12-20.

The first load had coils of 0.6, 0.4 and 0.15 nH (supply end first) with a
2.5 ohm supply rppd. The coils resonated the output capacitance (the 49 unit
collectors, the wire estimate, the 40 fF load and the detector) at 9.5 GHz,
with 205 ohm a side at the peak. At 14 GHz the load was
46.8 - j82.9 ohm a side, so with the 100 ohm load the collector saw 37.3 ohm a
side against the 42 ohm that the compression budget needs.

2 Input match at slow_hot
-------------------------

An Nx = 8 input pair loaded the first stage's collectors enough to take the
channel's input return loss above -8 dB at 20 GHz at slow_hot. The pair was
cut to Nx = 5. Section 2 of the lna_stage note gives the match as it now
stands.

3 Gain ripple against a 250 ohm load
------------------------------------

A first search aimed at 250 ohm real a side at 14 GHz as read by the 0.5 A
bench, and found the ripple near or above 3 dB at every corner. Its figures
came from a design bench that was not kept and are withdrawn. Section 7
gives the load that was kept.

4 Emitter-node capacitor
------------------------

A cap_cmim between the two emitter nodes was tried to tilt the gain down with
frequency and lift the 8 GHz edge. It cost far more gain at 14 GHz than the
1/gm at the emitter node suggests and made the ripple at slow_hot worse, so
it was removed.

5 Operating point at the slow corners
-------------------------------------

Run: sparam bench, slow_hot, schematic, 2026-12-20 (9 min 10 s wall time).

At the ss corner the first Newton step of every operating point returns NaN
in the HBT self-heating, so ngspice falls back to gmin stepping. The benches
change the segment lines with ``alter`` rather than resetting the circuit
for each code. A damping rppd drawn 0.19 um long stalled the operating point,
while the same value at 4 um width and 0.65 um length did not, so every rppd
of the cell is at least 0.5 um long.

6 Sizes outside the layout rules
--------------------------------

The tail device was one npn13G2 of Nx = 12, and R1P and R1N were 2 um wide
and 0.19 um long, most of their 60 ohm being contact resistance. The kit's
device stops at Nx = 10 and rule Rppd.e asks for 0.50 um. The tail is now two
devices, QT and QTB (Nx = 7 each, section 7), each with its own 18 ohm
emitter rppd, and R1P and R1N are 4 um by 0.65 um at the same 60 ohm.

7 Ripple and compression at slow_hot
------------------------------------

The channel missed the ripple row (3.31 dB) and the compression row
(-10.45 dBm) at slow_hot in the sign-off run of 2026-12-19. With the true
load figure of section 1 the cause is the same for both: the gain-stage load
peaked at 9.5 GHz, so the gain fell towards 20 GHz at the slow corner and the
collector impedance at 14 GHz was 11% short of the budget. The attempts are
listed below, all at slow_hot, top code. Ripple is from the stage_gain bench
(the sparam bench gives the same figure on the same circuit) and compression
from the p1db bench.

=====  ===============================================  ===========  ============
No.    Change                                           ripple       OP1dB
=====  ===============================================  ===========  ============
1      as signed off on 2026-12-19                      3.31 dB      -10.45 dBm
2      bottom plates, coil routes, first stage          2.13 dB      -10.78 dBm
       re-centred (lna_stage note, section 2)
3      gain-stage coils 0.25, 0.25 and 0.35 nH          1.85 dB      -9.50 dBm
4      as 3, tail 7 mA                                  1.78 dB      -8.13 dBm
=====  ===============================================  ===========  ============

In attempt 2 the 8 fF routes on each output and tap lowered the resonance
further, and compression moved the wrong way. The coil set of attempt 3
was chosen from a sweep of all three values at slow_hot, typical
and fast_cold. Smaller coils raise the 20 GHz edge and the 14 GHz load, and
the 8 GHz edge falls, so the total was set where the fast_cold ripple (the
highest of the four corners) stays near 2 dB. The load bench then gives
72.3 - j135.9 ohm a side at 14 GHz at typical, 42.1 ohm a side with the
100 ohm load, with the peak at 11.5 GHz. Attempt 4 raises the tail from 6 to
7 mA as the plan allows, for margin against extraction. It adds 2.5 mW and
about 0.6 dB of gain at slow_hot, and left the input return loss and mu
within 0.2 dB and 0.001 of attempt 3.

The table below gives the channel as it now stands, with the bias of section
3 of the bias_mirror note (sparam and p1db benches, schematic, 2026-12-20).

==========================  =========  =========  =========  =========
Figure                      typical    slow_cold  slow_hot   fast_cold
==========================  =========  =========  =========  =========
least gain, 8 to 20 GHz     20.93 dB   22.20 dB   18.08 dB   23.81 dB
ripple                      1.88 dB    1.77 dB    1.78 dB    2.09 dB
input return loss           -15.21 dB  -15.33 dB  -10.86 dB  -11.84 dB
OP1dB at 14 GHz             -6.81 dBm  -6.31 dBm  -8.11 dBm  -5.89 dBm
==========================  =========  =========  =========  =========

8 Operating point at 2.75 V and 85 C
------------------------------------

Run: dc bench, fast_cold, schematic, 2026-12-20.

After the resizing, the dc bench's operating point at code 7, 2.75 V and
85 C (the fast_cold run's second pass) failed gmin and source stepping, and
the transient operating point that ngspice falls back to ran for more than
10 minutes without an answer. Runs of that one point showed that the circuit
was not at fault. Restoring the interstage capacitors as they were, or
the gain switch's reservoir capacitors as one instance each, both of which
carry no DC current, let it converge in 8 to 10 s. The operating point at
this corner is sensitive to the order and count of the matrix entries. The
reservoir capacitors are now one instance each with m = 3, and the two tail
halves have their own emitter rppd. With these the dc bench converged at all
four corners with no transient operating point, in 2 min 26 s at fast_cold
and 2 min 30 s at slow_hot. The margin is not understood, so a later change
to any cell can bring the stall back. A ``.nodeset`` for the tail and cascode nodes in the dc bench is the
next step if it does.

9 Ripple on the core as drawn
-----------------------------

With every unit of the drawn array its own device, the extracted channel
missed the 2.5 dB ripple target at slow_hot (3.016 dB) and at fast_cold. The
output lines were shortened in the layout, and the supply-end rppd (RSP and
RSN) was raised from 2.5 ohm (80 um by 0.5 um) to 6.7 ohm (30 um by 0.5 um),
which damps the stage's peak near 12 GHz at slow_hot. The coils were then
retuned. At 10 ohm the ripple had more margin, but the stage's gain at
14 GHz fell far enough to take the output compression at slow_hot under its
limit. Sections 8 to 11 of the licwave_core design failures give the
attempts and the figures.
