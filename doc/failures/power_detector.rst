power_detector design failures
==============================

The detector is a squaring pair (Q1, Q2, Nx = 2, emitters on a shared 110 ohm
resistor) against a matched replica pair (Q5, Q6) that carries no signal. The
pair current is mirrored into the load RL, and the replica current and a
bleed are drawn from it, so det_out rises by RL times the squared part of the
pair current. The replica's bases take the output's common mode from a
10 kohm divider across the output, so a common-mode step at a code change
moves both pairs alike. A follower with a current-sense pull-down drives the
pin. Notes
1 to 7 record the first detector, whose reading was a fall of det_out. Notes
8 to 20 record the present one. Figures come from the schematic netlist in
ngspice.

1 Class-A follower could not pull 10 pF down
--------------------------------------------

The first cut had a plain follower with one 100 uA unit sink. In the transient
at typical the top reading on det_out was 134 mV while the load node had
already fallen 209 mV, because the falling edge slews at 10 mV/ns and the final
approach has a time constant of 10 pF times VT/I (2.6 ns). The follower now has
a pull-down (Q7) whose drive rises when the follower current falls, so a full
top reading settles to 2% in 6 to 7 ns.

2 AC-coupled pull-down moved the mirror line
--------------------------------------------

The next version kicked the pull-down base through a capacitor from the
follower collector, with the base biased from vmir through 20 kohm. The kick
current returned into vmir and shifted every unit sink of the block, so the
load node drifted by 27 mV within the 15 ns of the top level (transient,
typical). The pull-down is now DC coupled: MS senses the follower current in RC
and feeds a local diode (Q7D), and vmir only carries base current.

3 Sense transistor with the wrong polarity
------------------------------------------

The first DC-coupled sense had its PMOS source at vdd and its gate at the
follower collector. Its current rose with the follower current and drove the
pull-down harder, so the operating point latched with about 1 mA in the
follower at every corner (operating-point bench). The source of MS now sits on
the follower collector and its gate on the fixed node gx, so the sense current
falls when the follower pulls up.

4 Lowest reading under 2 mV at slow_hot
---------------------------------------

With 19 fF coupling capacitors (ratio 0.75) and an 85 kohm load the lowest
level read 1.7 mV on the load node at slow_hot. The coupling capacitors were
raised to 37 fF (ratio 0.85, about 0.7 fF more load on the RF output), and the
pair current was doubled with the load halved to 42.5 kohm, which also halves
the effect of the follower base current on the load node. The lowest level now
reads 2.9 mV at slow_hot.

5 Zero level disturbed after the top level
------------------------------------------

After the top level the zero-input value was still 14 mV high when the next
level started (transient, slow_cold). The follower collector swings about 0.3 V
between its clamp and its rest level, and this charge reached the 42.5 kohm
load node through the collector-base capacitance of an Nx = 4 follower. An
Nx = 1 follower brings the error to 1.9 mV at slow_cold and 1.7 mV at typical.

6 Enable steering let the load node rise to vdd
-----------------------------------------------

When det_en fell, the pair line was pulled down faster than the replica line
rose, so for about 5 ns neither carried current while the cancellation current
stayed. The load node rose to 2.37 V and det_out to 1.61 V (transient,
typical). Scaled to 2.75 V this would put about 1.8 V across the pull-down Q7,
an estimate that was not simulated. Two NOR gates with an RC delay now close
each pull-down about 5 ns after the other line has been released, so both
devices conduct during the change. The cancellation line got its own copy of
the base divider, loaded by an always-pulled dummy line, because the shared
divider rose 36 mV during the overlap and raised the cancellation current
fourfold.

7 Steering overlap too long at slow_hot
---------------------------------------

With a 15 ns delay the overlap at slow_hot pulled the load node to 0.59 V and
det_out to 0.13 V, and det_out needed more than 40 ns to recover. The delay was
shortened to a 7.5 ns time constant. A det_en change still needs about 50 ns
before det_out is back within a few mV.

8 Falling reading left no room for the follower
-----------------------------------------------

With the reading as a fall of det_out, the follower's collector sat at a
fixed clamp, so its collector-emitter voltage grew by the whole reading. At
fast_cold, code 7 and -35 dBm the reading was 0.71 V and the follower settled
at 1.51 V and peaked at 1.70 V. The reading now rises. The follower's
collector sits about 0.45 V under vdd, so its collector-emitter voltage is
the rest drop in RL plus about 0.3 V, less the reading, and it falls as the
reading grows. The top reading is held near 0.5 V at fast_cold by the shared
emitter resistors and by a pair current that rises about fourfold from -40 C
to 85 C, which also keeps the lowest code above 2 mV at slow_hot.

9 Bias nodes settled over tens of ns
------------------------------------

