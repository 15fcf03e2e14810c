power_detector design failures
==============================

The notes below record what failed while the squaring detector was brought up.
Every figure comes from the schematic netlist in ngspice, run through
``signoff sim`` with scratch benches: a transient with the 14 GHz tone gated
over eight levels (15 ns on, 15 ns off, det_out into 1 Mohm and 10 pF), an
operating point with det_en high and low, and an AC run for the input
capacitance.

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
