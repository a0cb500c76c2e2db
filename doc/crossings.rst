Crossings
=========

Each block's shortest bench at the crossings of MOS, passive, supply and temperature
corners that the sign-off corners leave out, from `make crossings`, which runs
``signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0`` for each row below.
Drawn cells are simulated from their extracted netlists, the others from their
schematics. A figure that a run did not print reads 'not printed', and a failed run
reads 'failed' with its reason.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - Crossing
     - Extra temperatures
   * - ss_cold
     - slow MOS, wcs passives, 3.0 V, 0 C
     - none
   * - ff_hot_3v0
     - fast MOS, bcs passives, 3.0 V, 50 C
     - none
   * - ff_wcs
     - fast MOS, wcs passives, 3.6 V
     - 0,50
   * - ss_bcs
     - slow MOS, bcs passives, 3.0 V
     - 0,50
   * - sf_cold
     - slow NMOS, fast PMOS, wcs passives, 3.0 V, 0 C
     - none
   * - fs_hot
     - fast NMOS, slow PMOS, bcs passives, 3.6 V, 50 C
     - none

bias_op
-------

.. list-table::
   :header-rows: 1

   * - Run
     - rir_mv
     - copy_err_pct
     - formula_pct
     - hp_hz
   * - ss_cold
     - 59.87
     - 0.0002879
     - -8.748
     - 0.16
   * - ff_hot_3v0
     - 37.95
     - 0.0005368
     - 6.47
     - 0.608
   * - ff_wcs temp=0.0
     - 59.87
     - 0.000637
     - -4.695
     - 0.1671
   * - ff_wcs temp=50.0
     - 63.14
     - 0.0005376
     - -20.39
     - 0.1839
   * - ss_bcs temp=0.0
     - 35.98
     - 0.0002899
     - 14.55
     - 0.5541
   * - ss_bcs temp=50.0
     - 37.95
     - 0.0002324
     - 5.614
     - 0.6031
   * - sf_cold
     - 59.87
     - 0.000362
     - -7.812
     - 0.1616
   * - fs_hot
     - 37.95
     - 0.0004466
     - 5.959
     - 0.605

amp_ac
------

.. list-table::
   :header-rows: 1

   * - Run
     - gain_db
     - hp_hz
     - lp_hz
     - delta_mv
   * - ss_cold
     - 45.84
     - 0.16
     - 8978
     - 0.1127
   * - ss_cold temp=0
     - 45.84
     - 0.16
     - 8978
     - 0.1127
   * - ss_cold temp=37
     - 45.83
     - 0.19
     - 9014
     - 0.03284
   * - ss_cold temp=50
     - 45.81
     - 0.179
     - 9065
     - 0.01577
   * - ff_hot_3v0
     - 45.86
     - 0.6088
     - 1.119e+04
     - 0.1158
   * - ff_hot_3v0 temp=0
     - 45.87
     - 0.5454
     - 1.115e+04
     - 0.1284
   * - ff_hot_3v0 temp=37
     - 45.87
     - 0.613
     - 1.116e+04
     - 0.08189
   * - ff_hot_3v0 temp=50
     - 45.86
     - 0.6088
     - 1.119e+04
     - 0.1158
   * - ff_wcs temp=0.0
     - 45.83
     - 0.1697
     - 9363
     - 1.206
   * - ff_wcs temp=50.0
     - 45.8
     - 0.1814
     - 9434
     - 0.1455
   * - ss_bcs temp=0.0
     - 45.89
     - 0.5488
     - 1.073e+04
     - 0.03672
   * - ss_bcs temp=50.0
     - 45.87
     - 0.603
     - 1.079e+04
     - 0.02338
   * - sf_cold
     - 45.83
     - 0.1589
     - 9081
     - 0.28
   * - sf_cold temp=0
     - 45.83
     - 0.1589
     - 9081
     - 0.28
   * - sf_cold temp=37
     - 45.82
     - 0.1931
     - 9111
     - 0.5037
   * - sf_cold temp=50
     - 45.8
     - 0.1788
     - 9163
     - 0.1319
   * - fs_hot
     - 45.88
     - 0.6065
     - 1.11e+04
     - 0.1506
   * - fs_hot temp=0
     - 45.89
     - 0.5465
     - 1.107e+04
     - 0.08062
   * - fs_hot temp=37
     - 45.89
     - 0.6116
     - 1.108e+04
     - 0.0196
   * - fs_hot temp=50
     - 45.88
     - 0.6065
     - 1.11e+04
     - 0.1506