The first detector kept 54 fF and 600 fF decoupling on its base lines behind
40 kohm dividers, so a code change moved det_out for about 25 ns. The base
resistors are now 5 kohm (0.3 ns with the coupling capacitors), the dividers
carry no capacitor, and the replica pair has its own divider, so pair base
current leaves the replica current alone.

10 Rest drop too large, sink in triode
--------------------------------------

A rest drop of more than 1.2 V in RL at slow_hot left det_out under 0.2 V,
so the hv NMOS sink left saturation and det_out was slow to follow a code's
reading. The load is now 17 kohm with a rest drop of 0.8 to 1.0 V.

11 Class-A follower too slow for the pin
----------------------------------------

A plain follower with a 300 uA sink and a 100 ohm series resistor settled the
10 pF pin with a time constant near 3 ns at slow_hot, set by VT/I, RL/beta
and the series resistor together. In det_step.sp at slow_hot it took 13.5 ns
to come within 1 % of a 191 mV rising step and 16.5 ns for the falling one.
The series resistor is now about 25 ohm, and the follower current is sensed
in R4, whose drop turns on MS and the pull-down M7 when det_out is above its
target, so the output resistance is divided by the loop gain.

12 Zero-input value followed vmir
---------------------------------

In the whole channel at typical the zero-input value still fell 1 to 4.5 mV
over the 2 ns before it was read, and more at higher codes, so the readings
of codes 0 to 5 came out 0.3 to 12 mV with cuts from 30 % to 85 %
(testmode.sp as in commit cf7e0aa, 36 ns windows). The bleed and the other
sinks took vmir directly, and the rest drop follows the bleed, so det_out
moves by the rest drop over VT plus the bleed's emitter drop, about 7 mV for
1 mV of vmir. Every sink of the detector now takes vmf,
vmir through 10 kohm and 8.4 pF (84 ns). det_step.sp steps iref by 0.3 % and
prints how far det_out has moved 10 ns later (iref_shift_mv). The bench reads the zero-input value before and
after the tone and takes their mean, so what drift is left cancels to first
order, and it prints that drift for each code.

13 Code changes kicked det_out through the output common mode
-------------------------------------------------------------

With vmir filtered, det_out still dipped 10 to 25 mV from 3 to 5 ns after
each code change at typical and took about 8 ns to recover, more at higher
codes (testmode.sp of commit 02211d7, with the detector before RMP, RMN and
the CCQ capacitors were added).
The output's DC level moves a few mV a code, and the coupling capacitors pass
that step to the pair's bases but not to the replica's, so only the pair
current moved. The replica's bases now see the same step through two
coupling capacitors from the midpoint of RMP and RMN, which is AC ground for
the differential signal and adds 10 kohm across the output.

14 Test-mode bench lost the tone amplitude
------------------------------------------

The readings of notes 12 and 13 are far too small, because the bench let the
integrator take 20 to 40 ps steps through the tone, about two to three points
a period. det_tone.sp runs 2 ns of the tone through the whole channel at
code 0 and gives the output amplitude for a 1 ps gear run, a 40 ps gear run
and the bench's own setting: 15.68 mV, 2.39 mV and 15.47 mV (-0.11 dB) at
typical. The
bench now integrates by trapezoid and keeps the step near 9 ps while the tone
is on by a dummy RC driven from the tone gate. The first detector's readings
came from the same kind of run and were low in the same way. With a 200 ps
step limit outside the tone the trapezoid stopped at slow_hot with a time
step too small at 35.6 ns, so the limit is 100 ps.

15 Figures before notes 18 to 20
--------------------------------

The figures below come from the schematic on 2026-12-20, each by
``signoff sim signoff/licwave.toml BENCH --corner CORNER``. The testmode
figures at typical came from the same deck with a 200 ps step limit outside
the tone, the others from the committed deck. The greatest VCE is over every
HBT of the channel for the whole run. The slow_cold run was stopped at its
20 minute limit, so the bench's limit is now 45 minutes and slow_cold has no
test-mode figure yet.

.. list-table:: testmode.sp, -35 dBm at 14 GHz
   :header-rows: 1

   * - Corner
     - Least cut (%)
     - Lowest code (mV)
     - Top code (mV)
     - Greatest VCE (V)
     - CPU (s)
   * - typical
     - 38.9
     - 5.87
     - 274.6
     - 1.408 (Q4)
     - 716
   * - slow_hot
     - 39.1
     - 3.02
     - 142.1
     - 1.401 (Q4)
     - 734
   * - fast_cold
     - 39.4
     - 6.66
     - 375.3
     - 1.432 (bias_mirror QC2)
     - 767
   * - slow_cold
     - not measured
     - not measured
     - not measured
     - not measured
     - over 1200

