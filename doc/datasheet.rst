Rombo-front datasheet
=====================

Rombo-front is a four-channel multiplexed front end for extracellular neural recording on IHP
SG13G2. Each channel couples its electrode through C1 (40 pF) into a folded-cascode OTA with
C3 (200 fF) in feedback, for a midband gain of 200 (46 dB). The high-pass corner, 0.1 to 1 Hz,
is set by the pseudo-resistor M1 across C3. A shared bias loop holds the gate of every M1 at a
voltage that cancels the threshold, so the corner does not follow the MOS corner and needs no
trim. A load capacitor on each output sets the low-pass corner near 10 kHz. Source followers
and row switches put one channel at a time on a column line, and a unity-gain buffer drives the
ADC's 10 pF sample capacitor. A sequencer of sg13g2_stdcell logic scans the four channels at the
565 kHz sample clock and marks each frame with SYNC. A SETTLE input closes a switch across C3 in
every channel and drives every M1 into conduction, to bring the channels to their operating
point at power-up and after an overload.

The analog blocks use sg13_hv MOS at 3.0 to 3.6 V, the logic runs at 1.2 V. One channel
(rf_amp) and the bias loop (rf_bias) are drawn. The follower, the buffer and the sequencer are
simulated from their netlists.

Block diagram
-------------

::

                VDDA 3.3 V                                   VDDD 1.2 V
   IR (0.5 uA) ─►┌──────────┐ VG, S2, VBN, VBP, VBNC, VBPC  CLK ─►┌────────┐ SYNC ─►
   I1 (30 pA)  ─►│ rf_bias  ├─────────┬──────────┐    RST_N ─►│ rf_seq │
   VCM (2.4 V) ─►│          │ SETN,   │          │            └───┬────┘
   SETTLE      ─►└──────────┘ SETP    │          │                │ SEL1..4
                                      ▼          ▼                ▼
   IN1 ─electrode─►┌────────┐ OUT1 ┌──────────┐   :
                   │ rf_amp ├─────►│rf_follow ├───┼──── COL ───┌────────┐ AOUT
                   └────────┘      └──────────┘   :            │ rf_buf ├────► 10 pF
   IN2..IN4 ─────► three more channels, the same ─┘            └────────┘

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Contents
   * - rf_bias
     - gate-bias loop of M1 and M2 with amplifier A, bias lines of the OTA, SETTLE level shifter,
       gate-line pull-down and hold timer
   * - rf_amp
     - C1, C3, M1, the folded-cascode OTA, the SETTLE switches and the load capacitor
   * - rf_follow
     - nMOS and switched pMOS followers, column switch, level shifter of the select
   * - rf_buf
     - two-stage Miller buffer in unity gain
   * - rf_seq
     - two-bit scan counter and one-hot select decoder, SystemVerilog

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog, sg13_hv MOS
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic and level-shifter inputs
   * - VSS
     - ground
     - 0 V
     - one ground for both supplies
   * - IN1 to IN4
     - input
     - AC
     - recording electrodes, coupled by C1
   * - VCM
     - input
     - 2.4 V
     - reference electrode, OTA common mode, n-well of M1 and M2
   * - IR
     - input
     - 0.5 uA, proportional to absolute temperature
     - into the bias loop's reference diode
   * - I1
     - input
     - 30 pA, proportional to absolute temperature
     - drawn from the gate line of M1 and M2
   * - SETTLE
     - input
     - 1.2 V logic
     - high closes the switch across C3 in every channel and pulls the gate line of M1 down
   * - CLK
     - input
     - 1.2 V logic
     - 565 kHz sample clock
   * - RST_N
     - input
     - 1.2 V logic
     - reset, active low
   * - SYNC
     - output
     - 1.2 V logic
     - high for one clock period after channel 4's slot
   * - AOUT
     - output
     - about 0.2 V above OUT
     - multiplexed output into a 10 pF sample capacitor through 100 ohm; its levels in frontend_tran
       and its linear range are under Input range

Operating conditions
--------------------

