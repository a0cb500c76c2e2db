Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second set of
cases was raised later against the plan and the specification. Each finding below gives its
failing case, its severity, the fix taken and the run that shows it, with its state on the
first schematic. Every figure is from a schematic simulation at the typical corner (tt,
3.3 V, 37 C) of the bench named, run with ``signoff sim signoff/rombo_front.toml BENCH
--corner tt``, unless a corner is named. No corner sweep, mismatch run or layout is part of
this state.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - M1 pulls an output held above VCM back within 200 us, so mux levels above VCM drift.
     - serious
     - OUT rests at VCM and swings down only. frontend_tran steps channels 2 and 4 down and
       fails, printing no settle_mv, when adjacent levels are under 1 V apart.
     - frontend_tran (min_step_v, out_above_vcm_mv)
     - min_step_v 1.115 V, out_above_vcm_mv 0.89 (rest offset). The bench that lifts OUT
       0.3 V above VCM is not built yet.
   * - 2
     - Offsets of A and of the OTA enter the exponent (4 % per mV).
     - moderate
     - Large input pairs (A 4/20 um, OTA 400/4 um), IR copied by a cascoded mirror.
     - mismatch rows, printed Vos
     - IR copy error 0.03 % (bias_op). Mismatch not run yet.
   * - 3
     - The corner follows V(OUT) - V(IN) at the operating point.
     - moderate
     - Channel benches converge the operating point at full supply with .nodeset and stop
       on a transient operating point (optran disabled, and frontend_tran's post script
       refuses a log that shows one).
     - amp_ac delta_mv, hp_gmin_pct
     - delta_mv 0.15, hp_gmin_pct 0.14 at tt. The 5 mV .ic check is not run yet.
   * - 4
     - Overload recovery is one-sided, tens of seconds upward.
     - moderate
     - The model carries M1's large-signal law.
     - model step test
     - not built yet (the model comes later)
   * - 5
     - Short M1 and M2 units put the slow corner below 0.1 Hz.
     - serious
     - M2 is 20 units of 1/2 um, M1 one 1/40 um device, R 97 kohm.
     - bias_op hp_formula_hz against amp_ac hp_hz
     - hp_hz 0.288 Hz at tt (formula 0.364 Hz, M1's own gds 0.290 Hz). The formula reads
       about 26 % high at every corner, which is recorded but not yet explained.
   * - 6
     - No room for a 1 V step below VCM with VCM at 1.9 V.
     - serious
     - NMOS input pairs, VCM 2.4 V, column 0.2 V above OUT.
     - frontend_tran min_step_v
     - 1.115 V at tt. ss_cold not run yet.
   * - 7
     - The buffer slew budget left out the Miller current.
     - moderate
     - Second stage 70 uA, tail 20 uA, Cc 4 pF.
     - buf_step, frontend_tran settle_mv
     - buf_step settles in 0.55 us, settle_mv 0.0025 at tt. Falling slew 4.3 V/us is
       below the 5 V/us budget.
   * - 8
     - The flicker line of the noise budget is too low.
     - moderate
     - Flicker budgeted at 2 uV; folding sources made long.
     - amp_noise
     - vn_uv 4.31 (input pair 3.14, loads 2.88, M1 0.32). The 6 uV row is met; the 4 uV
       stretch row is not.
   * - 9
     - Leakage into a chain of M1 units exceeds IF0.
     - serious
     - M1 is one long device, its well on S2.
     - bias_op junction current against IF0
     - 0.16 fA against an IF0 of 12.3 fA (1.3 %) at tt. At ff_hot 50 C it is 2.7 %, over
       the 2 % budget, and delta_mv reaches 1.35 at ss_cold 50 C.
   * - 10
     - A PMOS input pair caps VCM near 2.2 V.
     - serious
     - NMOS input pairs for the OTA and for A.
     - tail VDS printed at ss_cold
     - OTA tail VDS 1.45 V and A's pair 0.88 V at ss_cold from a single run. frontend_tran
       at ss_cold not run yet.
   * - 11
     - The corner sits toward the low limit.
     - moderate
     - R of 97 kohm centres the extremes.
     - hp_corner_mismatch at ss_cold 0 C
     - nominal 0.136 Hz at ss_cold 0 C and 0.504 Hz at ff_hot 50 C from single runs.
       Mismatch not run yet.
   * - S1
     - slots_ok could not tell channel 1 from 3 or 2 from 4, because the channels had only
       two levels, so exchanged selects passed.
     - serious
     - The electrode steps are 0, +6.0, +0.2 and +6.2 mV, so the four levels differ. A slot
       counts only when its sample ranks in its frame where its own channel should and lies
       more than 10 mV from every other sample of the frame.
     - frontend_tran slots_ok; tests in tests/test_frames.py plant the 3-2-1-4 and 1-2-1-2
       scans
     - fixed: slots_ok 8 at tt; the planted scans count 4 and fewer.
   * - S2
     - Gain, low-pass corner and noise are judged on the schematic, not the extracted
       channel, so a 30 fF coupling from IN to OUT would pass unseen.
     - serious
     - A configuration of kind analog for the drawn channel and rf_bias, with amp_ac and
       amp_noise on the extracted netlist, DRC and LVS.
     - signoff/pending
     - not built yet: listed as pending until the channel is drawn.

Headroom at typical
-------------------

From the operating points of amp_ac, buf_step and follow_dc at tt.

.. list-table::
   :header-rows: 1

   * - Device
     - Condition
     - VDS against VDSAT (V)
   * - OTA folding source stack, top device
     - OUT 2.4 V
     - 0.22 / 0.12
   * - OTA PMOS cascode (XMPC2)
     - OUT 2.4 V
     - 0.62 / 0.14
   * - OTA NMOS mirror (XMN1, XMN2)
     - OUT 2.4 V
     - 0.49 / 0.40
   * - OTA NMOS cascode (XMNC2)
     - OUT 2.4 V
     - 1.91 / 0.14
   * - OTA tail
     - OUT 2.4 V
     - 1.52 / 0.14
   * - OTA input pair
     - OUT 2.4 V
     - 1.56 / 0.11
   * - amplifier A input pair
     - rest
     - 1.21 / 0.24
   * - amplifier A output device
     - rest
     - 0.85 / 0.18
   * - buffer tail (XM5)
     - IN 1.25 V
     - 0.419 / 0.143
   * - buffer output device (XM6)
     - AOUT 2.6 V
     - 0.700 / 0.216
   * - buffer input pair
     - IN 2.6 V
     - 0.84 / 0.145
   * - buffer output sink (XM7)
     - AOUT 1.25 V
     - 1.25 / 0.144
   * - nMOS follower sink (XMN2)
     - IN 1.05 V
     - 0.44 / 0.14 (0.37 / 0.13 at ss_cold)
   * - column source (XMP3)
     - IN 2.4 V
     - 0.69 / 0.15 (0.39 / 0.13 at ss_cold)
   * - nMOS follower (XMN1)
     - IN 2.4 V
     - 1.52 / 0.12
   * - pMOS follower (XMP1)
     - IN 1.05 V
     - 1.26 / 0.18

Budgets against simulation
--------------------------

.. list-table::
   :header-rows: 1

   * - Budget line
     - Plan
     - Simulated at tt
     - State
   * - OTA current
     - 8 uA a channel
     - 5.96 uA
     - met
   * - bias loop and mirrors
     - 6 uA
     - 4.7 uA with IR
     - met
   * - buffer
     - 90 uA
     - 97.3 uA at rest
     - missed: the local 4 uA bias diode and channel-length modulation of the sink
   * - buffer output slew
     - 5 V/us
     - 4.3 V/us falling, 5.7 V/us rising
     - missed on the falling edge
   * - buffer bandwidth and margin
     - 3 MHz, 60 degrees
     - 3.24 MHz, 79.6 degrees
     - met
   * - total power
     - 0.5 mW
     - 0.505 mW (frontend_tran)
     - met within 1 %
   * - noise, 1 Hz to 10 kHz
     - 3.6 uV
     - 4.31 uV
     - missed (the 6 uV row is met)
   * - low-pass corner
     - 9 to 10 kHz
     - 9.63 kHz
     - met
   * - high-pass corner, nominal extremes
     - 0.15 to 0.65 Hz
     - 0.136 Hz (ss_cold 0 C) to 0.504 Hz (ff_hot 50 C), single runs
     - missed at the low end, inside the 0.1 Hz row
   * - IR copy into N
     - within 3 %
     - 0.03 %
     - met
   * - leakage into M1 at 50 C
     - under 2 % of IF0
     - 2.7 % at ff_hot 50 C
     - missed
   * - settling to 0.5 mV
     - 1.0 us of 1.5 us
     - buffer 0.55 us (buf_step), error 0.0025 mV at 1.5 us (frontend_tran)
     - met
   * - nMOS follower
     - 2 uA a channel
     - 1.95 to 2.14 uA
     - met
   * - pMOS follower
     - 10 uA, selected channel only
     - 9.97 uA, none when deselected
     - met
   * - follower local bias
     - not budgeted
     - 1.1 uA a channel
     - missed: an addition to the plan, which keeps VBP quiet
   * - column settling
     - 0.05 us
     - 0.23 to 0.27 us (follow_dc)
     - missed: a 1.3 V step at 10 V/us takes 0.13 us alone; the chain still settles
       (frontend_tran)
   * - OTA input capacitance
     - under 4 pF
     - input device Cgg 1.72 pF; no divider loss seen in the gain
     - not measured directly