det_step.sp gives the overshoot and the time to come within 1 % of the top
code's reading at typical levels, for the rising and the falling step, at
each corner.

.. list-table:: det_step.sp
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Overshoot (%)
     - Rise (ns)
     - Fall (ns)
     - det_out 10 ns after 0.3 % more iref (mV)
   * - typical
     - 227.5
     - 0.21
     - 4.8
     - 7.1
     - -0.13
   * - slow_cold
     - 166.4
     - 0.67
     - 4.6
     - 6.7
     - -0.12
   * - slow_hot
     - 231.1
     - 0.18
     - 6.9
     - 9.3
     - -0.09
   * - fast_cold
     - 147.1
     - 1.21
     - 3.3
     - 4.5
     - -0.19

The tone is read 9 ns after it starts, so at slow_hot the top codes still
move by up to 0.6 % of their reading over the last 2 ns, and the zero-input
value read after the top code's tone is still falling, which lowers that
reading by 1 to 2 %. Both errors make the cut smaller, not larger.

16 Mirror filter starved the reference after power-up
-----------------------------------------------------

The filter on the detector's mirror line (10 kohm into 8.4 pF) hangs on the
iref node. After a 1 ns supply ramp the empty capacitor draws up to 78 uA of
the 100 uA reference through the 10 kohm, so every bias of the channel lags.
In the channel bench at typical, schematic, 2026-12-20, the input-stage base
bias vb1 stood at 0.77 V instead of about 1.3 V at 25 ns, and the top-code
gain read -0.88 dB. The channel bench now starts from the operating point
with the supplies on. The bias still needs about 100 ns to settle after
power-up, which is open: the filter needs a reference of its own that does
not draw on iref. Note 19 gives it one.

17 Disabled pair at 2.75 V and 85 C
-----------------------------------

With det_en low the squaring pair carries no current, so its emitters rest at
vss while its collectors sit one VBE under the cascode base, which is one VSG
of a PMOS diode under vdd. The dc bench's hot pass (2.75 V, 85 C, ff) reads
1.515 V collector to emitter on both pair devices with det_en low at every
code (extracted core, 2026-12-20), over the 1.5 V limit. The first answer
was a pull-down on the cascode base (RGD, 10 kohm, switched by MGD while
det_en is low), which note 18 replaces.

18 Cascode-base pull-down cut the follower off at enable
--------------------------------------------------------

With RGD and MGD in place, testmode.vce_max_v read 1.506 V at typical on the
follower Q4 (c4 to fe), against 1.408 V before. A hand run in ngspice of
the test-mode register sequence without the tone (schematic, typical,
2026-12-20) put the peak at 14.49 ns, 0.4 ns after the first sload edge
raises det_en. The cascode base gr then rises by 0.36 V in about 0.3 ns. Q3R charges the
replica collectors straight from the load node, while the charge for the
pair collectors reaches it only through the PMOS mirror, so ld dips 67 mV
within 0.2 ns. The 10 pF pin holds fe, the follower current collapses and
c4 rises from 2.01 V to 2.27 V through R4, which puts 1.50 V across Q4. The
follower's collector clamp and the sense pull-down played no part, and the
code and the tone did not matter.

A second attempt kept the pair biased while disabled and steered its current
into a device on the same collector and emitter nodes, with the pair's and
that device's bases each pulled 300 mV down by switched resistors. Base
lines moved by separate switches cannot hand the current over cleanly,
because the sum of two exponentials dips deeply at their crossing. The same
trace showed ga rising 0.23 V and ld falling 0.56 V, and Q4 reached 1.67 V.

The pull-down is gone, and the cascode base no longer moves with det_en.
The disabled pair's voltage is lowered instead by more current in the
keep-alive sinks QKA and QKB (RKA and RKB 2.2 um long, about 80 uA each in
place of 7 uA), which raises the VBE of Q3 in both states. QKB draws from the
load node what QKA adds through the mirror, so the rest drop does not
change. det_step.sp now raises det_en at 2 ns and prints the follower's
greatest VCE over the enable (enable_vce_v) and over the tone steps
(step_vce_v).

.. list-table:: signoff sim of det_step, schematic, 2026-12-20
   :header-rows: 1

   * - Detector
     - Corner
     - enable_vce_v (V)
     - step_vce_v (V)
     - step_mv
   * - with RGD and MGD
     - typical
     - 1.516
     - 1.398
     - 227.8
   * - with 80 uA keep-alive sinks
     - typical
     - 1.276
     - 1.407
     - 200.1
   * - with 80 uA keep-alive sinks
     - slow_hot
     - 1.317
     - 1.434
     - 194.5
   * - with 80 uA keep-alive sinks
     - fast_cold
     - 1.262
     - 1.378
     - 134.9

