Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second set of
cases was raised later against the plan and the specification. The first table gives each
finding's failing case, its severity, the fix taken and the run that shows it, with its state
on the first schematic; its figures are from schematic simulations at the typical corner (tt,
3.3 V, 37 C) of the first circuit. The first whole circuit was then reviewed in turn, and the
second table gives those findings (R1 to R6) and the ones met while mending them, with their
state on the present circuit.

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
     - The model carries M1's large-signal law, with IF0 and n*VT fitted at each corner from
       operating points of the extracted channel with femtoamperes injected into INN.
     - model (hp_hz), make model-records
     - The model's corner is within 4 % of the transistors' at every corner. Its +10 mV
       recovery takes 37.4 s against 24.5 s on transistors at tt. The transistors' upward slope
       of 0.077 V/s needs about 15 fA through C3 against the fitted IF0 of 11 fA. The model
       leaves out junction and switch leakage with 1.9 V across the chain, which may make up
       the rest; that is not shown (Model records).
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

Review of the first circuit
---------------------------

Figures marked extracted come from ``signoff run signoff/rombo_front.toml``, which simulates
rf_amp and rf_bias from their extracted layouts and the other blocks from their netlists, at
tt, ss_cold and ff_hot. Figures marked schematic come from ``signoff sim`` with
``--schematic``. The crossings are in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - The 2/2 um IR copy into N had a mismatch sigma near 7.6 % at ss_cold, about 0.19 in
       ln(f_HP), and one sample of 16 fell to 0.092 Hz.
     - serious
     - Reference diode and both copies 2/40 um (gm/ID 4.3/V, 80 um2), cascoded. VBN now comes
       from a VBP copy.
     - hp_sensitivity under 16 mismatch samples, row ir_copy_mismatch; hp_corner_mismatch
     - fixed: copy sigma 0.35 % (extracted, tt). Sigma in ln(f_HP) at tt, extracted: IR copy
       0.007, R 0.011, A's offset 0.057 (1.5 mV), OTA offset 0.012, M1 against M2 0.022,
       total 0.070. Lowest mismatch sample 0.138 Hz (ss_cold, 0 C).
   * - R2
     - M1 (one 1/40 um device) and M2 (1/2 um units) had two geometries, so the loop did not
       cancel M1's own threshold.
     - serious
     - M1 is twenty 1/2 um units in series, M2 twenty in parallel, from one generator call.
       The common well moved from S2 to VCM (N1).
     - amp_ac at every corner and crossing; the drawn arrays
     - fixed: at 0 C with wcs passives ff and ss MOS give the same corner (0.176 Hz on the
       first schematic of this change), so the MOS corner has left the corner.
   * - R3
     - rhigh's sheet corner, not the MOS corner, sets the ends of the corner, which sat low.
     - serious
     - R re-centred to 100 kohm as two 1/34.5 um segments, so the crossings' nominal ends sit
       geometrically around 0.316 Hz.
     - make crossings, doc/crossings.rst; mismatch at the two extreme crossings
     - fixed: the extracted crossings span 0.159 Hz (sf, wcs, 0 C) to 0.613 Hz (ff, bcs,
       3.0 V, 37 C) nominal, and 16 samples at the extreme crossings 0.144 to 0.686 Hz. The
       sign-off corners span 0.160 to 0.613 Hz.
   * - R4
     - A channel started from zero supplies sat hundreds of millivolts off its operating
       point for seconds.
     - serious
     - SETTLE (1.2 V, level-shifted in rf_bias) closes a 0.73/0.4 um PMOS switch across C3,
       with a 0.3/0.4 um dummy on INN, both in M1's well. A first design that pulled VG down
       failed (N2).
     - chan_start, a row of the project's own at every corner and 0, 37 and 50 C; overload
     - still open and listed: the channel is at its operating point while SETTLE is held, but
       the release leaves 2.3 to 4.7 mV across M1 on the extracted channel (0.14 to 0.94 mV
       on the schematic), which M1 then removes with its own 0.3 to 1 s time constant.
   * - R5
     - MIM plates over 30 um could not be drawn as netlisted.
     - serious
     - C1 is thirty 29.76 um plates, CL three 30 um plates, A's Miller capacitor two 25.8 um
       plates, the buffer's three 29.76 um plates.
     - LVS of the drawn core; amp_ac and buf_stb
     - fixed: LVS matches, gain 45.86 dB extracted, buffer margin 79.6 degrees at tt.
   * - R6
     - frontend_tran stopped with a timestep too small at a clock edge at sf, 3.0 V, 0 C.
     - moderate
     - A 0.8 ns step across the flops' clock inverters sent Newton to about 1e7 V, where PSP
       returns NaN, and ngspice retried from that iterate. Each clock edge is now a 2 ns and a
       0.5 ns ramp in series, whose corners hold the step near 0.1 ns while the flops switch.
     - frontend_tran at sf_cold (signoff sim crossings/crossings.toml frontend_tran --corner
       sf_cold); seq_spice at ff_hot_3v0
     - fixed: frontend_tran completes at sf_cold (settle_mv 0.0054) and at the sign-off
       corners, extracted and from the schematic (Failures). make crossings was not run again,
       so Crossings still shows the earlier stop at sf_cold.
   * - N1
     - With the common well on S2, the nineteen inner diffusions of the series M1 leaked 3.3 fA
       at tt (27 % of IF0) and 11.8 fA at ff_hot (57 %).
     - serious
     - Common well on VCM, where M1's diffusions carry no bias.
     - bias_op (formula_pct, delta_mv); amp_ac delta_mv
     - fixed: chain leakage 0.0003 fA at tt and 0.017 fA at ff_hot in design runs on the
       schematic; corner within 0.2 % of the formula at tt (bias_op, schematic).
   * - N2
     - Fast settle by pulling VG down left 9 to 20 mV across M1 on release, because M1's gate
       overlap couples VG's 0.45 V return into the chain.
     - serious
     - Replaced by the switch across C3.
     - chan_start
     - replaced (see R4).
   * - N3
     - Device probes by name fail on extracted netlists.
     - moderate
     - Benches read node voltages and bench ammeters only (A's output current into S2 gives
       the IR copy).
     - bias_op, hp_sensitivity, amp_noise on the extracted core
     - fixed.
   * - N4
     - frontend_tran at ff_hot stopped with a timestep too small at a clock edge, on the level
       shifter of channel 1, once the core was extracted.
     - serious
     - frontend_tran's step limit from 20 to 10 ns, which does not move its figures (settle_mv
       0.0053 against 0.0056 mV at tt).
     - frontend_tran
     - worked round at the sign-off corners; the cause is R6's.