Every figure below holds over these conditions, which the three sign-off corners span.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDA
     - VDDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 37 C
     - typical
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - 0 C
     - worst case (wcs)
   * - ff_hot
     - fast
     - 3.6 V
     - 1.32 V
     - 50 C
     - best case (bcs)

Rows that depend on temperature are also run at 0, 37 and 50 C at each corner. Mismatch rows use
16 samples with fixed seeds. The crossings of MOS, passive, supply and temperature corners that
these leave out (ff with wcs passives, ss with bcs, sf and fs, ff at 3.0 V) were run outside
sign-off by ``make crossings`` and are listed in doc/crossings.rst, which names the commit it ran
on. CI does not run them.

Electrode and input range
-------------------------

"Electrode to output" means from the tissue through the bench electrode below to OUT, with the
tissue held at VCM. Every channel bench uses this electrode. amp_noise makes its two resistors
noiseless, so the noise rows give the front end's own noise.

.. list-table:: Bench electrode
   :header-rows: 1

   * - Element
     - Value
     - Between
   * - series resistance
     - 10 kohm
     - tissue and the double layer
   * - double-layer capacitance
     - 1.5 nF
     - the double layer and the channel's IN pin
   * - leakage across the double layer
     - 1 Gohm
     - the double layer and the channel's IN pin

OUT rests at VCM and swings down only. The voltage plan places every signal level between VCM
and 1.05 V at OUT, where the follower and the buffer keep AOUT between 2.6 and 1.2 V at every
corner, so the largest negative-going output is about 1.35 V, or about 7 mV at the electrode.
A positive electrode step moves OUT down. An output above VCM is pulled back by M1, whose
current grows exponentially with OUT - INN, so negative electrode steps are compressed within
milliseconds and no signal level is placed above VCM.

The linearity bench steps the electrode over 0.1 ms and reads OUT and AOUT 1 ms later, with the
channel's follower selected and the buffer driving the 10 pF sample capacitor. It takes off the
drift of a run without a step and compares each gain with that of a 0.5 mV step, so the
high-pass droop drops out, and it gives the largest swing of each sign within 1 % of that gain.
The row input_range holds the downward swing at AOUT to at least 1.35 V, the span of OUT from VCM
to the 1.05 V floor of the voltage plan, at every corner. Its figures (gain, swing at OUT and at
AOUT in each direction) are under Performance, from the sign-off run. Upward swings of a few
hundred millivolts at OUT are already compressed, because M1 pulls an output above VCM back
within milliseconds, so no signal level is placed above VCM.

In frontend_tran the channels at rest put AOUT at the level of channel 1 and a +6 mV electrode
step moves it down by about 1.2 V (levels under Performance). The range of AOUT in use is
therefore from that rest level down by the input range.

VCM
---

VCM must come from a stiff reference, the system's reference buffer, which also drives the
tissue through the reference electrode. VCM sets the OTA's common mode, the rest level of OUT
and the n-wells of M1 and M2, and every channel's signal current through C1 returns through the
reference electrode. The on-chip rows hold the tissue at VCM.

The capacitance that VCM's driver sees comes from the ground_coupling bench, which drives VSS
against VCM on the extracted channel and reads the current of VCM's source into one channel
(vcm_load_pf) and into the bias loop (vcm_bias_pf). Most of a channel's share is the junction of
the n-well on VCM under C1, which keeps C1's bottom plates off the substrate (Virtual ground on
the substrate, Design failures). N channels load VCM with the bias loop's share plus N times a
channel's, about 6 pF for four channels and 23 pF for sixteen. Both figures are given at every
corner under Performance, from the sign-off run.

VCM must be 2.4 V within 50 mV. The rows vcm_gain and vcm_hp_corner hold the channel's gain and
high-pass corner with VCM 50 mV low and 50 mV high (vcm bench, extracted core). The frontend
rows run at 2.4 V only.

VCM's driver may have up to 10 kohm of source impedance at 1 kHz. The vcm bench feeds VCM
through 10 kohm from a stiff reference, with the tissue on the reference and sixteen channels'
n-wells on VCM, and the row vcm_source holds VSS against the reference to -40 dB at the input.
At 10 kohm VCM moves by about 0.1 % of VSS (vcm_swing_pct).

