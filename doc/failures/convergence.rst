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

9 Dummy devices in the extracted core
------------------------------------

The row-end dummies were first drawn as whole npn13G2 devices with every
terminal on vss. LVS drops such shorted dummies, but the extraction keeps
them, so the extracted core carried 38 HBTs at zero current that the
schematic never had. With the core extracted, the sparam bench's operating
point failed now and then: dynamic gmin stepping, true gmin stepping and
source stepping failed in turn, and the transient operating point stopped on
a singular matrix at the inner base or collector of a dummy.

- In the CI run of 2026-12-20 (commit 755e6a1) the crossed-feedback fault's
  copy failed at code 4 at slow_cold. Its DC network is the plain core's, so
  the failure followed the order of the matrix, not the circuit. The run
  before failed at code 0 at slow_hot.
- rshunt at 1 Tohm, set for every bench, made testmode fail at slow_cold and
  slow_hot. A junction gmin of 1e-11 S, set in the sparam deck alone, cured
  the state that had failed but not the next one. After RB2 was narrowed, the
  plain core failed at code 0 at slow_hot with it.
- Solving a failed state again from the first Newton iteration, in the same
  deck, gave all eight codes, but the first attempt's errors stay in the log,
  so the sign-off counts the run as failed. That deck was not kept.

Op-only decks were written for every code and five temperatures (-40, -10,
27, 55 and 85 C) from the sparam run folders of the CI run at 755e6a1, for
slow_cold and slow_hot and for the plain and crossed-feedback copies, 160
states in all. A second set took the four locked corners at their own
temperatures, 64 states. ``tests/cases/convergence/op_grid.py`` writes the
first set for one run folder, with the dummies kept or dropped. The other
variants were made by editing the options line or the dummy lines of those
decks. The following table gives the failed operating points of each
variant, run on 2026-12-20.

================================================ ============ ========= ==========
Variant                                          Corner set   Failed    CPU time
================================================ ============ ========= ==========
as drawn (noopiter, gmin 1e-11)                  locked, 64   1         930 s
first Newton pass kept (no noopiter)             locked, 64   1         1,499 s
dummy collectors on vdd                          locked, 64   2         1,193 s
dummies removed                                  locked, 64   0         633 s
as drawn                                         five temps   2         1,952 s
KLU in place of Sparse                           five temps   4         1,719 s
dummies at 0.8 uA each, diode-connected          five temps   1         1,655 s
dummies removed                                  five temps   0         1,504 s
================================================ ============ ========= ==========

A pure transient operating point (``optran 0 0 0``, with and without a
supply ramp, Sparse and KLU) failed on the first time point in every try.

Only the netlist without the dummies converged in every state, and it did so
with a quarter less CPU time. A dummy now keeps the npn13G2 footprint, its
collector, base and substrate contacts and its metal, but has no emitter
window, so the extraction finds no device there. The emitter windows of the
active devices are 7 um or more from a dummy's, which is far beyond the
reach of optical proximity, so the row ends still see the same trench,
active area and metal as the middle. Without EmWind the contact bars lose the
device's exemption from rule CntB.h1, so the dummy's Metal1 is 10 nm wider
there. The core then passed DRC and LVS, and the sparam bench converged at
all four corners (``signoff sim signoff/licwave.toml sparam``, 2026-12-20).

The dummies were not the whole cause. The clean-clone CI run at 1c2d486,
without them, still failed two operating points: the crossed-feedback copy
at code 4 at slow_cold, and the first operating point of testmode at
slow_cold, where gmin stepping stopped on a singular matrix inside a MOS of
the gain switch. The copy's DC network is the clean core's, because its
crossed feedback runs through CFP and CFN, so the failure again followed the
order of the matrix.

10 Longer gmin steps
--------------------

ngspice gives each step of dynamic gmin stepping ``itl2`` Newton iterations
(50 by default). A step that runs out is shortened, and after enough of those
the whole method fails and falls to true gmin stepping and source stepping,
which failed in every case above. With ``itl2`` at 100, 200, 500 or 1000 the
crossed-feedback copy's state at code 4 converged, and with 200 or more the
state at code 0 that failed at 100 converged too. The testmode state
converged with 100 and 200. A step that converges within 50 iterations takes
the same path as before, so the longer limit only changes the steps that
were failing.