The top step reads about 12 % less with the larger keep-alive current, which
the cut does not see but the lowest code does. In the dc bench at fast_cold
(``signoff sim signoff/licwave.toml dc --corner fast_cold``, 2026-12-20) the
disabled pair reads 1.4445 V in the hot pass at code 7, and the greatest VCE
of the run, 1.4505 V, is on the gain stage's input pair (xvga xqip).

19 Mirror filter fed from its own diode
---------------------------------------

RMF and CMF now hang on a local diode (QFD with RFD, as the reference diode
QM with RM) that a copy of the reference (QF with RFE, base on vmir) feeds
through a 1:1 PMOS mirror (MPF, MPF2). iref then carries only the base
current of QF. Both mirror branches hold a 3 kohm resistor (RPF, RPF2), which
keeps QF under 1.5 V at 2.75 V and sets the two PMOS drains near the same
voltage, so vloc stays within 2.3 mV of iref at every corner
(operating point of the detector alone, 2026-12-20). The first try had
5 kohm there, which left QF 0.36 V across at slow_cold, with its base-collector
junction 0.5 V forward and vloc 3.4 mV under iref. The two branches draw
about 0.2 mA more from vdd.

channel.sp now ramps vdd, vdd_logic and iref from zero over 1 ns, runs with
uic, and reads the top code at 39.4 to 40 ns and the lowest code at 47.4 to
48 ns. The post script writes the time at which each bias node last left 1 %
of its value over the top-code window. bias_settle_ns is the latest of iref
and the two tails' emitter drops, which carry the tail currents. The run
fails when a node starts inside its band, as it would from an operating
point. At typical (``signoff sim signoff/licwave.toml channel --corner
typical``, schematic, 2026-12-20) iref settles in 2.6 ns, the first-stage tail
in 26.5 ns and the gain-stage tail in 19.8 ns. The input-stage base bias vb1
still rises about 0.5 % a nanosecond at 40 ns (settle_ns_vb1 = 36.7 ns), with
iref settled, so what holds it lies in bias_mirror or lna_stage and is open
there. The top-code gain reads 22.21 dB and the range 16.79 dB.

20 Test-mode run took 12 to 40 minutes a corner
-----------------------------------------------

The bench ran 300 ns with the tone on 10 ns a code and a 100 ps step limit.
Of that, the tone costs most. With the tone's step held near 9 ps, the whole
channel with the register takes about 5 s a nanosecond of tone on one thread
at typical, and about 0.6 s a nanosecond without it, and about 85 % of each
iteration is device evaluation (rusage of a 4 ns tone run by hand in
ngspice, typical).
A fixed 9 ps step limit needed a quarter fewer iterations than the dummy RC
but holds for the whole run, so the RC stays.

The bench now runs with KLU as the linear solver, which took 30 s for the
first 40 ns of the sequence against 46 s with the default solver (hand
runs). The first cut ran 201.5 ns. The register
shifts on a 1 ns clock during the fall after each tone. The windows follow
what the readings showed at typical:

* A code change kicks det_out by up to 10 mV at code 7 and takes 7 to 8 ns to
  come within 0.5 mV, without the tone. The zero-input value is read 7 ns
  after the sload edge. With it read at 3.5 ns, code 7's value still moved
  6.4 mV over the last nanosecond.
* The tone runs 5 ns a code, 40 ns in all. det_out then lies within about
  2 % of its final value. The top code moves 4.7 % and the others 1.4 to
  3.4 % over the last nanosecond. A shortfall that is the same fraction at
  every code leaves the cut unchanged and lowers the lowest reading.
* The second zero-input value is read 9.5 ns after the tone ends.

The post script and the rows are unchanged. That run took 5 min 50 s at
typical. At slow_hot and slow_cold it missed two rows, which notes 21 and 22
record, and it now runs 222.5 ns with 6 ns of tone a code (rf_time_ns 48 ns).

21 Follower over 1.5 V at slow_cold
-----------------------------------

The first test-mode run to finish at slow_cold read 1.510 V on Q4
(``signoff sim signoff/licwave.toml testmode --corner slow_cold``, schematic,
2026-12-20). There det_out rests lowest (about 0.45 V), so Q4 already sits
at 1.37 V with no tone, and when a tone stops the follower's current falls
and c4 rises toward c4x while the sense loop pulls det_out down. The
det_step.sp deck, run by hand in ngspice on the detector alone with the
slow_cold models, shows the same peak, 1.521 V at 2.6 ns after the tone
ends. R4 and R4X were raised together by 30 % (10 um and
55 um), which keeps the rest current at 220 uA and puts c4 and c4x 0.57 V
under vdd in place of 0.44 V. In the same hand runs the peak falls to
1.435 V at slow_cold, 1.314 V at typical, 1.332 V at slow_hot and 1.297 V at
fast_cold. A raise of 18 % gave 1.469 V at slow_cold.