amp_noise
---------

.. list-table::
   :header-rows: 1

   * - Run
     - vn_uv
   * - ss_cold
     - 4.179
   * - ff_hot_3v0
     - 4.443
   * - ff_wcs temp=0.0
     - 3.935
   * - ff_wcs temp=50.0
     - 4.328
   * - ss_bcs temp=0.0
     - 4.262
   * - ss_bcs temp=50.0
     - 4.681
   * - sf_cold
     - 4.106
   * - fs_hot
     - 4.498

amp_stb
-------

.. list-table::
   :header-rows: 1

   * - Run
     - pm_deg
   * - ss_cold
     - 91.45
   * - ff_hot_3v0
     - 91.47
   * - ff_wcs temp=0.0
     - 91.47
   * - ff_wcs temp=50.0
     - 91.46
   * - ss_bcs temp=0.0
     - 91.42
   * - ss_bcs temp=50.0
     - 91.44
   * - sf_cold
     - 91.45
   * - fs_hot
     - 91.41

bias_stb
--------

.. list-table::
   :header-rows: 1

   * - Run
     - pm_deg
   * - ss_cold
     - 79.66
   * - ff_hot_3v0
     - 65.43
   * - ff_wcs temp=0.0
     - 79.73
   * - ff_wcs temp=50.0
     - 76.89
   * - ss_bcs temp=0.0
     - 68.28
   * - ss_bcs temp=50.0
     - 66.17
   * - sf_cold
     - 80.04
   * - fs_hot
     - 65.27

buf_stb
-------

.. list-table::
   :header-rows: 1

   * - Run
     - pm_deg
   * - ss_cold
     - 88.64
   * - ff_hot_3v0
     - 70.7
   * - ff_wcs temp=0.0
     - 89.99
   * - ff_wcs temp=50.0
     - 86.67
   * - ss_bcs temp=0.0
     - 72.63
   * - ss_bcs temp=50.0
     - 69.76
   * - sf_cold
     - 89.51
   * - fs_hot
     - 69.88

buf_step
--------

.. list-table::
   :header-rows: 1

   * - Run
     - settle_fall_us
     - settle_rise_us
   * - ss_cold
     - 0.6137
     - 0.5823
   * - ff_hot_3v0
     - 0.5451
     - 0.4058
   * - ff_wcs temp=0.0
     - 0.4927
     - 0.5723
   * - ff_wcs temp=50.0
     - 0.5884
     - 0.4839
   * - ss_bcs temp=0.0
     - 0.5946
     - 0.4563
   * - ss_bcs temp=50.0
     - 0.5622
     - 0.4131
   * - sf_cold
     - 0.5063
     - 0.5861
   * - fs_hot
     - 0.553
     - 0.4041

follow_dc
---------

.. list-table::
   :header-rows: 1

   * - Run
     - bbm_gap_ns
     - sink_margin_mv
     - source_margin_mv
   * - ss_cold
     - 11.36
     - 241.6
     - 261.3
   * - ff_hot_3v0
     - 12.73
     - 347.2
     - 250.7
   * - ff_wcs temp=0.0
     - 9.685
     - 340.6
     - 874.1
   * - ff_wcs temp=50.0
     - 11.66
     - 351.4
     - 838.8
   * - ss_bcs temp=0.0
     - 11.36
     - 241.6
     - 261.3
   * - ss_bcs temp=50.0
     - 13.67
     - 252.5
     - 225.2
   * - sf_cold
     - 11.09
     - 264.8
     - 327.3
   * - fs_hot
     - 11.84
     - 327.3
     - 773.6

seq_spice
---------

.. list-table::
   :header-rows: 1

   * - Run
     - seq_errors
     - sel_delay_ns
   * - ss_cold
     - 0
     - 0.6877
   * - ff_hot_3v0
     - failed: doAnalyses: TRAN:  Timestep too small; time = 1.16203e-05, timestep = 1.25e-21: trouble with node "clk"
     -
   * - ff_wcs temp=0.0
     - 0
     - 0.2743
   * - ff_wcs temp=50.0
     - 0
     - 0.2684
   * - ss_bcs temp=0.0
     - 0
     - 0.6877
   * - ss_bcs temp=50.0
     - 0
     - 0.6444
   * - sf_cold
     - 0
     - 0.5878
   * - fs_hot
     - 0
     - 0.2698

chan_start
----------