Review of the drawn core
------------------------

Findings of the review of the drawn core (D1 to D6) and of the review of the plan for the release
(P1, P2 and P4). Figures marked extracted come from ``signoff sim signoff/rombo_front.toml
BENCH --corner CORNER`` on the extracted rf_amp and rf_bias, with rf_follow from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D1, P1
     - The release offset came from M1's inner nodes, which sat about 147 mV below INN and
       refilled over 30 to 60 ms after release, and chan_start read the offset once.
     - serious
     - SETTLE pulls VG down by about 0.25 V, so the chains refill within 2 ms, and rf_bias holds
       the switch across C3 after SETTLE falls, by ten M1 units charging a capacitor, while VG
       returns and the chains settle. SETN follows the timer through a PMOS, so the switch cuts
       off slowly.
     - chan_start (largest |OUT - INN| over 200 ms after the switches open, with the electrode
       and three more real chains), overload_settle
     - fixed: see the table below.
   * - D2
     - INN had 439 fF of wiring to VSS (C1's Metal5 bottom plates over the substrate) and the
       input device's gate-to-bulk capacitance (1.11 pF), since its body was the substrate.
       VSS against VCM reached the input at -26.7 dB (tt, extracted).
     - serious
     - The input pair sits in an isolbox, its p-well on TAIL and its isolation on VDDA. C1
       lies over an n-well on VCM. INN now has 32 fF of wiring to VSS.
     - ground_coupling, row ground_coupling (at most -40 dB), at tt, ss_cold and ff_hot
     - fixed: -47.1, -47.9 and -46.3 dB (extracted). The residue is mostly XMI1's gate-drain
       overlap to FOLDB, which follows VDDA (-50.8 dB on the schematic). Noise rose from
       4.39 to 4.96 uV (tt), because the pair's slope factor grows with no source-to-body
       bias.
   * - D3
     - M1 carries at most IF0 out of INN, so an upward electrode drift above IF0/C1 leaves no
       operating point, and a smaller one already cuts M1's conductance and the corner. No
       bench ramped the electrode.
     - moderate
     - Stated, not mended. The design bench drift injects a steady current into INN in each
       direction and fits M1's law to OUT - INN; the datasheet gives the drifts at every
       corner. A restoration that works both ways is not built: M1 is one-sided because its
       well and gate are fixed against VCM, so a second path for downward OUT would need a
       pseudo-resistor of its own with its gate referred to OUT and its own replica in the
       bias loop, which adds its noise and its junctions to the tera-ohm node and a second
       IF0 to the corner's spread.
     - drift (design bench), at tt, ss_cold and ff_hot
     - stated: the corner leaves 0.1 Hz at an upward drift of 0.20, 0.047 and 0.44 mV/s and
       the channel saturates at 0.29, 0.12 and 0.52 mV/s (tt, ss_cold, ff_hot, extracted);
       downward, the corner passes 1 Hz at 0.54, 0.62 and 0.33 mV/s.
   * - D4
     - The dummy XSWD, with drain and source on INN, was extracted with all of INN's metal1 as
       a junction (34.4 um2).
     - moderate
     - XSWD removed; the switch is 0.3/0.4 um and its gate rises slowly through cut-off.
     - extracted netlist; amp_ac hp_gmin_pct
     - fixed: the junctions on INN are 0.102 um2 (XSW) and 0.34 um2 (last M1 unit), as drawn.
   * - D5
     - The documents a user needs were incomplete: ``make frontend`` rewrote a committed
       picture, README did not state the sign-off verdicts, and the datasheet left out rows,
       the electrode model, the input range, VCM's source, IR and I1, the clock and sampling,
       SETTLE's times, power at 3.6 V, the supply currents and a power-up figure.
     - moderate
     - See Documents for an integrator below.
     - a clean clone after ``make frontend``; tests/test_datasheet.py
     - fixed, each part as that section gives it.
   * - D6
     - SETP ran beside VBNC in rf_bias (11.6 fF), and amp_ac's tenfold-gmin shift of the corner
       reached 1.18 % at tt and 5.08 % in one mismatch sample at 0 C.
     - minor
     - The settle logic has its own row and spine group, away from the bias lines. XSWD's
       extracted junction on INN (D4), which moved the corner with gmin, is gone.
     - extracted netlist; amp_ac hp_gmin_pct at every corner and mismatch sample
     - routing fixed: SETP 0.04 fF and SETN 0.06 fF to VBNC. The gmin shift is still open: at the nominal
       corners it is under 1 % (0.09 to 0.92 %), but 28 of the 108 runs of amp_ac in the
       sign-off run, mismatch samples included, exceed 1 %, up to 4.30 % (ss_cold, 0 C, one
       sample). Its cause in those samples is not found.
   * - P2
     - Ground coupling and crosstalk depend on where the tissue is held. Behind a 1.5 nF
       reference electrode the input pairs' and the shield's capacitance on VCM divide VSS
       onto every input, and every channel's signal current returns through the reference.
     - serious
     - VCM is driven by a stiff source, the system's reference buffer, and the tissue sits on
       VCM through the reference electrode. The on-chip rows hold the tissue at VCM. The
       datasheet gives the capacitance that VCM's driver carries and the reference impedance
       that a crosstalk figure needs.
     - ground_coupling (VCM stiff, tissue on VCM); vcm_load_pf of the same bench
     - handled: VCM carries about 1.37 pF a channel and 0.11 pF for the bias loop at tt
       (ground_coupling, extracted), 5.6 pF for four channels and 22 pF for sixteen, most
       of it the junction of the n-well under C1. The reference electrode's share of
       crosstalk is stated in the datasheet from the plan's estimate.
   * - P4
     - IN's charge after power-up depends on its parasitics to nets that do not end at VCM.
     - serious
     - XSWI from IN to VCM, closed from power-up until SETTLE first falls
     - chan_start (IN at the opening and 200 ms later)
     - fixed: within 0.7 uV (ff_hot) of VCM when the C3 switch opens, against about -59 uV
       estimated without the switch.

.. list-table:: Release of SETTLE on the extracted core
   :header-rows: 1

   * - Run
     - Hold after SETTLE falls
     - Chain time constant
     - Chain charge at opening
     - Largest |OUT - INN| in 200 ms
   * - chan_start, ss_cold, 0 C
     - 141 ms
     - 11.6 ms
     - -0.0003 fC
     - 0.093 mV
   * - chan_start, tt, 37 C
     - 57 ms
     - 5.6 ms
     - -0.0001 fC
     - 0.112 mV
   * - chan_start, ff_hot, 50 C
     - 27 ms
     - 3.0 ms
     - 0.00005 fC
     - 0.124 mV
   * - overload_settle, ss_cold
     - 140 ms
     -
     -
     - 0.096 mV (both steps)
   * - overload_settle, tt
     - 56 ms
     -
     -
     - 0.113 mV (both steps)
   * - overload_settle, ff_hot
     - 27 ms
     -
     -
     - 0.121 mV (+10 mV), 0.121 mV (-10 mV)

IN's offset from VCM without the switch splits by charge conservation at IN into its
capacitance to each net that does not end at VCM, over the electrode's 1.54 nF: VSS (38.0 fF,
extracted) gives -59.2 uV at VCM = 2.4 V, VDDA (0.86 fF) +0.5 uV at tt, and INN's own offset
from VCM 2.6 % of it. The switch sets IN's charge whatever these are, and a pad adds far more.

