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
run was ``make crossed`` of 2026-12-20 on the extracted core with the coils
retuned for it, the detector with its 28 kohm load, and the benches that
alter their sources in place of parsing the deck again.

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
     - 1.450 V
     - 17.59 dB
     - 2.49 dB
     - -14.29 dB
     - 4.48 dB
     - 1.010
     - 2.18 to 2.53 dB
     - 0.28 %
   * - fast_high_hot
     - 1.450 V
     - 17.75 dB
     - 2.53 dB
     - -14.47 dB
     - 4.44 dB
     - 1.009
     - 2.18 to 2.53 dB
     - 0.17 %
   * - slow_high_cold
     - 1.403 V
     - 20.35 dB
     - 2.36 dB
     - -17.47 dB
     - 3.33 dB
     - 1.011
     - 2.18 to 2.54 dB
     - 1.89 %
   * - slow_passives
     - 1.451 V
     - 23.45 dB
     - 2.79 dB
     - -16.22 dB
     - 2.55 dB
     - 1.006
     - 2.18 to 2.53 dB
     - 1.94 %
   * - fast_passives
     - 1.509 V
     - 14.38 dB
     - 2.16 dB
     - -12.11 dB
     - 5.48 dB
     - 1.017
     - 2.19 to 2.54 dB
     - 0.18 %

3 Failures
==========

The cases below failed at a crossing.

- At fast_passives the gain stage's input pair sees 1.509 V between
  collector and emitter in the dc bench's pass at 2.75 V and 85 C, at the
  lowest codes, against 1.5 V at most. Against the locked fast_cold corner
  in the same pass, vcas2 is the same (2.571 V against 2.567 V) while vb2,
  the replica diode over its rppd emitter resistor, is 33 mV lower (1.171 V
  against 1.204 V) with the slow HBT and the low-resistance rppd, and the
  pair's emitters sit 70 mV lower. The fix is a vb2 that holds at this
  crossing, which changes the drawn bias mirror. It is
  listed in ``signoff/pending``.
- At the same crossing the stage bench's noise figure is 5.48 dB, inside
  5.5 dB by 0.02 dB, and its least gain 14.38 dB. It is not a failure but
  the thinnest margin of the table.

The earlier run of the crossings, on the coils of the schematic design,
failed on the stage ripple at fast_passives (3.23 dB) and did not finish the
operating points of dc and codes at slow_passives. Both now pass.