22 Enable not settled for code 0 at slow_hot
--------------------------------------------

With code 0 read 17 ns after det_en rises, det_low_mv read 1.505 mV at
slow_hot against 2 mV (same run as note 20, slow_hot). det_out rests 27 mV
lower enabled than disabled at slow_hot and was still falling 1.1 mV a
nanosecond when the zero-input value was read, so the two zero-input values
of code 0 differed by 1.4 mV. det_out is within 0.1 mV of its final value
27 ns after the enable, so code 0 is now read 30 ns after it. In det_step.sp
at slow_hot the reading is only 92 to 95 % complete 5 ns after the tone
starts (the same hand runs), so the tone now runs 6 ns a code.

23 Present figures
------------------

The figures below come from the schematic on 2026-12-20, before the load
change of section 24, each from
``signoff sim signoff/licwave.toml BENCH --corner CORNER -j 1 --samples 0``
on the committed decks. Each run had one thread, with a second run on
another core beside it. The greatest VCE is over every HBT of the channel
for the whole run.

.. list-table:: testmode.sp, -35 dBm at 14 GHz, rf_time_ns 48
   :header-rows: 1

   * - Corner
     - Least cut (%)
     - Lowest code (mV)
     - Top code (mV)
     - Greatest VCE (V)
     - Wall time (s)
   * - typical
     - 39.0
     - 5.04
     - 226.3
     - 1.310 (Q4)
     - 433
   * - slow_cold
     - 38.9
     - 4.38
     - 229.0
     - 1.426 (Q4)
     - 386
   * - slow_hot
     - 40.7
     - 2.34
     - 113.0
     - 1.319 (Q4)
     - 413
   * - fast_cold
     - 39.1
     - 5.91
     - 312.3
     - 1.431 (bias_mirror QC2)
     - 428

Over the last nanosecond of the tone the readings moved less than 1.7 % at
typical, 2.1 % at slow_cold and 0.6 % at fast_cold, and 2.3 to 5.0 % at
slow_hot, where they therefore read a few percent low. The zero-input values
moved less than 0.2 mV over the nanosecond before they were read.

det_step.sp gives the overshoot and the time to come within 1 % of the top
code's reading at typical levels, and the follower's greatest VCE over the
enable and over the two steps.

.. list-table:: det_step.sp
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Overshoot (%)
     - Rise (ns)
     - Fall (ns)
     - enable_vce_v (V)
     - step_vce_v (V)
   * - typical
     - 200.7
     - 0.64
     - 4.8
     - 6.2
     - 1.159
     - 1.314
   * - slow_cold
     - 150.9
     - 2.07
     - 4.2
     - 5.9
     - 1.320
     - 1.435
   * - slow_hot
     - 193.5
     - 0.96
     - 7.4
     - 8.2
     - 1.190
     - 1.332
   * - fast_cold
     - 136.7
     - 2.29
     - 3.1
     - 3.9
     - 1.159
     - 1.297

The channel bench runs from power-up. The settling times are those of note
19, the latest of iref and the two tail currents being bias_settle_ns. The
channel runs at typical and slow_cold came before R4 and R4X were raised
(note 21), which touches only the follower.

.. list-table:: channel.sp, -40 dBm at 14 GHz
   :header-rows: 1

   * - Corner
     - Top-code gain (dB)
     - Range (dB)
     - iref (ns)
     - First tail (ns)
     - Second tail (ns)
     - vb1 (ns)
     - Wall time (s)
   * - typical
     - 22.21
     - 16.79
     - 2.6
     - 26.5
     - 19.8
     - 36.7
     - 240
   * - slow_cold
     - 23.29
     - 16.76
     - 4.1
     - 30.5
     - 19.7
     - 37.6
     - 250
   * - slow_hot
     - 19.03
     - 16.79
     - 4.5
     - 33.2
     - 20.0
     - 37.4
     - 255
   * - fast_cold
     - 25.33
     - 16.77
     - 1.5
     - 21.1
     - 19.4
     - 35.4
     - 280

The dc bench's hot pass (2.75 V, 85 C) gives the greatest VCE of the run
and the detector's own greatest, both on the disabled pair at code 7.

.. list-table:: dc.sp
   :header-rows: 1

   * - Corner
     - vce_max_v (V)
     - Detector (V)
   * - typical
     - 1.4172 (gain-stage input pair)
     - 1.3793 (Q1, Q2)
   * - slow_cold
     - 1.4031 (gain-stage input pair)
     - 1.3142 (Q1, Q2)
   * - slow_hot
     - 1.4031 (gain-stage input pair)
     - 1.3142 (Q1, Q2)
   * - fast_cold
     - 1.4499 (gain-stage input pair)
     - 1.4427 (Q1, Q2)