High-pass corner's spread
-------------------------

The stretch row hp_spread_stretch asks for a corner within a ratio of 3, and the sign-off
corners give 3.85. The table in High-pass corner terms splits the spread into its terms. The
rhigh sheet corner moves R*IR/VT by -0.47 and +0.47 (a ratio of 2.5 on its own), cap_cmim's
corner moves the corner by -0.10 and +0.11 through C3, temperature moves it through rhigh's
coefficient in the exponent (-0.17 at 0 C), and the MOS corner and the supply move it by less
than 0.02, because the loop cancels the threshold. The rest at 50 C (up to -0.27 at ss_cold)
is the corner's departure from the loop's law, which leakage into INN causes.

With IR from the bench, R*IR/VT follows R's sheet and temperature coefficient, and over the
sign-off corners it alone spans a ratio of 3.26, above the stretch row's 3. Within the
specification's circuit that floor cannot be moved: the centre of the corner fixes the exponent
near 1.87 once I1 (30 pA), C3 (200 fF), the ratio of 400 and rhigh are set, and the floor is
exp(1.87 (R_wcs,0C - R_bcs,50C)/R_tt). No attempt at the stretch row was therefore made in this
circuit. A PTAT current made on chip from the same rhigh would take the sheet corner out of the
exponent, which is the on-chip reference of the plan's later work.

