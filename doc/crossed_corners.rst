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
run was ``make crossed JOBS=4`` of 2026-12-21 on the core extracted with
every gain-stage unit its own device, the load-side units in four columns a
side, the 6.7 ohm supply end of the gain stage and its retuned coils, with
gain_switch, the detector and the register as schematics. It took 12 min
wall and 40 CPU minutes. Every crossing finished, and none of these four
benches missed a row. The test-mode readings are not among them, and
section 3 gives the one testmode run made at a crossing.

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
     - 1.443 V
     - 17.47 dB
     - 2.18 dB
     - -14.30 dB
     - 4.48 dB
     - 1.014
     - 2.19 to 2.52 dB
     - 0.28 %
   * - fast_high_hot
     - 1.443 V
     - 17.63 dB
     - 2.23 dB
     - -14.47 dB
     - 4.45 dB
     - 1.014
     - 2.19 to 2.52 dB
     - 0.17 %
   * - slow_high_cold
     - 1.341 V
     - 20.15 dB
     - 2.04 dB
     - -17.43 dB
     - 3.33 dB
     - 1.016
     - 2.19 to 2.52 dB
     - 1.89 %
   * - slow_passives
     - 1.451 V
     - 23.29 dB
     - 2.49 dB
     - -16.24 dB
     - 2.55 dB
     - 1.011
     - 2.19 to 2.52 dB
     - 1.94 %
   * - fast_passives
     - 1.458 V
     - 14.19 dB
     - 1.87 dB
     - -12.09 dB
     - 5.48 dB
     - 1.022
     - 2.19 to 2.53 dB
     - 0.18 %

3 Failures and margins
======================

The four benches above fail no case at a crossing now. testmode, run once
at fast_passives on the same netlists, misses two rows that are met at
the locked corners, as the table below gives (``signoff sim
benches/crossed_corners.toml testmode --corner fast_passives``, 2026-12-21,
7 min of one thread). The other crossings were not run with testmode.

.. list-table::
   :header-rows: 1

   * - Row at fast_passives
     - Figure
     - Limit
   * - detector cut for one code step, least
     - 42.68 %
     - at least 25 %
   * - detector reading at the lowest code
     - 0.9694 mV
     - at least 2 mV
   * - greatest HBT VCE in test mode
     - 1.269 V
     - at most 1.5 V
   * - greatest reading move over the last ns (code 0)
     - 1.444 %
     - at most 1 %

With the units split back as drawn and the drawn gain_switch simulated
extracted, the dc bench's operating points failed at fast_high_hot (every
method down to the transient one), before the channel's configuration
returned to gain_switch's schematic (the design-failure note on
operating-point convergence, section 11). The runs before gave these
failures:

- At fast_passives the gain stage's input pair saw 1.509 V between
  collector and emitter in the dc bench's pass at 2.75 V and 85 C, at the
  lowest codes, against 1.5 V at most. vcas2 was the same as at fast_cold
  (2.571 V against 2.567 V) while vb2 was 33 mV lower (1.171 V against
  1.204 V) with the low-resistance rppd. With RB2 at 2.3 kohm vb2 is
  1.223 V there, and the pair reads 1.458 V (bias_mirror failure note,
  section 4).
- The first run of the crossings, on the coils of the schematic design,
  failed on the stage ripple at fast_passives (3.23 dB) and did not finish
  the operating points of dc and codes at slow_passives.

The thinnest margin of the table is still the stage bench's noise figure at
fast_passives, 5.48 dB against 5.5 dB, with its least gain of 14.19 dB.