Every channel's signal current through C1 returns through the reference electrode, so the
reference electrode's impedance sets a crosstalk between channels that no on-chip bench sees.
With sixteen channels a reference of 1.5 nF moves the tissue by about 1.8 % of a channel's
signal, and -60 dB of crosstalk needs about 38 nF, under about 4 kohm at 1 kHz. These two figures
are the plan's estimate, not a simulation.

Bias currents IR and I1
-----------------------

IR flows into the bias loop's reference diode, and its copy through R sets R*IR, near 2 VT, in
the exponent of M1's conductance. I1 is drawn out of the gate line of M1 and M2 at the I1 pin
(VG inside rf_bias). With a common bulk the loop makes the corner proportional to
I1 * exp(-R*IR/VT), so a relative error e in IR moves the corner by about -(R*IR/VT) e, that is
-2e, an error e in I1 moves it by e, and a leakage current out of the I1 pin adds to I1
directly. Both currents are proportional to absolute temperature in every bench (0.5 uA and
30 pA at 37 C).

The bias_compliance bench gives the pin voltages at the operating point, the corner's
sensitivity to each current (between 20 % high and 20 % low) and the headroom each source needs
(``signoff sim signoff/rombo_front.toml bias_compliance --samples 0``, extracted core, at each
corner's own temperature). Each source is modelled as a current with a 25 mV knee, which gives
98 % of its current at 0.1 V across it. The IR source's supply is lowered toward the pin, and
the I1 sink's return is raised toward it, in 20 mV steps until the corner has moved by 5 % and
has left 0.1 to 1 Hz.

.. list-table:: IR and I1 at the operating point (bias_compliance, extracted core)
   :header-rows: 1

   * - Quantity
     - tt, 37 C
     - ss_cold, 0 C
     - ff_hot, 50 C
   * - IR pin voltage
     - 1.991 V
     - 2.100 V
     - 1.867 V
   * - R*IR / VT
     - 1.87
     - 2.54
     - 1.36
   * - corner's sensitivity to IR, d ln f_HP / d ln IR
     - -1.90
     - -2.55
     - -1.44
   * - lowest supply of the IR source, corner within 5 %
     - 2.09 V
     - 2.20 V
     - 1.95 V
   * - lowest supply of the IR source, corner within 0.1 to 1 Hz
     - 1.75 V
     - 1.78 V
     - 1.77 V
   * - I1 pin voltage (VG)
     - 2.270 V
     - 2.140 V
     - 2.332 V
   * - corner's sensitivity to I1, d ln f_HP / d ln I1
     - 1.04
     - 1.06
     - 1.05
   * - corner moved by 3 pA drawn out of the I1 pin
     - +10.3 %
     - +9.4 %
     - +10.6 %
   * - highest return of the I1 sink, corner within 5 %
     - 2.19 V
     - 2.04 V
     - 2.25 V
   * - highest return of the I1 sink, corner within 0.1 to 1 Hz
     - 2.31 V
     - 2.12 V
     - 2.39 V

A source that holds its current within 2 % at 0.1 V across it therefore keeps the corner within
5 % while the IR source's supply is at least 2.2 V, which VDDA gives at every corner, and while
the I1 sink returns at least 0.1 V below VG (2.04 V at ss_cold), so a sink returned to VSS has
about 2 V to spare. The sensitivities follow the law, with R*IR/VT set by the corner of rhigh and the
temperature (1.36 to 2.54) rather than 2.

The tolerance of each current follows from the sensitivities and the extremes of the corner
over mismatch (0.138 Hz at ss_cold and 0 C, 0.691 Hz at ff_hot and 50 C, extracted core, from
the sign-off run that README names). With the
measured sensitivities, each of these alone takes the whole margin to 0.1 or 1 Hz:

.. list-table:: Tolerance of each current, alone
   :header-rows: 1

   * - Error
     - Moves the corner
     - Limit reached at
     - Tolerance
   * - IR low
     - up
     - ff_hot, 50 C
     - 22 % low
   * - IR high
     - down
     - ss_cold, 0 C
     - 13 % high
   * - I1 low
     - down
     - ss_cold, 0 C
     - 26 % low (6.9 pA)
   * - I1 high
     - up
     - ff_hot, 50 C
     - 42 % high (13 pA)

A leakage current drawn out of the I1 pin adds to I1 and one into the pin subtracts from it, so
the I1 pin tolerates at most 13 pA of leakage out of it at 50 C and 6.9 pA into it at 0 C,
with nothing left for the tolerance of I1 itself. Tolerances past 20 % are extrapolated along
the measured sensitivity.

Clock and sampling
------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Clock
     - 565 kHz, rising edge active
   * - Duty cycle
     - 50 % in every bench
   * - Slot
     - one clock period, 1.77 us, channel k in slot k
   * - Frame
     - four slots, 7.08 us
   * - ADC sampling
     - The ADC's sample switch must open between 1.5 us after the rising edge that starts a slot
       and the next rising edge, which ends it.
   * - SYNC
     - rises on the edge that ends channel 4's slot and falls one period later
   * - Reset
     - RST_N low selects channel 1 and holds SYNC low. The first rising edge after release keeps
       channel 1 and starts the count.

The sequencer's flops use the rising edge only, and the falling edge drives nothing. Every bench
(frontend_tran, seq_spice and the Icarus benches seq_bench and seq_reset) clocks it at 50 % duty
cycle with 2 ns edges. Other duty cycles were not run. The routed block is timed for the clock
period only (seq_flow, setup slack 1237.8 ns), and no bench checks the cell library's minimum
pulse width.

The selects change on one clock edge, and the level shifters open a row switch faster than they
close one, so two channels never share the column (9.7 to 13.7 ns break before make over the
crossings). AOUT then slews to the new channel and is within 0.5 mV of its final value 1.5 us
after the edge (the settling row). The ADC should therefore sample late in each slot, after
1.5 us and before the next rising edge. frontend_tran judges settling 1.5 us after each edge
and reads each channel's level 20 ns before the slot's last edge, and the AOUT curve under
Curves shows the window in each slot.

Power-up and SETTLE
-------------------

SETTLE is not driven by the sequencer. The system raises it at power-up and pulses it after an
overload. While SETTLE is high, the switch across C3 in every channel is closed and VG is pulled
about 0.25 V low, so every M1 unit conducts several hundred times harder and the chains refill
within milliseconds. When SETTLE falls, VG returns first, and rf_bias holds the switches closed
for a time that ten M1 units set against a capacitor, so the hold follows the chains' own time
constant over the corners and temperature (hold_ms under Performance). The switches then open
slowly. From power-up until SETTLE first falls with VDDD present, a second switch from IN to VCM
in every channel is closed as well, which leaves the electrode's double layer uncharged whatever
IN's parasitic capacitance.

.. list-table:: What the system must give
   :header-rows: 1

   * - Event
     - Requirement
   * - power-up
     - SETTLE high for at least 19 ms after VDDA, VCM, IR, I1 and VDDD are all up, then low
   * - after an overload
     - a SETTLE pulse of 20 ms, which may start 10 ms after the overload
   * - after SETTLE falls
     - the channels are at their operating point once the switches open, within 250 ms at every
       corner

VDDD may come up before or after VDDA, and SETTLE may be high from VDDD's rise or held low
through a controller's reset and then pulsed. Before VDDD arrives, rf_bias holds the settle state
from VDDA alone, and only the first fall of SETTLE with VDDD present ends the first settle. The
bench powerup_settle runs rf_bias alone (extracted) with sixteen channels' switch gates as its
load in 24 cases: VDDD 0.1 ms before the analog ramp or 0.1 ms or 10 ms after it, analog ramps of
10 us, 1 ms, 10 ms and 100 ms, and SETTLE either high from VDDD's rise or low for 10 ms and then
pulsed. Its row counts the cases in which SETP and SETN do not hold both switches closed from
VDDA's arrival (or the pulse) until SETTLE falls, or do not open them within 250 ms after. chan_start
runs the whole channel through the electrode with VDDD before VDDA and with VDDD and SETTLE 10 ms
after it. Other orders, ramps and sequences were not run. In the sign-off run powerup_settle fails three
cases at ss_cold, each with a 10 us analog ramp and SETTLE high from VDDD's rise. Ramps of 1 ms to
100 ms passed at every corner, so until that is mended the analog supplies must take at least
1 ms to ramp (README, open items).

If SETTLE is never pulsed, the input switch stays closed: IN sits at VCM and OUT at its operating
point, and the channel becomes a band-pass with its low corner near 2.4 kHz instead of the
high-pass corner (amp_ac at tt with SETP held low, extracted core), for as long as SETTLE stays
unpulsed. The first pulse ends it.

The picture and table below are chan_start's own records at tt and 37 C in both orders, from
``make doc-timing`` after a sign-off run.

.. image:: powerup_timing.png

.. include:: powerup_timing.rst

Electrode drift
---------------

A steady electrode drift r feeds C1 r into INN, which only M1 can carry away. M1's well and gate
are fixed against VCM, so it carries at most IF0 out of INN with OUT below INN, and without
limit the other way. An upward drift therefore lowers M1's conductance and, past IF0/C1, leaves
no operating point: OUT runs to its floor. A downward drift raises the conductance and the
corner. The drift bench injects a steady current into INN in each direction, fits M1's law to
OUT - INN, and scales the corner at rest by the conductance that the law gives (``signoff sim
signoff/rombo_front.toml drift --samples 0``, extracted core, each corner at its own
temperature).

.. list-table:: Electrode drift, mV/s at the electrode
   :header-rows: 1

   * - Corner
     - Upward, corner falls to 0.1 Hz
     - Upward, channel saturates
     - Downward, corner rises to 1 Hz
     - Downward, OUT reaches 2.6 V
   * - tt, 37 C
     - 0.20
     - 0.29
     - 0.54
     - 518
   * - ss_cold, 0 C
     - 0.047
     - 0.12
     - 0.62
     - 582
   * - ff_hot, 50 C
     - 0.44
     - 0.52
     - 0.33
     - 741

The corner stays within 0.1 to 1 Hz for drifts between the two corner columns, so the narrowest
range, at ss_cold, sets what the recording system may allow. A drift restoration that works
both ways is not built, for the reasons in Design review (D3).

Performance
-----------

Every row of both configurations is given below: rombo_front, which holds the whole front end,
and rombo_front_core, which holds the drawn channel and bias loop alone. The tables are made by
``make results`` from the runs of ``signoff run`` on both configurations in .ci/run, and .ci/run
remakes them after its sign-off and fails when they differ from the committed text. rf_amp and
rf_bias are simulated from their layouts, extracted with capacitance only, and the other blocks
from their netlists. Model rows come from the real-number SystemVerilog model with its
parameters fitted at the same corner from transistor block runs on the extracted core. Logic rows
come from the sequencer in Icarus and through the OpenROAD flow. Least and greatest are taken
over the three corners, the temperatures, the supply orders and the mismatch samples of the row,
and typical is the value at tt and 37 C. Values counts the figures. Stretch rows gate nothing and
carry "stretch" after their limit. The second table gives figures that the benches print beside
their rows at each corner, among them power and the current of each supply (averaged over the
eight measured slots of frontend_tran), AOUT's levels, VDDA's rejection, the load on VCM and the
switch hold after SETTLE. The areas of the drawn cells, from the run's LVS, are with README's
results.

.. include:: datasheet_figures.rst

The schematic view of every row (every block from its netlist, with no wire load on the drawn
blocks) is in doc/datasheet_schematic.rst, made by ``make datasheet-runs datasheet`` at the
commit it names. CI does not run it.

The sequencer's rows hold at one corner, since its benches simulate or time their own corners.
seq_bench and seq_reset run in Icarus on the RTL and on the synthesised gate-level netlist.
seq_flow takes rf_seq through the kit's stock OpenROAD flow and times the routed block once with
the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each with a 5 %
derate and 11 % of wiring RC either way. The kit's chip-level density and coverage rules are left
to the chip's fill. The followers, the buffer and the level shifters' latches draw from VDDA, so
VDDD carries only the switching and leakage of the sequencer and of the level shifters' input
inverters. The follower, the buffer and the sequencer are not drawn.

Sign-off
--------

Only SIGNOFF PASS on both configurations signs the IP off. The verdict of each configuration in
the run that made the tables, and every row that stands open in signoff/pending with its reason,
are in README's results, made by the same target. The release verdict (``signoff run
--release``) is quoted in README under Sign-off, with the commit it ran on.