.. include:: hp_terms.rst
   :start-line: 3

Extracted wiring against the estimates
--------------------------------------

Wiring capacitance of the drawn cells from ``signoff extract signoff/rombo_front_core.toml``
(capacitance only), summed over every wiring capacitor on the net, against the wire
estimates that the schematics carried before the cells were drawn. Device capacitances are
not included.

.. list-table::
   :header-rows: 1

   * - Cell and net
     - Estimate (fF)
     - Extracted, total (fF)
     - Extracted, to VSS (fF)
   * - rf_amp IN
     - none
     - 132.8
     - 37.0
   * - rf_amp INN
     - 15
     - 622.7
     - 32.1
   * - rf_amp OUT
     - 30
     - 30.2
     - 20.9
   * - rf_amp FB
     - none
     - 8.9
     - 2.2
   * - rf_amp VG
     - 20
     - 24.4
     - 7.6
   * - rf_bias VG
     - 30
     - 40.3
     - 7.5
   * - rf_bias S2
     - 50
     - 36.0
     - 7.5
   * - rf_bias N
     - 10
     - 44.6
     - 25.1

INN carries 40 times its estimate, mostly the Metal5 bottom plates of C1 over their n-well on
VCM (224 fF) and the input gates' wiring over the isolated p-well on TAIL (223 fF). Before
D2 was mended, 439 fF of it went to VSS. It is 1.5 % of C1, costs 0.05 dB of gain and adds
about 1.5 % to the input-referred noise. The noise itself rose with the mend, from 4.39 to
4.96 uV (tt, extracted), because the input pair's body now sits on its source (D2).

