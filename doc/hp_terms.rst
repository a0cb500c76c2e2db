High-pass corner terms
======================

Written by ``make hp-terms`` (scripts/hp_terms.py), which runs the bench bias_op on the
extracted core at corners that move one term at a time against tt (3.3 V, 37 C, typical
MOS and passives). Each run gives the corner hp_hz from .ac, R*IR across R, and the
corner's departure from the loop's law. The exponent term is the change of R*IR/VT
against tt; the rest is what the law leaves out (C3's corner, the MOS corner's residue
after the threshold cancels, junction leakage and the operating point). Terms are
natural logarithms of the corner's ratio to tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Term moved
     - hp_hz (Hz)
     - R*IR/VT
     - ln(hp/hp_tt)
     - exponent term
     - rest
   * - tt_res_wcs
     - rhigh sheet, wcs
     - 0.2096
     - 2.337
     - -0.497
     - -0.466
     - -0.031
   * - tt_res_bcs
     - rhigh sheet, bcs
     - 0.5514
     - 1.404
     - +0.470
     - +0.466
     - +0.004
   * - tt_cap_wcs
     - cap_cmim, wcs
     - 0.313
     - 1.871
     - -0.096
     - +0.000
     - -0.096
   * - tt_cap_bcs
     - cap_cmim, bcs
     - 0.383
     - 1.871
     - +0.106
     - +0.000
     - +0.106
   * - ss_typ
     - slow MOS
     - 0.3418
     - 1.871
     - -0.008
     - +0.000
     - -0.008
   * - ff_typ
     - fast MOS
     - 0.3459
     - 1.871
     - +0.004
     - -0.000
     - +0.004
   * - tt_3v0
     - VDDA 3.0 V
     - 0.3378
     - 1.871
     - -0.020
     - +0.000
     - -0.020
   * - tt_3v6
     - VDDA 3.6 V
     - 0.3439
     - 1.871
     - -0.002
     - +0.000
     - -0.002
   * - tt temp=0.0
     - temperature
     - 0.2925
     - 2.036
     - -0.164
     - -0.165
     - +0.002
   * - tt temp=37.0
     - temperature
     - 0.3446
     - 1.871
     - +0.000
     - +0.000
     - +0.000
   * - tt temp=50.0
     - temperature
     - 0.333
     - 1.815
     - -0.034
     - +0.056
     - -0.090
   * - ss_cold temp=0.0
     - sign-off corner
     - 0.16
     - 2.543
     - -0.767
     - -0.673
     - -0.094
   * - ss_cold temp=37.0
     - sign-off corner
     - 0.187
     - 2.337
     - -0.611
     - -0.466
     - -0.145
   * - ss_cold temp=50.0
     - sign-off corner
     - 0.1777
     - 2.267
     - -0.662
     - -0.397
     - -0.265
   * - ff_hot temp=0.0
     - sign-off corner
     - 0.5516
     - 1.529
     - +0.470
     - +0.342
     - +0.129
   * - ff_hot temp=37.0
     - sign-off corner
     - 0.6152
     - 1.404
     - +0.580
     - +0.466
     - +0.114
   * - ff_hot temp=50.0
     - sign-off corner
     - 0.6068
     - 1.363
     - +0.566
     - +0.508
     - +0.058

Over the sign-off corners at 0, 37 and 50 C the corner spans a ratio of 3.85.
The exponent alone, R*IR/VT with IR from the bench, spans a ratio of 3.26 over the
same runs: that is the floor that a bench IR puts on the spread, before C3's corner and
mismatch, against the stretch row's ratio of 3.

Commands
--------

.. code-block:: sh

   signoff sim crossings/hp_terms.toml bias_op --corner tt_res_wcs --samples 0 --out build/hp_terms/tt_res_wcs -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner tt_res_bcs --samples 0 --out build/hp_terms/tt_res_bcs -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner tt_cap_wcs --samples 0 --out build/hp_terms/tt_cap_wcs -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner tt_cap_bcs --samples 0 --out build/hp_terms/tt_cap_bcs -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner ss_typ --samples 0 --out build/hp_terms/ss_typ -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner ff_typ --samples 0 --out build/hp_terms/ff_typ -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner tt_3v0 --samples 0 --out build/hp_terms/tt_3v0 -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner tt_3v6 --samples 0 --out build/hp_terms/tt_3v6 -j 2
   signoff sim crossings/hp_terms.toml bias_op --corner tt --samples 0 --out build/hp_terms/tt -j 2 --at temp=0,37,50
   signoff sim crossings/hp_terms.toml bias_op --corner ss_cold --samples 0 --out build/hp_terms/ss_cold -j 2 --at temp=0,37,50
   signoff sim crossings/hp_terms.toml bias_op --corner ff_hot --samples 0 --out build/hp_terms/ff_hot -j 2 --at temp=0,37,50
