# Rombo-front

Rombo-front is a four-channel multiplexed neural recording front end on IHP SG13G2. Each
channel amplifies one electrode by 200 (46 dB) in a capacitive-feedback folded-cascode OTA
whose high-pass corner is set by a pseudo-resistor M1. A shared bias loop holds the gate of
every M1 at a voltage that cancels the threshold, so the corner stays between 0.1 Hz and 1 Hz
over process, temperature and mismatch without trim. M1 is twenty units in series of the very
unit that M2, the loop's diode, repeats twenty times in parallel, and both sit in n-wells on
VCM. A SETTLE input closes a switch across each channel's feedback capacitor and pulls the gate
line of M1 down, so every channel and its M1 chain reach the operating point within milliseconds
at power-up and after an overload. rf_bias holds the switches for a time that follows the chains'
own time constant after SETTLE falls, and the release leaves about 0.1 mV across M1. Source
followers and row switches put one channel at a time on a column line, and a unity-gain buffer
drives the ADC's 10 pF sample capacitor. A sequencer of sg13g2_stdcell logic scans the
channels at the 565 kHz sample clock and marks each frame with a sync pulse. The analog runs
on sg13_hv MOS at 3.0 to 3.6 V, the logic at 1.2 V. One channel (rf_amp) and the bias loop
(rf_bias) are drawn in Magic from the kit's device generators.

```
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
```

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog, sg13_hv MOS |
| VDDD | supply | 1.08 to 1.32 V | logic and level-shifter inputs |
| VSS | ground | 0 V | one ground for both supplies |
| IN1..IN4 | input | AC | recording electrodes, coupled by C1 |
| VCM | input | 2.4 V | reference electrode, OTA common mode and the n-well of M1 and M2 |
| IR | input | 0.5 uA PTAT | into the bias loop's reference diode |
| I1 | input | 30 pA PTAT | drawn from the gate line of M1 and M2 |
| SETTLE | input | 1.2 V logic | high closes the switch across C3 in every channel and pulls VG down; the switches open a hold time after it falls |
| CLK, RST_N | input | 1.2 V logic | 565 kHz sample clock, reset active low |
| SYNC | output | 1.2 V logic | high for one clock period after channel 4 |
| AOUT | output | 1.2 to 2.6 V | multiplexed output into a 10 pF sample capacitor |

## Results

The tables below are made by `make results` from the runs of `signoff run` on both
configurations, the same runs that .ci/run makes on a clean clone. .ci/run remakes them after
its sign-off and fails when they differ from this text, so they always describe the circuit of
the commit. In those runs rf_amp and rf_bias are simulated from their extracted layouts
(capacitance only) and rf_follow, rf_buf and rf_seq from their netlists. signoff marks such a
row "met on the schematic" because part of its deck is schematic. Model rows come from the
real-number model of model/, its parameters fitted on the extracted core at the same corner.
The sequencer's rows hold at one corner, because its benches simulate or time their own: seq_bench
and seq_reset run in Icarus on the RTL and on the gate-level netlist, and seq_flow takes
rtl/rf_seq.sv through the kit's stock OpenROAD flow and times the routed block with the slow and
the fast Liberty, each with a 5 % derate. doc/datasheet_figures.rst, made by the same target,
gives the least, typical and greatest of every row and the figures that the benches print beside
their rows (power and supply currents at every corner, AOUT's levels, VDDA's rejection, the
switch hold after SETTLE).

<!-- results: made by `make results` from the sign-off run; edit rombo/results.py, not this block -->