.. list-table::
   :header-rows: 1

   * - Run
     - delta_mv
     - release_step_mv
   * - ss_cold temp=0
     - 2.367
     - 2.367
   * - ss_cold temp=37
     - 2.368
     - 2.368
   * - ss_cold temp=50
     - 2.264
     - 2.264
   * - ff_hot_3v0 temp=0
     - 4.529
     - 4.529
   * - ff_hot_3v0 temp=37
     - 3.606
     - 3.606
   * - ff_hot_3v0 temp=50
     - 2.541
     - 2.541
   * - ff_wcs temp=0.0
     - 2.241
     - 2.241
   * - ff_wcs temp=50.0
     - 2.124
     - 2.124
   * - ss_bcs temp=0.0
     - 5.031
     - 5.031
   * - ss_bcs temp=50.0
     - 3.629
     - 3.629
   * - sf_cold temp=0
     - 2.18
     - 2.18
   * - sf_cold temp=37
     - 2.183
     - 2.183
   * - sf_cold temp=50
     - 2.089
     - 2.089
   * - fs_hot temp=0
     - 5.005
     - 5.005
   * - fs_hot temp=37
     - 4.439
     - 4.439
   * - fs_hot temp=50
     - 3.532
     - 3.532

frontend_tran
-------------

.. list-table::
   :header-rows: 1

   * - Run
     - settle_mv
     - slots_ok
     - min_step_v
   * - ss_cold
     - 0.00641
     - 8
     - 1.104
   * - ff_hot_3v0
     - 0.00366
     - 8
     - 1.107
   * - ff_wcs temp=0.0
     - 0.002909
     - 8
     - 1.104
   * - ff_wcs temp=50.0
     - 0.009454
     - 8
     - 1.105
   * - ss_bcs temp=0.0
     - 0.003838
     - 8
     - 1.107
   * - ss_bcs temp=50.0
     - 0.003384
     - 8
     - 1.107
   * - sf_cold
     - failed: doAnalyses: TRAN:  Timestep too small; time = 0.000216355, timestep = 1.25e-20: trouble with node "clk"
     -
     -
   * - fs_hot
     - 0.003817
     - 8
     - 1.107

Mismatch at the extreme crossings
---------------------------------

Row hp_corner_mismatch, 16 samples with fixed seeds, at the crossings with the lowest and
the highest nominal corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Least (Hz)
     - Greatest (Hz)
     - Samples
   * - ff_wcs temp=0
     - 0.1444
     - 0.191
     - 16
   * - ff_wcs temp=50
     - 0.1601
     - 0.2083
     - 16
   * - ss_bcs temp=0
     - 0.4874
     - 0.6412
     - 16
   * - ss_bcs temp=50
     - 0.5438
     - 0.6856
     - 16

Commands
--------

.. code-block:: sh

   signoff sim crossings/crossings.toml bias_op amp_ac amp_noise amp_stb bias_stb buf_stb buf_step follow_dc seq_spice chan_start frontend_tran --corner ss_cold --samples 0 --out build/crossings/ss_cold -j 2
   signoff sim crossings/crossings.toml bias_op amp_ac amp_noise amp_stb bias_stb buf_stb buf_step follow_dc seq_spice chan_start frontend_tran --corner ff_hot_3v0 --samples 0 --out build/crossings/ff_hot_3v0 -j 2
   signoff sim crossings/crossings.toml bias_op amp_ac amp_noise amp_stb bias_stb buf_stb buf_step follow_dc seq_spice chan_start frontend_tran --corner ff_wcs --samples 0 --out build/crossings/ff_wcs -j 2 --at temp=0,50
   signoff sim crossings/crossings.toml bias_op amp_ac amp_noise amp_stb bias_stb buf_stb buf_step follow_dc seq_spice chan_start frontend_tran --corner ss_bcs --samples 0 --out build/crossings/ss_bcs -j 2 --at temp=0,50
   signoff sim crossings/crossings.toml bias_op amp_ac amp_noise amp_stb bias_stb buf_stb buf_step follow_dc seq_spice chan_start frontend_tran --corner sf_cold --samples 0 --out build/crossings/sf_cold -j 2
   signoff sim crossings/crossings.toml bias_op amp_ac amp_noise amp_stb bias_stb buf_stb buf_step follow_dc seq_spice chan_start frontend_tran --corner fs_hot --samples 0 --out build/crossings/fs_hot -j 2
   signoff sim crossings/crossings.toml amp_ac --corner ff_wcs,ss_bcs --out build/crossings/mismatch -j 2
