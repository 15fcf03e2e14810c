..
   ==========================================================================
   convergence.rst   operating points that fall back to gmin stepping
   ==========================================================================

Operating-point convergence
===========================

Every operating point of the benches, at every corner, on the schematic and on
the extracted core, used to end in ngspice's dynamic gmin stepping after the
plain Newton pass had run out of its 100 iterations. The log of each run
starts with "The temperature limiting function received NaN", which comes
from the npn13G2 self-heating. The notes below give what was found and what
each attempt did. Iteration counts come from ``rusage totiter`` in ngspice-45
on copies of the dc deck that ``signoff sim`` wrote (code 7, detector off),
run on 2026-12-20. The counts are the same on the schematic and on the
extracted core, whose DC network is the schematic's.

The following table gives the iterations of that one operating point before
any change.

========== ========== ==========
Corner     Iterations Plain pass
========== ========== ==========
typical    401        failed
slow_cold  522        failed
slow_hot   898        failed
fast_cold  405        failed
========== ========== ==========

1 HBT self-heating away from 27 C
---------------------------------

The kit's npn13G2 is VBIC with self-heating on (``selft=1``) and a model
``tnom`` of 27 C. One diode-connected npn13G2 at 100 uA converges in 8
iterations at -40 C and at 27 C, and at 85 C it gives NaN on the thermal node
and needs 245 iterations of gmin stepping
(``tests/cases/convergence/hbt_diode_op.sp``). With ``selft=0`` on the instance it
converges in 6, 7 and 11 iterations at the three temperatures. A copy of the model card with ``tnom`` set to 85 C, used for diagnosis
only, also converged at 85 C in 10, so the fault follows the distance between
the simulation temperature and the card's ``tnom`` and is not a property of
the circuit. An HBT at zero current (base at 0 V, collector at the supply)
gives the NaN at 27 C and 85 C as well.

The bias mirror alone at slow_hot needs 373 iterations
(``tests/cases/convergence/bias_mirror_op.sp``). When every HBT thermal node
is held at zero rise by a nodeset for the first iterations, it converges in 20
with the same voltages to 2 uV (``tests/cases/convergence/bias_mirror_held.sp``).
The NaN therefore starts on the thermal nodes during the junction-guess
iterations.

2 Nodesets on the thermal nodes of the whole block
--------------------------------------------------

Nodesets of zero on all 229 thermal nodes of the schematic did not make the
whole block converge directly at slow_hot (677 iterations, NaN still
reported), because the parts in section 3 stall the plain pass as well. The
extracted core also renames its devices (``X0`` to ``X342``), so such a list
would not carry over from the schematic to the layout and would have to follow
every layout change. The approach was dropped.

3 Other parts that stop the plain pass
--------------------------------------

Except for the last item, these were run with ``selft=0`` on every HBT, to
separate them from section 1.

- The gain switch alone (typical models, 27 C) does not converge directly,
  even with 1,000 iterations, and neither does it with nodesets that give every
  level-shifter and driver node its logic level for the code. One segment's
  level shifter alone takes 51 iterations. With the slow_hot models one
  segment converged with its line switches or with its off-level switches,
  but not with both.
- The first stage with the bias mirror (slow_hot models) converges in 7
  iterations at 27 C and fails at 85 C with a singular matrix on ``xlna.m1n``,
  the node between an rppd and its capacitor in the load network.
  ``rshunt=1e12`` removed the singular matrix but not the stall. With ideal
  bias sources the stage converges in 14.
- The bias mirror at -40 C fails on a singular matrix inside the rppd model of
  ``xrc2b``.
- The core with self-heating on and ideal segment lines converges in 11
  iterations at 27 C.

The rppd model warns that ``V(i1,c)`` exceeds ``vmax`` during the first
iterations, which points at the guesses rather than at the bias design.

4 Simulator settings tried
--------------------------

The following table gives each setting and its result on the operating point
of the table above.

=================================== ==============================================
Setting                             Result
=================================== ==============================================
``itl1`` up to 1,000                no convergence in the plain pass
``srcsteps`` (1 and 10), no gmin    NaN on the first step, 35,000 iterations, fails
``gminsteps=10`` (fixed steps)      fails, falls to source stepping
``optran 0 0 0 1n 200n 0``          1,689 iterations, vb1 62 mV short of the op
``optran 0 0 0 10n 1u 0``           1,285 iterations
``nodedamping``                     NaN and gmin stepping as before
``rshunt=1e9`` to ``1e12``          as before
``itl2``, ``gminfactor`` tuned      one state 2.3 times faster, but 16 dc states
                                    at typical took 20,752 iterations against
                                    7,224, rejected
``noopiter``                        100 iterations fewer an operating point
``noopiter gminfactor=5``           325, 445, 705 and 209 iterations in the order
                                    of the first table
=================================== ==============================================