Rows of rombo_front, from the run of `signoff run signoff/rombo_front.toml`. Where a corner has several cases (temperatures, supply orders, mismatch samples), its least and greatest are given with their count.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| midband gain, electrode to amplifier output (gain) | 45 to 47 dB | 45.86 | 45.84 | 45.87 | extracted core | met |
| high-pass corner at every corner and at 0, 37 and 50 C (hp_corner) | 0.1 to 1.0 Hz | 0.2981 to 0.3446 (3) | 0.1629 to 0.1933 (3) | 0.5506 to 0.6122 (3) | extracted core | met |
| high-pass corner over mismatch samples, every corner, 0 and 50 C (hp_corner_mismatch) | 0.1 to 1.0 Hz | 0.253 to 0.3731 (32) | 0.1344 to 0.2023 (32) | 0.4738 to 2657 (32) | extracted core | missed, pending |
| low-pass corner (lp_corner) | at least 7500 Hz | 9240 | 8475 | 10260 | extracted core | met |
| input-referred noise, 1 Hz to 10 kHz, estimate from .noise (noise) | at most 6 uV | 4.582 | 4.298 | 4.638 | extracted core | met |
| multiplexed output error 1.5 us after each channel switch, 565 kHz clock, adjacent channels at least 1 V apart (settling) | at most 0.5 mV | 0.003915 | 0.01262 | 0.005239 | extracted core | met |
| every slot of two frames carries its own channel, with the sync pulse in place, at typical (function_tt) | at least 8 | 8 |  |  | extracted core | met |
| every slot of two frames carries its own channel, with the sync pulse in place (function) | at least 8 | 8 | 8 | 8 | extracted core | met |
| supply power of both supplies over whole frames, from the transient (power) | at most 1.3 mW | 0.5073 |  |  | extracted core | met |
| phase margin of the channel amplifier's feedback loop (amp_stability) | at least 60 deg | 91.35 | 91.38 | 91.34 | extracted core | met |
| phase margin of the gate-bias loop around amplifier A (bias_stability) | at least 60 deg | 70.28 | 78.02 | 63.36 | extracted core | met |
| phase margin of the unity-gain buffer into 10 pF (buffer_stability) | at least 60 deg | 79.43 | 88.52 | 70.6 | extracted core | met |
| time from the supply ramp until the M1 gate is within 1 mV of its settled value (bias_startup) | at most 100 ms | 23.23 | 22.98 | 23.19 | extracted core | met |
| model midband gain against the transistors, same corner (model_gain) | at most 0.3 dB |  |  |  | model | error, pending |
| self-checking bench of the sequencer against its reference model (logic_bench) | at most 0 | 0 |  |  | logic | met |
| unknown outputs after reset in Icarus (logic_reset) | at most 0 | 0 |  |  | logic | met |
| worst setup slack of the routed sequencer, slow and fast corners, 5% derate (logic_setup) | at least 0 ns | 1238 |  |  | logic | met |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate (logic_hold) | at least 0 ns | 0.1276 |  |  | logic | met |
| routing and DRC violations of the routed sequencer (logic_route) | at most 0 | 0 |  |  | logic | met |
| input-referred noise, stretch (noise_stretch) | at most 4 uV, stretch | 4.582 | 4.298 | 4.638 | extracted core | missed, stretch |
| high-pass corner within a window of ratio 3 around 0.32 Hz, corners and temperatures (hp_spread_stretch) | 0.183 to 0.548 Hz, stretch | 0.2981 to 0.3446 (3) | 0.1629 to 0.1933 (3) | 0.5506 to 0.6122 (3) | extracted core | missed, stretch |
| high-pass corner within a window of ratio 3 around 0.32 Hz, mismatch samples (hp_spread_mismatch_stretch) | 0.183 to 0.548 Hz, stretch | 0.253 to 0.3731 (32) | 0.1344 to 0.2023 (32) | 0.4738 to 2657 (32) | extracted core | missed, stretch |
| largest offset across M1 over 200 ms after the settle switches open, channel started from zero supplies through the electrode, SETTLE high with VDDD before VDDA (order 0) or 10 ms after it (order 1) and falling 19 ms after both are up (chan_start) | at most 1 mV | 0.1078 to 0.1242 (6) | 0.08138 to 0.09342 (6) | 0.1223 to 0.1424 (6) | extracted core | met |
| magnitude of the electrode's offset from VCM at IN when the settle switches open, in both supply orders of chan_start (chan_start_in_open) | at most 15 uV | 0.3061 to 0.3133 (6) | 0.2666 to 0.277 (6) | 0.3441 to 0.3495 (6) | extracted core | met |
| largest offset across M1 over 200 ms after the settle switches open, after a +/-10 mV input step and a 20 ms SETTLE pulse 10 ms later, the worse step (overload_settle) | at most 1 mV |  |  |  | extracted core | error, pending |
| sigma of the IR copy into N over mismatch (ir_copy_mismatch) | at most 1.5 % | 0.4707 | 0.5156 | 0.4647 | extracted core | met |
| VSS against VCM at 1 kHz referred to the input, VCM stiff and the tissue on VCM (ground_coupling) | at most -40 dB | -47.26 | -48.02 | -46.42 | extracted core | met |
| midband gain of the model, electrode to amplifier output (model_midband) | 45 to 47 dB |  |  |  | model | error, pending |
| high-pass corner of the model, from the return after an electrode step (model_hp_corner) | 0.1 to 1.0 Hz |  |  |  | model | error, pending |
| midband gain with VCM 50 mV low and 50 mV high (vcm_gain) | 45 to 47 dB | 45.86 to 45.86 (2) | 45.83 to 45.84 (2) | 45.87 to 45.87 (2) | extracted core | met |
| high-pass corner with VCM 50 mV low and 50 mV high (vcm_hp_corner) | 0.1 to 1.0 Hz | 0.3434 to 0.3438 (4) | 0.1607 to 0.1617 (4) | 0.6101 to 0.6127 (4) | extracted core | met |
| VSS against the reference at 1 kHz referred to the input, VCM through 10 kohm with sixteen channels' wells on it (vcm_source) | at most -40 dB | -46.75 | -47.43 | -46.02 | extracted core | met |
| largest downward swing at AOUT within 1 % gain error, electrode through the follower and the buffer into 10 pF (input_range) | at least 1.35 V | 1.725 | 1.612 | 1.75 | extracted core | met |
| cases of 24 (VDDD before VDDA, 0.1 ms and 10 ms after it; analog ramps of 10 us to 100 ms; SETTLE high from VDDD's rise or pulsed after 10 ms low) in which SETP and SETN do not hold both switches closed through the first settle or do not open them within 250 ms after SETTLE falls (powerup_settle) | at most 0 cases | 0 | 3 | 0 | extracted core | missed, pending |

Rows of rombo_front_core, from the run of `signoff run signoff/rombo_front_core.toml`. Where a corner has several cases (temperatures, supply orders, mismatch samples), its least and greatest are given with their count.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| midband gain of the extracted channel and bias loop, electrode to amplifier output (core_gain) | 45 to 47 dB | 45.86 | 45.84 | 45.87 | extracted core | met |

Drawn cells, from the run's LVS: rf_amp 60700 um2, rf_bias 42300 um2.

Open items (signoff/pending):

- rombo_front:spec:hp_corner_mismatch: one of 96 samples (ff_hot, 50 C, sample 6) lost its operating point on the merged circuit (2657 Hz); every other sample lies in 0.134 to 0.64 Hz; the samples met 96 of 96 with the tail-line stacks alone, before the power-up flag's repair was merged; cause not yet probed
- rombo_front:spec:overload_settle: did not finish within the bench's 20 minutes at any corner on the merged circuit; its transient had not been run with the power-up flag's repair and the tail-line stacks together; cause of the slower run not yet probed
- rombo_front:spec:powerup_settle: 3 of 24 cases at ss_cold (10 us analog ramp, SETTLE high from VDDD's rise, every supply order) let the switches open during the first settle on the merged circuit, 0 at tt; met at every corner before the tail-line stacks were merged: with the stacked VBP diode, LB's 12 nA pull-up from VBP is late on a 10 us ramp; not yet mended
- rombo_front:spec:model_gain: the model bench's OTA block run fails dynamic and true gmin stepping at ff_hot on the merged circuit (source stepping completes, which the fit refuses); met at tt and ss_cold; met at every corner before the power-up flag's repair and the tail-line stacks were merged
- rombo_front:spec:model_midband: no value at ff_hot, for the same failed block run; met at tt and ss_cold
- rombo_front:spec:model_hp_corner: no value at ff_hot, for the same failed block run; met at tt and ss_cold
- rombo_front:faults:m2_ten_units: its row model_hp_corner has no value at ff_hot without the fault, the only corner where the fault moves the corner out of 0.1 to 1 Hz
- rombo_front:faults:settle_latch_unset: its row powerup_settle fails without the fault at ss_cold on the merged circuit, so the fault cannot be judged until that row is mended; at tt the fault fails 20 of 24 cases

<!-- end of results -->

The release verdict, `signoff run --release` on both configurations, is given under Sign-off
below. Figures that CI does not make are kept apart, each naming the make target and commit
that made it: the schematic column of every row (doc/datasheet_schematic.rst, `make
datasheet-runs datasheet`), the crossings of MOS, passive, supply and temperature corners
(doc/crossings.rst, `make crossings`), the terms of the high-pass corner's spread
(doc/hp_terms.rst, `make hp-terms`), and the model's multi-second records of the high-pass
corner and of the overload recovery (doc/model_records.rst, `make model-records`). The plot below
is AOUT's sample capacitor over the two measured frames of frontend_tran at tt (`make
doc-frame`).

![AOUT over two frames](doc/aout_frame.png)

## Sign-off

`signoff run --release` was run on both configurations in the working tree on the circuit of
this commit (the run that made the tables above). Its last lines were:

```
SIGNOFF FAIL rombo_front (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS rombo_front_core: 6 passed; not applicable: lef, rebuilt, goals
```

The IP is therefore not signed off. rombo_front fails its release on the rows and faults listed
under Open items above, each with its reason. The plain `signoff run` of .ci/run ends SIGNOFF
OPEN on rombo_front, because every failing item stands in signoff/pending, and SIGNOFF PASS on
rombo_front_core. Only SIGNOFF PASS signs a configuration off.

## Commands

On a fresh machine with the tools below, from the repository's root:

| Command | What it does |
|---|---|
| `make frontend` | the main job: builds the sequencer netlist and the drawn core, runs the whole front end at typical (frontend_tran) into build/signoff/frontend and plots AOUT to build/frontend/aout_frame.png |
| `make test` | builds, then runs the tests of the measurement, netlist and report code |
| `make bench BENCH=amp_ac CORNER=ss_cold` | one bench at one corner |
| `make layout` | writes build/layout/rf_amp.gds and rf_bias.gds from the Magic scripts |
| `make signoff` | `signoff run` on both configurations |
| `make results` | after `make signoff`: remakes README's results block and doc/datasheet_figures.rst from its runs |
| `make check-results` | the same, comparing instead of writing; .ci/run runs it after the sign-off and fails on any difference |
| `make crossings` | the shortest bench of each block at the crossings, outside CI; writes doc/crossings.rst |
| `make model-records` | fits the model at each corner and runs its multi-second records, outside CI; writes doc/model_records.rst and doc/overload.png |
| `make seq-flow` | the sequencer through the OpenROAD flow on its own |
| `make datasheet-runs` | the schematic runs at tt of every bench with a deck that a row reads, for the datasheet |
| `make datasheet` | after `make datasheet-runs`: writes doc/datasheet_schematic.rst, every row on the schematic, naming the commit |
| `make doc-plots` | the four targets below |
| `make doc-frame` | doc/aout_frame.png, from frontend_tran at tt (runs `make frontend` when its table is missing) |
| `make doc-curves` | doc/gain_phase.png, doc/noise_density.png and doc/hp_corner.png, after `make signoff` |
| `make doc-layout` | doc/rf_amp_layout.png, doc/rf_bias_layout.png and doc/rf_seq_layout.png, from `make layout` and the flow's GDS |
| `make doc-timing` | after `make signoff`: doc/powerup_timing.png and its table doc/powerup_timing.rst, from chan_start at tt in both supply orders |

The project needs ngspice 45, Magic and KLayout, Yosys with read_slang, Icarus Verilog 12 or
later, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT` (`ihp-sg13g2`), Python 3 with the packages in requirements.txt, and the
`signoff` command, which runs every bench at every corner, checks the drawn core's DRC and LVS
and holds each figure to its limit. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failing item is listed in signoff/pending.

## Contents

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: rf_bias, rf_amp, rf_follow, rf_buf, and rf_top above them |
| layout/ | Magic Tcl scripts that draw rf_amp and rf_bias from the kit's device generators |
| rtl/ | rf_seq.sv, the scan sequencer, and its testbench and reset test under rtl/bench/ |
| model/ | the real-number SystemVerilog model of a channel and of the multiplexed front end, with their testbenches |
| flow/ | the sequencer's design configuration for OpenROAD-flow-scripts |
| scripts/ | synthesis of rf_seq, its conversion to a SPICE netlist, its Icarus runs and OpenROAD flow, the crossings run and the model's records |
| benches/ | ngspice testbenches, one a figure group |
| rombo/ | measurement code for frontend_tran, the model's block runs, fit and comparison, and the datasheet's tables and curves |
| signoff/ | the two sign-off configurations (rombo_front, kind models, and rombo_front_core, kind analog), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which includes the sign-off configuration |
| tests/ | tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, crossings, model records, plots and pictures of the layouts |

## Design notes

The bias loop, the channel and the column are described in doc/design_review.rst against the
reviews of the plan and of the first circuit. Choices that differ from the plan are listed in
doc/failures.rst with their cause. These change the block interfaces:

- M1 and M2 share one n-well potential, VCM, rather than S2. The common-bulk law only needs a
  shared well, and on VCM the inner diffusions of the series M1 carry no bias and no leakage.
- The loops are broken between two ports that the level above joins: OUT and FB of rf_amp,
  SA and S2 of rf_bias. The loop-gain benches inject the Tian probe there.
- I1 is drawn from the gate line itself, so rf_bias has a VG port and no I1 port.
- rf_bias level-shifts SETTLE and drives SETN and SETP into every channel. SETN closes the
  switch across C3 and follows rf_bias's hold timer on release. SETP closes a switch from IN to
  VCM from power-up until SETTLE first falls with VDDD present, so the electrode starts
  uncharged. Before VDDD arrives rf_bias holds the settle state from VDDA alone.
- The sequencer keeps channel 1 selected through reset, so the column is never undriven.
- rf_buf mirrors a local 4 uA diode fed from VBP, and rf_follow's column source mirrors a local
  diode fed from VBN, because large-swing drains on the shared 0.5 uA bias lines kicked them
  for about a microsecond.

The drawn cells are pictured in doc/rf_amp_layout.png, doc/rf_bias_layout.png and
doc/rf_seq_layout.png (`make doc-layout`), and their areas are given with the results.