Curves
------

Each picture is remade by its own target: ``make doc-curves`` for the gain, noise and corner
curves (from the rombo_front run), ``make doc-frame`` for AOUT (from frontend_tran at tt),
``make model-records`` for the overload records and ``make doc-layout`` for the layouts.

Gain and phase from the electrode to OUT, extracted core, at each corner (amp_ac):

.. image:: gain_phase.png

Input-referred noise density, extracted core, at each corner (amp_noise, an estimate from
.noise):

.. image:: noise_density.png

High-pass corner against temperature at each corner, and over 16 mismatch samples at 0 and 50 C,
extracted core (amp_ac):

.. image:: hp_corner.png

AOUT on the sample capacitor over two frames at tt, with the four channel outputs and the clock
and SYNC (frontend_tran, extracted core):

.. image:: aout_frame.png

Overload recovery of OUT after a +/-10 mV electrode step, with and without a 20 ms SETTLE
pulse, at tt: the model over 60 s (solid, with markers) and the extracted transistors over 3 s
(dashed, the overload bench), from ``make model-records`` (Model records):

.. image:: overload.png

When the tissue stays offset after an overload, the electrode's double layer keeps its share of
the step, 10 mV * C1/(Cdl + C1) = 0.26 mV for +10 mV, and its 1 Gohm leak returns that to IN
with a time constant of 1.54 s. At OUT this is 52 mV before the high-pass. Through the
channel's corner it leaves a tail that peaks near 9 mV (tt), 15 mV (ss_cold) and 6 mV (ff_hot)
0.6 to 1.2 s after the release and lasts several seconds. These figures are a first-order
estimate from each corner's high-pass corner, not a simulation. The input switch closes only
at power-up, because closing it after such an overload would charge the double layer to the
whole offset, which would then return to IN over seconds.