The power bench at typical reads 38.81 mW against 60 mW. The local
reference and the larger keep-alive sinks draw about 0.35 mA of it.

24 Lowest reading on the extracted core
---------------------------------------

With the core extracted and its coils retuned for flat gain, the gain at
14 GHz at slow_hot is about 2 dB below the schematic's, and the lowest code
read 1.42 mV against 2 mV (``signoff sim signoff/licwave.toml testmode
--corner slow_hot``, 2026-12-20). The load resistor RL went from 33 um to
48 um and the bleed's emitter resistor RBL with it, to keep the rest drop in
RL: 2.00 mV at slow_hot, but the follower reached 1.503 V at slow_cold,
because the bleed current does not fall exactly with its resistor. With RBL
at 5.6 um the follower held 1.419 V and the reading fell to 1.95 mV. RL at
54 um (about 28 kohm) with RBL at 6.3 um gives, extracted, 2.16 mV at
slow_hot, a least cut of 38.8 %, at most 1.441 V on the follower (slow_cold)
and 2.6 % overshoot in det_step (same bench, four corners, 2026-12-20). The
lowest reading keeps only 8 % of margin at slow_hot.

25 Channel bench judged power-up against its own reading window
----------------------------------------------------------------

The channel bench of note 19 ramped vdd, vdd_logic and iref from zero in
1 ns, which is no condition of use, and no row read the collector-emitter
voltage in that run. Its settling figures took each final value from the
top-code window at 39.4 to 40 ns, so a node still moving there read settled.
At typical on the extracted core vb1 read settled at 36.8 ns against that
window (``signoff sim signoff/licwave.toml channel --corner typical`` of
commit 6db7e1d, 2026-12-21).

The operating conditions now require the supplies to rise in 1 us or
longer, and no bench ramps them faster. The channel bench starts from its operating point with DC sources, the register in reset until
1 ns, and reads the top code over the eight periods before 6 ns and the
lowest code over the eight periods before 14 ns. It prints each gain's move
from the same reading 0.6 ns earlier and the greatest move of the six
bias nodes over the top-code window from the operating point that the run
starts at. Its settling figures moved to the power-up bench, powerup.sp.

powerup.sp ramps vdd, vdd_logic and iref together from zero over 1 us with
the top code on the pins, the register in reset and no tone, at a 1 ns step
ceiling for 1.5 us. Each node's final value comes from an ``op`` of the same
netlist in the same deck, and each settling time is the time from the start
of the ramp after which the node stays within 1 % of that value. A node that
starts inside its band or ends outside it fails the run. The deck reruns
itself with every HBT's collector and emitter saved, as testmode.sp does,
and prints the greatest VCE of every HBT of the channel over the run
(vce_max_v, row powerup_vce) and of the detector's own (det_vce_max_v).

With KLU the operating point of both decks failed at slow_cold in dynamic
and true gmin stepping, in source stepping and in the transient operating
point (``signoff sim signoff/licwave.toml powerup channel --corner
slow_cold``, 2026-12-21). With the default solver it converges, so both
decks leave KLU out.

26 Starting vmf faster overstressed the replica cascode
-------------------------------------------------------

Every detector sink (QKA, QKB, QBL, QG, QI, QI2) takes vmf, which follows
vloc through RMF and CMF (84 ns). During a 1 us ramp vmf lags vloc by up to
0.12 V, so the sinks start late. Two ways to start them sooner were run in
powerup.sp at slow_cold and fast_cold on 2026-12-21, each by a change to the
detector's netlist that was not kept:

* CMF at 2.8 pF (43.3 um square), 28 ns with RMF.
* QG, QI and QI2 on vloc, so that only the sinks that set the rest drop in RL
  (QKA, QKB, QBL) stay filtered.

The following table gives the detector's greatest VCE over the run, on Q3R
where no other device is named.

.. list-table:: powerup.sp, det_vce_max_v (V), schematic detector
   :header-rows: 1

   * - Detector
     - slow_cold
     - fast_cold
   * - as drawn in the schematic
     - 1.438
     - 1.339 (QG)
   * - CMF at 2.8 pF
     - 1.535
     - 1.406
   * - QG, QI, QI2 on vloc
     - 1.529
     - 1.397

At 1.6 V of supply the cascode base gr falls as soon as QG conducts, while
the rest current in RL is still small and holds ld near vdd, so Q3R takes
the difference. A late QG keeps gr near vdd until the supply is higher. With
a 1 ns ramp, hand runs of the detector alone put the follower and the pairs
far above 1.5 V with either change, because every bias is still off in the
first nanoseconds. vmf is therefore left as it is. Under the 1 us ramp of
the operating conditions Q3R keeps 62 mV of margin at slow_cold.

