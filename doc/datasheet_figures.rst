..
   Made by `make results` (python3 -m rombo.results) from the sign-off run of .ci/run;
   CI remakes it and fails on any difference.

.. list-table:: Rows of rombo_front
   :header-rows: 1

   * - Row
     - Limit
     - View
     - Least
     - Typical
     - Greatest
     - Values
     - Run
   * - midband gain, electrode to amplifier output (gain)
     - 45 to 47 dB
     - extracted
     - 45.84
     - 45.86
     - 45.87
     - 3
     - signoff run signoff/rombo_front.toml
   * - high-pass corner at every corner and at 0, 37 and 50 C (hp_corner)
     - 0.1 to 1.0 Hz
     - extracted
     - 0.1629
     - 0.3446
     - 0.6122
     - 9
     - signoff run signoff/rombo_front.toml
   * - high-pass corner over mismatch samples, every corner, 0 and 50 C (hp_corner_mismatch)
     - 0.1 to 1.0 Hz
     - extracted
     - 0.1344
     - 
     - 2657
     - 96
     - signoff run signoff/rombo_front.toml
   * - low-pass corner (lp_corner)
     - at least 7500 Hz
     - extracted
     - 8475
     - 9240
     - 10260
     - 3
     - signoff run signoff/rombo_front.toml
   * - input-referred noise, 1 Hz to 10 kHz, estimate from .noise (noise)
     - at most 6 uV
     - extracted
     - 4.298
     - 4.582
     - 4.638
     - 3
     - signoff run signoff/rombo_front.toml
   * - multiplexed output error 1.5 us after each channel switch, 565 kHz clock, adjacent channels at least 1 V apart (settling)
     - at most 0.5 mV
     - extracted
     - 0.003915
     - 0.003915
     - 0.01262
     - 3
     - signoff run signoff/rombo_front.toml
   * - every slot of two frames carries its own channel, with the sync pulse in place, at typical (function_tt)
     - at least 8
     - extracted
     - 8
     - 8
     - 8
     - 1
     - signoff run signoff/rombo_front.toml
   * - every slot of two frames carries its own channel, with the sync pulse in place (function)
     - at least 8
     - extracted
     - 8
     - 8
     - 8
     - 3
     - signoff run signoff/rombo_front.toml
   * - supply power of both supplies over whole frames, from the transient (power)
     - at most 1.3 mW
     - extracted
     - 0.5073
     - 0.5073
     - 0.5073
     - 1
     - signoff run signoff/rombo_front.toml
   * - phase margin of the channel amplifier's feedback loop (amp_stability)
     - at least 60 deg
     - extracted
     - 91.34
     - 91.35
     - 91.38
     - 3
     - signoff run signoff/rombo_front.toml
   * - phase margin of the gate-bias loop around amplifier A (bias_stability)
     - at least 60 deg
     - extracted
     - 63.36
     - 70.28
     - 78.02
     - 3
     - signoff run signoff/rombo_front.toml
   * - phase margin of the unity-gain buffer into 10 pF (buffer_stability)
     - at least 60 deg
     - extracted
     - 70.6
     - 79.43
     - 88.52
     - 3
     - signoff run signoff/rombo_front.toml
   * - time from the supply ramp until the M1 gate is within 1 mV of its settled value (bias_startup)
     - at most 100 ms
     - extracted
     - 22.98
     - 23.23
     - 23.23
     - 3
     - signoff run signoff/rombo_front.toml
   * - model midband gain against the transistors, same corner (model_gain)
     - at most 0.3 dB
     - no value in this run
     -
     -
     -
     - 0
     -
   * - self-checking bench of the sequencer against its reference model (logic_bench)
     - at most 0
     - logic
     - 0
     - 0
     - 0
     - 1
     - signoff run signoff/rombo_front.toml
   * - unknown outputs after reset in Icarus (logic_reset)
     - at most 0
     - logic
     - 0
     - 0
     - 0
     - 1
     - signoff run signoff/rombo_front.toml
   * - worst setup slack of the routed sequencer, slow and fast corners, 5% derate (logic_setup)
     - at least 0 ns
     - logic
     - 1238
     - 1238
     - 1238
     - 1
     - signoff run signoff/rombo_front.toml
   * - worst hold slack of the routed sequencer, slow and fast corners, 5% derate (logic_hold)
     - at least 0 ns
     - logic
     - 0.1276
     - 0.1276
     - 0.1276
     - 1
     - signoff run signoff/rombo_front.toml
   * - routing and DRC violations of the routed sequencer (logic_route)
     - at most 0
     - logic
     - 0
     - 0
     - 0
     - 1
     - signoff run signoff/rombo_front.toml
   * - input-referred noise, stretch (noise_stretch)
     - at most 4 uV, stretch
     - extracted
     - 4.298
     - 4.582
     - 4.638
     - 3
     - signoff run signoff/rombo_front.toml
   * - high-pass corner within a window of ratio 3 around 0.32 Hz, corners and temperatures (hp_spread_stretch)
     - 0.183 to 0.548 Hz, stretch
     - extracted
     - 0.1629
     - 0.3446
     - 0.6122
     - 9
     - signoff run signoff/rombo_front.toml
   * - high-pass corner within a window of ratio 3 around 0.32 Hz, mismatch samples (hp_spread_mismatch_stretch)
     - 0.183 to 0.548 Hz, stretch
     - extracted
     - 0.1344
     - 
     - 2657
     - 96
     - signoff run signoff/rombo_front.toml
   * - largest offset across M1 over 200 ms after the settle switches open, channel started from zero supplies through the electrode, SETTLE high with VDDD before VDDA (order 0) or 10 ms after it (order 1) and falling 19 ms after both are up (chan_start)
     - at most 1 mV
     - extracted
     - 0.08138
     - 
     - 0.1424
     - 18
     - signoff run signoff/rombo_front.toml
   * - magnitude of the electrode's offset from VCM at IN when the settle switches open, in both supply orders of chan_start (chan_start_in_open)
     - at most 15 uV
     - extracted
     - 0.2666
     - 
     - 0.3495
     - 18
     - signoff run signoff/rombo_front.toml
   * - largest offset across M1 over 200 ms after the settle switches open, after a +/-10 mV input step and a 20 ms SETTLE pulse 10 ms later, the worse step (overload_settle)
     - at most 1 mV
     - no value in this run
     -
     -
     -
     - 0
     -
   * - sigma of the IR copy into N over mismatch (ir_copy_mismatch)
     - at most 1.5 %
     - extracted
     - 0.4647
     - 0.4707
     - 0.5156
     - 3
     - signoff run signoff/rombo_front.toml
   * - VSS against VCM at 1 kHz referred to the input, VCM stiff and the tissue on VCM (ground_coupling)
     - at most -40 dB
     - extracted
     - -48.02
     - -47.26
     - -46.42
     - 3
     - signoff run signoff/rombo_front.toml
   * - midband gain of the model, electrode to amplifier output (model_midband)
     - 45 to 47 dB
     - no value in this run
     -
     -
     -
     - 0
     -
   * - high-pass corner of the model, from the return after an electrode step (model_hp_corner)
     - 0.1 to 1.0 Hz
     - no value in this run
     -
     -
     -
     - 0
     -
   * - midband gain with VCM 50 mV low and 50 mV high (vcm_gain)
     - 45 to 47 dB
     - extracted
     - 45.83
     - 45.86
     - 45.87
     - 6
     - signoff run signoff/rombo_front.toml
   * - high-pass corner with VCM 50 mV low and 50 mV high (vcm_hp_corner)
     - 0.1 to 1.0 Hz
     - extracted
     - 0.1607
     - 0.3434
     - 0.6127
     - 12
     - signoff run signoff/rombo_front.toml
   * - VSS against the reference at 1 kHz referred to the input, VCM through 10 kohm with sixteen channels' wells on it (vcm_source)
     - at most -40 dB
     - extracted
     - -47.43
     - -46.75
     - -46.02
     - 3
     - signoff run signoff/rombo_front.toml
   * - largest downward swing at AOUT within 1 % gain error, electrode through the follower and the buffer into 10 pF (input_range)
     - at least 1.35 V
     - extracted
     - 1.612
     - 1.725
     - 1.75
     - 3
     - signoff run signoff/rombo_front.toml
   * - cases of 24 (VDDD before VDDA, 0.1 ms and 10 ms after it; analog ramps of 10 us to 100 ms; SETTLE high from VDDD's rise or pulsed after 10 ms low) in which SETP and SETN do not hold both switches closed through the first settle or do not open them within 250 ms after SETTLE falls (powerup_settle)
     - at most 0 cases
     - extracted
     - 0
     - 0
     - 3
     - 3
     - signoff run signoff/rombo_front.toml

.. list-table:: Rows of rombo_front_core
   :header-rows: 1

   * - Row
     - Limit
     - View
     - Least
     - Typical
     - Greatest
     - Values
     - Run
   * - midband gain of the extracted channel and bias loop, electrode to amplifier output (core_gain)
     - 45 to 47 dB
     - extracted
     - 45.84
     - 45.86
     - 45.87
     - 3
     - signoff run signoff/rombo_front_core.toml

.. list-table:: Figures that the benches print beside their rows
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - supply power, both supplies, over whole frames (frontend_tran.power_mw)
     - mW
     - 0.5073
     - 0.4066
     - 0.5796
     - frontend_tran
   * - VDDA current (frontend_tran.idda_ua)
     - uA
     - 153.7
     - 135.5
     - 160.9
     - frontend_tran
   * - VDDD current (frontend_tran.iddd_ua)
     - uA
     - 0.1874
     - 0.1448
     - 0.346
     - frontend_tran
   * - AOUT in channel 1's slot (input at rest) (frontend_tran.level1_v)
     - V
     - 2.597
     - 2.597
     - 2.595
     - frontend_tran
   * - AOUT in channel 2's slot (+6.0 mV step) (frontend_tran.level2_v)
     - V
     - 1.452
     - 1.454
     - 1.449
     - frontend_tran
   * - AOUT in channel 4's slot (+6.2 mV step) (frontend_tran.level4_v)
     - V
     - 1.414
     - 1.416
     - 1.411
     - frontend_tran
   * - highest OUT above VCM over the frames (frontend_tran.out_above_vcm_mv)
     - mV
     - 1.312
     - 0.656
     - 1.839
     - frontend_tran
   * - shift of the high-pass corner with a tenfold gmin (amp_ac.hp_gmin_pct)
     - %
     - 0.2016 to 0.6697 (4)
     - 0.6005 to 1.899 (4)
     - 0.8859 to 1.095 (4)
     - amp_ac
   * - OUT - INN at the operating point (amp_ac.delta_mv)
     - mV
     - 0.09769 to 0.3011 (4)
     - 0.2864 to 0.7085 (4)
     - 0.01699 to 0.08519 (4)
     - amp_ac
   * - small-step gain, electrode to OUT (linearity.gain_small)
     - 
     - 192.9
     - 192.5
     - 193.1
     - linearity
   * - small-step gain, electrode to AOUT (linearity.aout_gain_small)
     - 
     - 190.6
     - 190.2
     - 191
     - linearity
   * - downward swing at OUT within 1 % gain error (linearity.out_down_swing_v)
     - V
     - 1.972
     - 2.013
     - 1.965
     - linearity
   * - upward swing at OUT within 1 % gain error (linearity.out_up_swing_v)
     - V
     - 0.1113
     - 0.1176
     - 0.1031
     - linearity
   * - VCM's movement against VSS through 10 kohm, sixteen channels (vcm.vcm_swing_pct)
     - %
     - 0.1108
     - 0.1073
     - 0.1105
     - vcm
   * - noise of the shared bias lines (every rf_bias device), common to every channel (amp_noise.shared_uv2)
     - uV2
     - 0.2971
     - 0.2143
     - 0.3775
     - amp_noise
   * - noise of the tail line (VBN and VBP diodes, XMB8, the tail device) (amp_noise.tail_uv2)
     - uV2
     - 0.2735
     - 0.1958
     - 0.3507
     - amp_noise
   * - input-referred noise power, 1 Hz to 10 kHz (amp_noise.total_uv2)
     - uV2
     - 21
     - 18.47
     - 21.52
     - amp_noise
   * - VDDA to OUT at 1 kHz, referred to the input (ground_coupling.vdda_rejection_1k_db)
     - dB
     - -49.49
     - -50.27
     - -48.66
     - ground_coupling
   * - VDDA to OUT at 100 kHz, referred to the input (ground_coupling.vdda_rejection_100k_db)
     - dB
     - -46.94
     - -47.47
     - -46.38
     - ground_coupling
   * - capacitance on VCM, one channel (ground_coupling.vcm_load_pf)
     - pF
     - 1.415
     - 1.38
     - 1.41
     - ground_coupling
   * - capacitance on VCM, the bias loop (ground_coupling.vcm_bias_pf)
     - pF
     - 0.1409
     - 0.1393
     - 0.1435
     - ground_coupling
   * - switch hold after SETTLE falls (chan_start.hold_ms)
     - ms
     - 38.32 to 56.39 (6)
     - 70.84 to 110.1 (6)
     - 19.04 to 26.92 (6)
     - chan_start
   * - IN against VCM when the switches open (chan_start.in_open_uv)
     - uV
     - 0.3061 to 0.3133 (6)
     - 0.2666 to 0.277 (6)
     - 0.3441 to 0.3495 (6)
     - chan_start
   * - largest offset of M1's inner nodes from INN at the opening (chan_start.inner_max_mv)
     - mV
     - 0.0137 to 0.02516 (6)
     - 0.01461 to 0.03009 (6)
     - 0.01796 to 0.06502 (6)
     - chan_start
   * - off-state conductance of the settle switch against M1's (chan_start.switch_g_pct)
     - %
     - 0.2189 to 0.273 (6)
     - 0.3441 to 0.4534 (6)
     - 0.1392 to 0.1643 (6)
     - chan_start
   * - IF0, M1's weak-inversion current scale, fitted (model.if0_fa)
     - fA
     - 11.52
     - 5.397
     - no value in 1 failed run
     - model
   * - n*VT of M1, fitted (model.n_vt_mv)
     - mV
     - 26.92
     - 23.86
     - no value in 1 failed run
     - model
   * - model's midband gain (model.gain_db)
     - dB
     - 45.8
     - 45.78
     - no value in 1 failed run
     - model
   * - transistors' midband gain, same bench (model.transistor_gain_db)
     - dB
     - 45.86
     - 45.84
     - no value in 1 failed run
     - model
   * - model's high-pass corner (model.hp_hz)
     - Hz
     - 0.3347
     - 0.1595
     - no value in 1 failed run
     - model
   * - transistors' high-pass corner, same bench (model.transistor_hp_hz)
     - Hz
     - 0.3428
     - 0.1632
     - no value in 1 failed run
     - model
   * - M1 gate within 1 mV of its final value, from the supply ramp (bias_start.settle_ms)
     - ms
     - 23.23
     - 22.98
     - 23.19
     - bias_start