The following table gives the 64 states of the locked corners (plain and
crossed-feedback copies, eight codes, from the CI run at 1c2d486, op-only
decks as in section 9), run on 2026-12-21.

============================== ========= ==========
Variant                        Failed    CPU time
============================== ========= ==========
itl2 = 100                     1         not kept
itl2 = 200                     0         1,161 s
============================== ========= ==========

Set for every bench in both configurations, ``itl2=200`` made the clean-clone
CI run at a1b241b slower: its spec group took 1,062 s against 706 s in the
run before, the slowest dc corner 5.0 min against 1.5 min and testmode 7.6
min against 4.8 min, because steps that used to be cut short at 50 iterations
now ran on. Every operating point of its spec group converged; the run was
stopped in its faults group to save time. The limit is now
set in the sparam and testmode decks alone, where the failures were; the
other benches converged with the default in the run at 1c2d486. ``make
corners`` then stopped at code 4 at slow_cold in the codes bench, a state
that CI does not run (its codes set is at typical, 2.25 V and -40 C), so the
codes deck sets it too (``signoff sim signoff/licwave.toml codes --corner
slow_cold``, 2026-12-21, 2.1 min).

11 The drawn gain_switch in the channel
---------------------------------------

The gain switch is drawn and signs off with the core in
``signoff/licwave_core.toml``. Given its layout in ``signoff/licwave.toml``
as well, so that the channel's benches simulate its extraction, the dc bench
stopped on its first operating points at slow_cold and on the 2.75 V, 85 C
pass of fast_cold. With the schematic gain switch the same decks converge.
The extraction holds the same devices on the same nets (LVS matches), but
every multi-finger MOS comes back as one device a finger, with its own
junction areas, in another order.

One-state copies of the dc deck (as-drawn core, extracted gain switch) were
run with each setting below, 100 s allowed for a state, on 2026-12-21. A
state that converges takes 6 to 40 s. slow_cold is the locked corner,
fast_high_hot is the crossing of the same models as fast_cold's hot pass.

========================================== ============================ =============================
Setting                                    fast_high_hot, 5 states      slow_cold, code 0
========================================== ============================ =============================
as before (gmin steps of a factor of 10)   all fail                     fails
``itl2=200``                               all fail                     fails
``gminfactor=2``, ``3`` or ``5``           all converge                 fails
``gminfactor=3 itl2=200``                  all converge                 fails
``gmin=1e-11``, ``rshunt``, ``pivrel``,    not run                      fails
``abstol``, KLU, plain Newton pass kept
``gmin=1e-9``                              all converge                 code 0 fails, code 3 converges
``gmin=1e-9 gminfactor=5``                 all converge                 code 0 converges, code 3 fails
schematic gain switch, as before           converges                    converges in 10.5 s
========================================== ============================ =============================

Taking out the extracted capacitors, or the junction areas of the
gain switch's MOS, did not help either. No setting converged every state, so
the channel's configuration keeps the gain switch's schematic, and the item
is listed in ``signoff/pending``. The likely cause in the circuit is the
cross-coupled PMOS pair of each level shifter, which has a second, unstable
DC solution that gmin stepping can settle near. A level shifter without
positive feedback at DC, or a weak keeper that sets its state, is the fix to
try next.

12 The crossed-feedback copy at slow_hot
----------------------------------------

In the clean-clone CI run at 96e17ce (2026-12-21), on the core with the
gain stage's 6.7 ohm supply end, the crossed-feedback fault's copy of the
sparam deck solved codes 7 to 1 at slow_hot and then failed the operating
point at code 0 in dynamic and true gmin stepping and in source stepping,
and fell to the transient operating point. Without a value at that corner
the fault is not counted as caught. The clean deck converged at every code
and corner in the same run.

One-state copies of that deck (the fault's own netlist, code 0, ``op`` in
place of ``sp``, 150 s allowed) were run on 2026-12-21. With ngspice's gmin
steps the state did not converge in 150 s. With gmin steps of a factor of 3,
5 or 7, and with a junction gmin of 1e-9 S and factor 5, it converged in 37
to 41 s. The clean sparam deck was not rerun with another factor at the four
corners, and section 11 shows that a factor that mends one state can break
another, so the deck keeps ngspice's factor and the fault is listed in
``signoff/pending``.