Source stepping cannot help, because the NaN comes from the junction guesses,
which ngspice makes before any source is applied. The transient operating
point starts from zero and is slower than gmin stepping here. ``noopiter`` is
kept in both configurations: since the plain pass never converges, starting at
gmin stepping only drops the iterations that were always lost.

5 Gmin stepping that failed at the slow-passives crossing
---------------------------------------------------------

On the extracted core at slow_passives (ff, hbt bcs, res and cap wcs, 2.75 V,
-40 C) the dc bench's fourth state (code 3, detector off) ended dynamic gmin
stepping with a singular matrix on the internal base of the detector's
``xq4d``. True gmin stepping and source stepping then failed as well, and the
transient operating point ran for minutes, so dc and codes did not finish in
30 minutes. With ``gminfactor`` at 3, 4, 5 or 6 in place of ngspice's 10, that
operating point converged in 654, 500, 975 and 480 iterations, and with
factor 5 the crossing's dc and codes finished on the extracted core in 173 s
and 81 s (fast_passives 126 s and 92 s). Factor 5 was not kept: in the codes
mismatch case (typical, 2.25 V, -40 C, 30 samples) sample 20 then failed its
operating point at code 0 in every method down to the transient one, where
factor 10 had passed all 30 samples. The slow-passives crossing stays open.

6 Benches that parse once
-------------------------

The dc, codes and sparam benches stepped their states with ``alterparam`` and
``reset``, which parses the 7,700-line deck again, about a second each time.
They now alter the source values of the parsed circuit and set the
temperature with ``option temp``. Sixteen dc states at typical took 25 s
instead of 40 s. The written operating points, S-parameters and gains are the
same as before to the printed digits.

7 Bench times
-------------

The following table gives the wall time of each bench before the changes
(commit c4e774a) and with them (``noopiter`` and the benches that parse
once). Each entry is one ``signoff sim`` run of the schematic on one thread
(``-j 1 --samples 0``), two runs at a time on a shared 8-core machine, on
2026-12-20, so the times carry some tens of percent of load noise. codes is
its mismatch case (``--corner typical --at vdd=2.25 --at temp=-40
--samples 30``). Every figure printed by these runs is the same before and
after to the printed digits, and the 240 gains of the codes samples agree to
1e-9 dB. p1db only gained the option.

========= ========== =========== ==========
Bench     Corner     Before (s)  After (s)
========= ========== =========== ==========
sparam    typical    93          63
sparam    slow_cold  181         49
sparam    slow_hot   162         73
sparam    fast_cold  84          44
dc        typical    91          82
dc        slow_cold  176         112
dc        slow_hot   208         146
dc        fast_cold  155         70
power     typical    56          33
power     slow_cold  89          38
power     slow_hot   63          50
power     fast_cold  53          46
codes     mismatch   2114        1085
p1db      typical    206         298
p1db      slow_cold  281         286
p1db      slow_hot   273         315
p1db      fast_cold  278         242
========= ========== =========== ==========

On the extracted core sparam took 136 s at typical and 202 s at slow_hot
before the changes. The extracted runs after them were made with factor 5 of
section 5 only, so they are not listed here.

8 What would let the operating points converge directly
-------------------------------------------------------

Neither of these is made here, because both change the circuit.

- ``selft=0`` on the HBTs that dissipate little (the mirrors, the segment
  switches and the detector), leaving self-heating on the stage transistors,
  would remove most NaN sources. Section 3 shows that the block would still
  stall on the gain switch and on the first stage at 85 C.
- An HBT held at a few hundred millivolts of base bias instead of 0 V
  converged at 27 C where the one at zero current did not. A small standing
  current in the HBTs that now sit at zero current (the disabled detector, the
  off segment switches) would remove that NaN at 27 C, but not the one away
  from 27 C.

Dummy devices at slow_hot
-------------------------

With the core extracted, the operating point of the sparam bench at code 0
failed at slow_hot in the CI run of 2026-12-20: dynamic gmin stepping stopped
on a singular matrix at the inner nodes of the gain-stage array's dummy
devices (collector, base, emitter and substrate all on vss), true gmin
stepping and source stepping failed after it, and the transient operating
point ran out of time steps. Running code 0 after code 1 in the same deck failed
the same way. An operating point at code 0 alone, cut from that deck,
converged with ``rshunt=1e12`` (1 Tohm from every node to ground) and with
``gmin=1e-11``, and failed with ``gmin=1e-10``; vtail1 agreed to 0.3 uV between
the two that converged. Set in the channel configuration's options, for every
bench, rshunt made the first operating point of testmode fail at slow_cold
and slow_hot in the next CI run. Set in the sparam deck alone, it left the
crossed-feedback fault's copy failing at code 0 at slow_hot, so that the
fault's input_match gave no value there. Cut down to that one operating
point, the fault's copy converged with gmin=1e-11, with rshunt at 1e11 or
1e9 but not at 1e12 or 1e10, and the plain copy with gmin=1e-11 too: the
margin is thin either way. The sparam deck now sets gmin=1e-11 alone.