Headroom at typical
-------------------

From the operating points of amp_ac, buf_step and follow_dc at tt on the first circuit. The
present circuit keeps every one of these devices and its bias.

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

On the first circuit, at tt. The present circuit's IR copy is judged on mismatch instead (0.35 %
sigma, extracted), its corner lies within 0.2 % of the formula at tt (bias_op, schematic), so
no leakage into M1 shows, its noise is 4.39 uV at tt (extracted) and its bias loop and mirrors
draw 0.5 uA more for the VBN line.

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

Documents for an integrator
---------------------------

The review of the drawn core tried the README's commands and the datasheet as a new user would.
Its finding on the documents (D5) and the state of each part:

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Failing case
     - Fix
     - Test or run
   * - ``make frontend`` rewrote the committed doc/aout_frame.png.
     - The main job writes under build/ only. Each committed picture is remade by its own
       target (doc-frame, doc-curves, doc-layout, doc-timing, model-records), which README
       names.
     - A clone of the branch is unchanged after ``make build`` and the plot step of
       ``make frontend``; ``make -n frontend`` writes under build/ only.
   * - The datasheet left out rows that README gives (the core's gain, the stretch rows).
     - The datasheet's table is made from every row of both configurations and the files they
       include, stretch rows marked, with each row's view and run, and the generator fails on a
       row that no run gives.
     - tests/test_datasheet.py. The table itself is remade by ``make datasheet`` after the
       next sign-off run.
   * - The datasheet did not state the electrode model, the input range, VCM's source, IR and
       I1, the clock's duty cycle, the sampling instant, SETTLE's times, power at 3.6 V or the
       current of each supply.
     - Sections for each, with two new design benches (linearity, bias_compliance) and
       frontend_tran's per-supply currents (idda_ua, iddd_ua).
     - linearity at tt, bias_compliance and frontend_tran at tt and ff_hot, extracted core.
       The load on VCM waits for the ground_coupling bench.
   * - Legends covered data, two noise curves overlapped, and the layout pictures had no scale
       or readable pins.
     - Legends above or beside the axes, each corner with its own line style and marker,
       layout pictures from the GDS with their pin labels and a scale bar.
     - doc-layout, doc-frame and doc-curves remade, the curves from ``signoff sim
       signoff/rombo_front.toml amp_ac amp_noise`` with 16 samples (extracted core). The
       overload picture is remade from the model and the overload bench at tt, whose records
       match Model records.

Review of the settle path
-------------------------

Findings of the review of the settle path (S1 to S4) and of the review of its repairs (Q1 to
Q5). Figures marked extracted come from ``signoff sim signoff/rombo_front.toml BENCH --corner
CORNER`` on the extracted rf_amp and rf_bias, with rf_follow from its schematic, or from the
sign-off run that README's results name.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1, Q1, Q3
     - With VDDD after VDDA, the LA/LB latch came up with LA high, cleared the power-up flag F
       and XSWI never closed (F at 0 V in 24 of 24 runs, extracted rf_bias). chan_start at tt
       opened the switches with IN 43 uV off VCM, which the electrode returns at up to 57 times
       at OUT after the 200 ms window. A bench that reads gate levels only, or one fault of one
       half of the repair, would pass a late or weak first settle.
     - serious
     - LA and LB are pulled up from VDDA alone and down from the logic, so the circuit is in the
       settle state whenever VDDD is absent; XMN9 holds SETN at VSS while LB is high. F is reset
       only through SETTLEB and ARM, which SETTLE high charges, so only the first fall of SETTLE
       with VDDD present clears it.
     - powerup_settle (24 cases: VDDD before VDDA, 0.1 ms and 10 ms after it; ramps of 10 us to
       100 ms; SETTLE high from VDDD's rise or pulsed after 10 ms low) at every corner;
       chan_start and chan_start_in_open in both orders at every corner and temperature;
       fault settle_latch_unset (20 of 24 cases fail at tt). With the reset's new condition
       removed alone, 20 of 24 fail; with the old latch restored alone, 0 of 24 fail, because T
       starts at VSS and the new reset guards F, so that half is masked (one run each at tt,
       extracted).
     - open: met at every corner before the tail-line stacks were merged; in the release run of
       the merged circuit 3 of 24 cases fail at ss_cold (10 us ramp, SETTLE high from VDDD's
       rise), because LB's 12 nA pull-up is a copy of VBP, which the stacked diode sets late on
       a fast ramp. Listed in signoff/pending with the fault that rests on it.
   * - S2, Q2, Q4
     - The isolbox cost half a microvolt of noise: the tail line (VBN and VBP diodes, XMB8, XMT)
       carried 4.00 of 24.57 uV2 at tt, extracted, through XMI1's gate-to-body capacitance, and
       it is common to every channel. A slow filter at the tail would drift after the switches
       open and fail the release.
     - moderate
     - No filter. The VBN and VBP diodes and XMB8 are square stacks of the 2 um unit (100, 25 and
       25 units) and XMT is two long, so the mirrors keep their ratios and the flicker current
       falls with the number of units. The tail line leaves 0.274 uV2 at tt (bar 0.4), the
       shared lines 0.297 uV2, and the total is 4.58 uV. The pair's larger slope factor (about
       2 uV2) stays as the price of ground coupling's margin (-47.3 dB against -40 dB).
     - amp_noise's tail_uv2, shared_uv2 and total_uv2 at every corner (bench figures), noise,
       ground_coupling and chan_start rows
     - fixed; noise stretch row still missed
   * - S3, Q5
     - The datasheet described an earlier circuit: its generated table came from an old run,
       README cited a run defined nowhere, cell sizes, the IR and I1 tolerances and the power-up
       times were typed in, VCM had no tolerance or source impedance, power was missing at
       ss_cold, and nothing said what was signed off. A test that compares committed tables with
       committed run values passes after the next circuit change, because both are stale.
     - serious
     - README's results block and doc/datasheet_figures.rst are made by ``make results`` from
       the sign-off run, with the verdict of each configuration, every pending row with its
       reason, the drawn cells' areas and the figures that the benches print beside their rows
       at every corner (power and supply currents, AOUT's levels, VDDA's rejection, VCM's load,
       the switch hold). .ci/run remakes them after its sign-off and fails on any difference, and
       no run output is committed. New rows make the datasheet's other figures run in CI:
       input_range (linearity), vcm_gain and vcm_hp_corner (VCM 50 mV either way) and
       vcm_source (VCM through 10 kohm). Figures that CI does not make (schematic column,
       crossings, records, hp terms, plots) name their make target and commit.
     - .ci/run's results step; tests/test_results.py
     - fixed
   * - S4
     - The model bench failed at ff_hot on the extracted core: the block run m1b, femtoamperes into
       INN at abstol 1e-17, lost its third operating point (12.5 fA) through every fallback,
       because Newton could not find the settle path's femtoampere nodes from its default start.
     - serious
     - A rest run takes the channel with SETTLE high and sweeps SETTLE down in 60 DC steps, each
       from the last, and every injection run starts each circuit node from its end through
       .nodeset, so a latch that remembers a settle pulse starts where the pulse leaves it. The
       strong-inversion and switch currents are reached in one DC sweep. The circuit and the
       refusal of a point that fell back to gmin or source stepping are unchanged.
     - model at every corner in the sign-off run; m2_ten_units (model_hp_corner missed at
       1.239 Hz at ff_hot, ``signoff sim`` on a patched copy)
     - open: met at every corner before the power-up flag's repair and the tail-line stacks were
       merged; on the merged circuit the model's OTA block run fails gmin stepping at ff_hot.
       Listed in signoff/pending with m2_ten_units.