Layout of rf_amp and rf_bias, and the routed sequencer, with their pins and a scale bar. The
sequencer's power grid on TopMetal1 and TopMetal2 is left out, since it covers the cells:

.. image:: rf_amp_layout.png
   :width: 45%

.. image:: rf_bias_layout.png
   :width: 50%

.. image:: rf_seq_layout.png
   :width: 50%

Design choices
--------------

Thick-oxide MOS
   INN carries only M1's current, IF0, which is 4 to 19 fA. The OTA's input pair has 1600 um2 of
   gate on INN. In the kit's models an sg13_lv device of that area draws 148 to 2937 nA of gate
   current at 1.2 V over the corners, and an sg13_hv device under 0.02 fA at the full supply
   (gate_leak, a design bench that CI does not run). Every analog device is therefore sg13_hv, which also gives the 3.3 V headroom
   for a 1.2 V swing below VCM.

cap_cmim for C1, C3 and the load
   The MIM capacitor is linear and its ratio tracks, so the gain C1/C3 holds to a few hundredths of a decibel over
   every corner. Every capacitor is built from plates of at most 30 um, because the kit's Magic
   generator clamps larger plates without failing.

rhigh for R
   R carries IR and sets R*IR, about 2 VT, in the exponent of M1's conductance. rhigh gives
   100 kohm in two 1/34.5 um segments with 0.6 % mismatch. Its sheet corner (wcs against bcs)
   sets the ends of the corner's spread, so the corner is centred over the crossings of MOS and
   passive corners.

