..
   ==========================================================================
   crossed_corners.rst   blocks at corners that no locked corner reaches
   ==========================================================================

licwave crossed corners
=======================

1 Crossings
===========

The locked corners pair slow process with slow passives and fast with fast.
The crossings below are the others that the specification's ranges allow.
They are defined in ``benches/crossed_corners.toml`` and run outside CI with
``make crossed``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - rppd, cap_cmim
     - vdd
     - Temperature
   * - fast_low_hot
     - ff
     - bcs
     - bcs
     - 2.25 V
     - 85 C
   * - fast_high_hot
     - ff
     - bcs
     - bcs
     - 2.75 V
     - 85 C
   * - slow_high_cold
     - ss
     - wcs
     - wcs
     - 2.75 V
     - -40 C
   * - slow_passives
     - ff
     - bcs
     - wcs
     - 2.75 V
     - -40 C
   * - fast_passives
     - ss
     - wcs
     - bcs
     - 2.25 V
     - 85 C

2 Results
=========

Each block ran its shortest bench once: dc for the bias and the collector-
emitter voltages of every block, stage_gain for both stages, codes for the
gain switch and the segment array, and det_step for the detector. The
register is the kit's standard cells and was not run at the crossings. The
run was ``make crossed`` of 2026-12-20 on the extracted core, before the
disabled detector's cascode base was lowered; the dc figures were read again
from that run's files with the post code that finds the tails by their nodes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - greatest VCE
     - stage gain, least
     - ripple
     - S11
     - NF
     - mu_dd
     - code steps
     - detector overshoot
   * - fast_low_hot
     - 1.515 V
     - 18.67 dB
     - 2.02 dB
     - -14.99 dB
     - 4.39 dB
     - 1.008
     - 2.18 to 2.54 dB
     - 0.18 %
   * - fast_high_hot
     - 1.515 V
     - 18.93 dB
     - 1.95 dB
     - -15.02 dB
     - 4.36 dB
     - 1.008
     - 2.18 to 2.54 dB
     - 0.11 %
   * - slow_high_cold
     - 1.404 V
     - 20.84 dB
     - 2.51 dB
     - -15.65 dB
     - 3.29 dB
     - 1.010
     - 2.18 to 2.54 dB
     - 0.75 %
   * - slow_passives
     - not finished
     - 25.01 dB
     - 1.74 dB
     - -13.95 dB
     - 2.53 dB
     - 1.005
     - not finished
     - 1.04 %
   * - fast_passives
     - 1.509 V
     - 14.14 dB
     - 3.23 dB
     - -11.35 dB
     - 5.37 dB
     - 1.015
     - 2.19 to 2.53 dB
     - 0.17 %

3 Failures
==========

The cases below failed at a crossing.

- The greatest VCE of 1.515 V is the detector's squaring pair with det_en
  low in the dc bench's pass at 2.75 V and 85 C, which every corner runs, so
  the locked fast_cold corner shows it too. The disabled detector now pulls
  its cascode base down; the vce_max row covers the case.
- At fast_passives the stage gain's ripple is 3.23 dB against 3 dB at most
  and its least gain 14.14 dB, with the extracted core. It is listed in
  ``signoff/pending``.
- At slow_passives the operating points of dc and codes did not finish in
  30 minutes on the extracted core. It is listed in ``signoff/pending``.