27 Test-mode readings still rising at the end of the tone
---------------------------------------------------------

With 6 ns of tone a code the readings of the top codes still rose over the
last nanosecond of the tone. testmode.sp now prints each reading's move over
its last nanosecond as a share of the reading (reading_move_pct_codeK) and
the greatest in size (reading_move_max_pct, row testmode_settled, at most
1 %). The following table gives that move before the change, from the
committed deck of commit 6db7e1d (``signoff sim signoff/licwave.toml
testmode --corner CORNER``, 2026-12-21, extracted core).

.. list-table:: testmode.sp with 6 ns of tone, move over the last nanosecond (%)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 5
     - Code 6
     - Code 7
   * - typical
     - -0.18
     - 1.22
     - 2.59
     - 3.09
   * - slow_hot
     - 4.93
     - 5.13
     - 6.12
     - 6.79

At slow_hot a fit of the last 3 ns of each reading to one exponential gave
time constants of 1.3 to 1.6 ns at codes 0 to 5, 2.0 ns at code 6 and
2.4 ns at code 7, where the follower and the load node swing furthest. The
slow part is most likely the load node, whose resistor RL (28 kohm) the
lowest reading needs, so the tone was lengthened rather than the detector
made faster. It
now lasts 10 ns at codes 0 to 5 and 12 ns at codes 6 and 7, 84 ns in all,
and the run is 258.5 ns long. The bench's time limit went from 15 to
30 minutes. The figures after the change are in note 29.

28 Follower loop margin
-----------------------