Threshold-cancelling bias
   M2 is twenty units of 1/2 um in parallel, carrying I1, and M1 is twenty of the same units in
   series. Amplifier A holds M1 at VCM with M2's source R*IR above it, and both share one n-well
   on VCM. In weak inversion with a common bulk the threshold and the slope factor drop out, and
   R_M1 = 400 * VT * exp(R*IR/VT) / I1, whatever the MOS corner. With the well on VCM the inner
   diffusions of the series M1 carry no bias and no leakage. The IR copy into R is cascoded and
   drawn at 2/40 um, for the mismatch sigma that the row ir_copy_mismatch gives.

Fast settle
   M1 is a line of twenty units, whose own time constant is several milliseconds and longest at
   ss_cold and 0 C (chan_start prints it from the decay of the charge that VG's return leaves on
   the chain while both ends are held). After a supply ramp
   or an overload its inner nodes sit far from INN, and below INN they refill at only one unit's
   current, which took 60 to 150 ms. SETTLE therefore pulls VG down while it is high, so the
   chains refill within milliseconds, and the switch across C3 stays closed while VG returns and
   the chains settle. The switch's gate rises at the timer's own slow rate through cut-off, so
   its channel charge returns through it while it still conducts. Only the overlap charge of the
   rest of the swing reaches INN, which is why the switch is 0.3/0.4 um.