det_loop.sp holds the detector alone at rest (enabled, no tone, the gain
stage's output at its DC level through 42 ohm a side, 10 pF on det_out). The
deck reruns itself on a copy of the detector netlist in which M7's gate is
moved to a node of its own, fed from n7 through 1 GH for the operating point
and driven through 1 F by a 1 V ac source. The loop gain is minus v(n7) over
the gate's voltage from 10 Hz to 100 GHz. The post script prints the gain at
10 Hz (loop_gain_db), the last frequency where the gain falls through 0 dB
and the phase margin there (row detector_loop_margin, at least 45 deg), and
the gain margin where the phase first reaches -180 deg. A loop that never
reaches 0 dB prints no phase margin, so its row fails as not measured, and
it then prints the greatest gain (peak_gain_db) and 180 deg plus the phase
there (peak_phase_margin_deg). The loop gain at rest is only 0.4 to 3.2 dB,
so it crosses 0 dB at 15 to 115 MHz and the margins are wide.

29 Present figures
------------------

The figures below come from ``signoff sim signoff/licwave.toml powerup
det_loop channel testmode det_step --corner typical,slow_cold,slow_hot,fast_cold
-j 3`` on 2026-12-21 (commit 01bd622), with the core extracted as drawn, the
gain switch extracted and the detector and the register as schematics. The testmode
figures at typical, slow_cold and slow_hot come from the same command for
testmode alone at commit ed15687, whose deck steps gmin by a factor 7, and
those at fast_cold from commit 01bd622, because neither deck finished at all
four corners (note 30). Times are wall times of one ngspice run on one
thread, while other simulations shared the 8 cores, so they carry some tens
of percent of load.

The following table gives the power-up figures. Settling times are counted
from the start of the 1 us ramp.

.. list-table:: powerup.sp
   :header-rows: 1

   * - Corner
     - Greatest VCE (V)
     - Detector (V)
     - vb1 (ns)
     - vmf (ns)
     - det_out (ns)
     - Wall time (s)
   * - typical
     - 1.217 (Q3R)
     - 1.217 (Q3R)
     - 977
     - 1030
     - 1216
     - 116
   * - slow_cold
     - 1.438 (Q3R)
     - 1.438 (Q3R)
     - 979
     - 1096
     - 1390
     - 319
   * - slow_hot
     - 1.141 (Q4)
     - 1.141 (Q4)
     - 980
     - 1093
     - 1349
     - 199
   * - fast_cold
     - 1.420 (bias_mirror QC2)
     - 1.339 (QG)
     - 974
     - 990
     - 1124
     - 196

Every other bias node (iref, vcas1, vtail1, vb2, vcas2, vtail2, vloc, gr)
comes within 1 % by 996 ns at every corner. det_out follows vmf, because the
rest drop in RL follows the bleed.

The following table gives the follower loop's figures.

.. list-table:: det_loop.sp
   :header-rows: 1

   * - Corner
     - Loop gain at rest (dB)
     - Crossing (MHz)
     - Phase margin (deg)
     - Gain margin (dB)
   * - typical
     - 2.41
     - 63.6
     - 133.5
     - 41.5
   * - slow_cold
     - 2.44
     - 63.6
     - 132.0
     - 40.8
   * - slow_hot
     - 0.44
     - 15.1
     - 161.8
     - none below 100 GHz
   * - fast_cold
     - 3.17
     - 114.5
     - 121.9
     - 39.6

Each det_loop run takes about 2 s.

The following table gives the test-mode figures with the longer tone
(rf_time_ns 84). The move is the greatest over the eight codes, in size.

.. list-table:: testmode.sp, -35 dBm at 14 GHz
   :header-rows: 1

   * - Corner
     - Least cut (%)
     - Lowest code (mV)
     - Greatest move (%)
     - Greatest VCE (V)
     - Wall time (s)
   * - typical
     - 38.88
     - 5.36
     - 0.35 (code 1)
     - 1.342 (Q4)
     - 1059
   * - slow_cold
     - 39.26
     - 4.70
     - 0.25 (code 0)
     - 1.441 (Q4)
     - 1055
   * - slow_hot
     - 41.74
     - 2.19
     - 0.40 (code 0)
     - 1.361 (Q4)
     - 994
   * - fast_cold
     - 39.28
     - 6.77
     - 0.18 (code 5)
     - 1.432 (bias_mirror)
     - 1067

With 6 ns of tone (commit 6db7e1d, same command, shared machine) the bench
took 736 s at typical and 617 s at slow_hot, and the lowest code read
2.10 mV at slow_hot. The longer tone costs about 45 to 60 % more time and
gives the lowest code 4 % more reading. At typical the channel bench saves
about 280 s of that and the power-up bench adds about 120 s.

The following table gives the channel figures from the operating point. The
moves show both readings settled: each gain moves less than 0.01 dB over
0.6 ns and no bias node leaves its operating point by more than 0.003 %
over the top-code window.

.. list-table:: channel.sp, -40 dBm at 14 GHz
   :header-rows: 1

   * - Corner
     - Top-code gain (dB)
     - Range (dB)
     - Wall time (s)
   * - typical
     - 20.66
     - 16.99
     - 201
   * - slow_cold
     - 21.81
     - 16.96
     - 246
   * - slow_hot
     - 17.14
     - 17.01
     - 232
   * - fast_cold
     - 24.07
     - 16.94
     - 232

From power-up (commit 6db7e1d, 48 ns) the channel bench gave 20.65 dB and
16.99 dB at typical and took 482 s.

det_step.sp is unchanged and gives the figures below, 8 s a corner.

.. list-table:: det_step.sp
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Overshoot (%)
     - Rise (ns)
     - Fall (ns)
     - enable_vce_v (V)
     - step_vce_v (V)
   * - typical
     - 296.7
     - 0.65
     - 5.4
     - 7.6
     - 1.204
     - 1.350
   * - slow_cold
     - 232.7
     - 2.23
     - 5.0
     - 7.4
     - 1.334
     - 1.450
   * - slow_hot
     - 282.8
     - 1.32
     - 8.4
     - 10.2
     - 1.263
     - 1.384
   * - fast_cold
     - 209.8
     - 2.59
     - 3.5
     - 4.8
     - 1.179
     - 1.314

30 Test-mode operating point at slow_cold
-----------------------------------------

On the core extracted as drawn, the test-mode deck's operating point at
slow_cold failed in dynamic and true gmin stepping, in source stepping and in
the transient operating point (``signoff sim signoff/licwave.toml testmode
--corner slow_cold``, commit 01bd622, 2026-12-21), as did the power-up and
channel decks with KLU (note 25). The operating point alone was then run by
hand at slow_cold and fast_cold, from the deck that signoff wrote, with gmin
stepped by other factors than ngspice's 10. The following table gives which
converged.

.. list-table:: Test-mode operating point by gmin factor (hand runs, KLU)
   :header-rows: 1

   * - Factor
     - slow_cold
     - fast_cold
   * - 3
     - converged
     - failed
   * - 4
     - failed
     - converged
   * - 5
     - converged
     - failed
   * - 6
     - failed
     - converged
   * - 7
     - converged
     - converged
   * - 8
     - failed
     - converged
   * - 10
     - failed
     - converged

Factor 5 was run first on the whole bench and its fast_cold run failed the
same way. With factor 7 the whole bench finished at typical, slow_cold and
slow_hot, but at fast_cold the transient stopped with a time step too small
at 60.2 ns, 1.2 ns after code 1 is loaded, on a fixed-cascode unit of the
gain stage (``X248u0``), where the same deck with factor 10 had finished.
No factor therefore carries the bench through all four corners, and the
deck keeps ngspice's factor.

These runs simulated the extracted gain switch. The channel's configuration
now keeps the gain switch's schematic (the convergence note, section 11),
and with it the test-mode operating point at slow_cold converges with
ngspice's factor (``signoff sim signoff/licwave.toml testmode --corner
slow_cold``, 2026-12-21).