Voltage plan
   VCM is 2.4 V, so the NMOS input pair and the folded cascode have room, and OUT rests at VCM
   and swings down only. Positive electrode steps move OUT down by 200 times the step. M1 pulls
   an output 0.3 V above VCM back to within 50 mV in 67 ms (pullback, extracted core, tt, a design bench last run before the settle path), so
   no signal level is placed there. The
   column sits about 0.2 V above OUT, and AOUT spans 1.2 to 2.6 V.

Limits not met
--------------

The stretch rows, noise of 4 uV and a high-pass corner within a ratio of three, are not met.
Their figures are in the tables under Performance. With IR from the bench, rhigh's sheet corner
and temperature coefficient sit in the exponent and alone span a ratio of 3.26 over the sign-off
corners (doc/hp_terms.rst), which is above the stretch window's three.

Model
-----

model/rf_channel_model.sv is a real-number SystemVerilog model of one channel, solved by backward
Euler at a fixed step in Icarus. It contains the electrode's double layer and leak, C1, C3, the
parasitics on IN and INN, the OTA as a transconductance with its output conductance and load,
the output's limits, M1 as two halves referred to the n-well on VCM, and the SETTLE switch as a
conductance across C3. With INN at VCM and OUT less than about 0.3 V above it, M1 follows
I = IF0 * (exp((V(OUT) - V(INN))/(n*VT)) - 1). Above its pinch-off level v_p it leaves weak
inversion in the EKV form, as the transistors do in a downward overload. model/rf_front_model.sv adds four channels, the followers'
gain and shift, the row switches driven by rtl/rf_seq.sv itself, and the buffer's time constant
and slew into the sample capacitor.

The bench model takes every parameter from transistor block runs at the corner it is run at, on
the extracted core. C1, C3 and the load are simulated at the corner's capacitor models. IF0 and
n*VT come from operating points of the closed channel with femtoamperes injected into INN, and
v_p from currents of 10 pA to 100 nA drawn out of INN. The
OTA's transconductance and output conductance come from the loop gain by the Tian probe, and the
follower and buffer from their own runs. The model's gain is then compared with the transistors'
closed-loop AC run of the same bench.

The fitted IF0 and n*VT, and the model's gain and corner against the transistors' at each
corner, are in the table of bench figures under Performance, from the sign-off run.

The model leaves out the electrode's series resistor, the OTA's slew and second pole, noise, the
charge that the SETTLE switch leaves on release, the bias loop's dynamics, junction and gmin
leakage in M1, and mismatch. Its multi-second records of the high-pass corner and of the
overload recovery are in Model records, which compares them with the transistor overload bench
where both exist and names the commit it ran on. In its last run the model's upward recovery from +10 mV is slower than the transistors' (37.4 s
against 24.5 s at tt, extrapolated on the transistors). After -10 mV the transistors undershoot
to 0.32 V below rest and the model to 0.16 V, and the model recovers in 4.5 s against 3.1 s.
Both differences are described in Design failures, Model.
