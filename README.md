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

Figures at tt (3.3 V, 1.2 V, 37 C), ss_cold (3.0 V, 1.08 V, 0 C, wcs passives) and ff_hot
(3.6 V, 1.32 V, 50 C, bcs passives). The extracted columns come from `signoff run
signoff/rombo_front.toml` in .ci/run on a clean clone, which simulates rf_amp and rf_bias from
their extracted layouts (capacitance only) and rf_follow, rf_buf and rf_seq from their
netlists. The schematic column comes from `signoff sim signoff/rombo_front.toml BENCH --corner
tt --schematic`. The model column is the real-number model of model/, with its parameters fitted
at each corner on the extracted core by the bench model in the same run. The drawn core's own
row comes from `signoff run signoff/rombo_front_core.toml`. doc/datasheet.rst gives every row
with its least, typical and greatest value in each view.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, ss_cold | Extracted, ff_hot | Model, tt / ss_cold / ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Midband gain | 45 to 47 dB | 45.91 dB | 45.86 dB | 45.84 dB | 45.87 dB | 45.80 dB at tt (chk_model run) | amp_ac, model |
| Model gain against the transistors | at most 0.3 dB | | | | | 0.060 dB at tt (chk_model run) | model |
| Midband gain, drawn core configuration | 45 to 47 dB | | 45.86 dB | 45.84 dB | 45.87 dB | | amp_ac |
| High-pass corner, 0 / 37 / 50 C | 0.1 to 1 Hz | 0.344 Hz at 37 C | 0.302 / 0.343 / 0.335 Hz | 0.164 / 0.194 / 0.181 Hz | 0.549 / 0.617 / 0.609 Hz | 0.336 Hz at tt (chk_model run) | amp_ac, model |
| High-pass corner, 16 mismatch samples at 0 and 50 C | 0.1 to 1 Hz | | | lowest 0.136 Hz (0 C) | highest 0.654 Hz (50 C) | | amp_ac |
| Low-pass corner | at least 7.5 kHz | 10.17 kHz | 9.33 kHz | 8.45 kHz | 10.43 kHz | | amp_ac |
| Input-referred noise, 1 Hz to 10 kHz (estimate from .noise) | at most 6 uV | 4.33 uV | 4.96 uV | 4.61 uV | 5.08 uV | | amp_noise |
| Output error 1.5 us after a channel switch | at most 0.5 mV | 0.0039 mV | 0.0045 mV | 0.0132 mV | 0.0051 mV | | frontend_tran |
| Slots carrying their own channel, two frames | 8 | 8 | 8 | 8 | 8 | | frontend_tran |
| Smallest step between adjacent channels at AOUT | at least 1 V | 1.115 V | 1.106 V | 1.104 V | 1.107 V | | frontend_tran |
| Supply power, both supplies | at most 1.3 mW | 0.507 mW | 0.507 mW | | | | frontend_tran |
| Channel loop phase margin | at least 60 deg | 91.3 deg | 91.4 deg | 91.4 deg | 91.4 deg | | amp_stb |
| Bias loop phase margin | at least 60 deg | 75.6 deg | 70.5 deg | 78.0 deg | 63.6 deg | | bias_stb |
| Buffer phase margin into 10 pF | at least 60 deg | 79.6 deg | 79.6 deg | 88.6 deg | 70.7 deg | | buf_stb |
| Bias start-up, M1 gate within 1 mV, four real M1 chains | at most 100 ms | | 3.12 ms | 2.86 ms | 3.21 ms | | bias_start |
| Largest offset across M1 over 200 ms after the settle switches open, from zero supplies, 0 / 37 / 50 C | at most 1 mV | | 0.124 / 0.112 / 0.108 mV | 0.094 / 0.085 / 0.082 mV | 0.150 / 0.133 / 0.126 mV | | chan_start |
| Largest offset across M1 over 200 ms after the settle switches open, after a +/-10 mV input step and a 20 ms SETTLE pulse | at most 1 mV | | 0.113 mV | 0.096 mV | 0.121 mV | | overload_settle |
| Sigma of the IR copy into N, 16 samples | at most 1.5 % | | 0.62 % | 0.67 % | 0.61 % | | hp_sensitivity |
| Noise, stretch | at most 4 uV | 4.33 uV, missed | 4.96 uV, missed | 4.61 uV, missed | 5.08 uV, missed | | amp_noise |
| High-pass corner within a ratio of 3, stretch | 0.183 to 0.548 Hz | | met | missed (0.164 Hz) | missed (0.617 Hz) | | amp_ac |
| VSS against VCM at 1 kHz, referred to the input | at most -40 dB | | -47.1 dB | -47.9 dB | -46.3 dB | | ground_coupling |

The extracted figures of chan_start, overload_settle, bias_start, bias_stb and the high-pass
corner come from `signoff sim signoff/rombo_front.toml BENCH --corner CORNER` of each bench on the
present drawn core, and the rest from the earlier clean-clone run. The bias loop's phase margin
with four real M1 chains on VG equals the figure with the benches' 1/40 um stand-ins (70.463
against 70.464 deg at tt, 63.642 deg at ff_hot, extracted).

The sequencer's rows hold at one corner, because its benches time or simulate their own
corners. seq_bench and seq_reset run in Icarus on the RTL and on the synthesised gate-level
netlist, and seq_flow takes rtl/rf_seq.sv through the kit's stock OpenROAD flow and times the
routed block once with the slow and once with the fast Liberty, each with a 5 % derate.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Failures of the self-checking bench against its reference model | 0 | 0 | seq_bench |
| Unknown outputs after reset | 0 | 0 | seq_reset |
| Worst setup slack, slow and fast corners | at least 0 ns | 1237.8 ns (slow) | seq_flow |
| Worst hold slack, slow and fast corners | at least 0 ns | 0.128 ns (fast) | seq_flow |
| Routing, antenna and layout-rule violations | 0 | 0 | seq_flow |

The routed sequencer has 30 cells on a 90.72 by 96.39 um die. seq_flow counts every marker of the
kit's KLayout deck except the chip-level density and coverage rules, which a block without fill
can't meet (15 markers, printed as layout_density_markers); they belong to the chip's fill.

## Sign-off verdicts

| Configuration | Holds | Verdict of the last run |
|---|---|---|
| signoff/rombo_front.toml | the whole front end, every row of the specification | SIGNOFF FAIL in the last clean-clone run, on the model bench at ff_hot and the fault m2_ten_units that rests on it; every other row met |
| signoff/rombo_front_core.toml | the drawn rf_amp and rf_bias: DRC, LVS, extraction and core_gain | not reached in that run, which stopped after the first configuration; DRC, LVS and extraction pass in `signoff run --only drc,lvs,pex` |

Both verdicts come from the last run of .ci/run on a clean clone with an empty HOME, before the
model bench's operating points were mended (Model's block runs lost their operating point,
Design failures). The schematic column was not rerun after the isolbox and the settle timer,
and still shows the circuit before them. The model's rows and the fault m2_ten_units that rests on them stand in signoff/pending, with
their reason. Only SIGNOFF PASS is signed off.

The crossings of MOS, passive, supply and temperature corners that the sign-off corners leave out
are in doc/crossings.rst, from `make crossings`, which was not rerun after the isolbox and the
settle timer. Multi-second records of the high-pass corner and of
the overload recovery use the model and are in doc/model_records.rst, from `make model-records`.
The plot below is AOUT's sample capacitor over the two measured frames of frontend_tran at tt
(`make doc-frame`).

![AOUT over two frames](doc/aout_frame.png)

## Commands

On a fresh machine with the tools below, from the repository's root:

| Command | What it does |
|---|---|
| `make frontend` | the main job: builds the sequencer netlist and the drawn core, runs the whole front end at typical (frontend_tran) into build/signoff/frontend and plots AOUT to build/frontend/aout_frame.png |
| `make test` | builds, then runs the tests of the measurement, netlist and report code |
| `make bench BENCH=amp_ac CORNER=ss_cold` | one bench at one corner |
| `make layout` | writes build/layout/rf_amp.gds and rf_bias.gds from the Magic scripts |
| `make signoff` | `signoff run` on both configurations |
| `make crossings` | the shortest bench of each block at the crossings, outside CI; writes doc/crossings.rst |
| `make model-records` | fits the model at each corner and runs its multi-second records, outside CI; writes doc/model_records.rst and doc/overload.png |
| `make seq-flow` | the sequencer through the OpenROAD flow on its own |
| `make datasheet-runs` | the schematic runs of every bench with a deck that a row reads, for the datasheet |
| `make datasheet` | after `make signoff` and `make datasheet-runs`: writes doc/datasheet_figures.rst, every row of both configurations |
| `make doc-plots` | the four targets below |
| `make doc-frame` | doc/aout_frame.png, from frontend_tran at tt (runs `make frontend` when its table is missing) |
| `make doc-curves` | doc/gain_phase.png, doc/noise_density.png and doc/hp_corner.png, after `make signoff` |
| `make doc-layout` | doc/rf_amp_layout.png, doc/rf_bias_layout.png and doc/rf_seq_layout.png, from `make layout` and the flow's GDS |
| `make doc-timing` | doc/powerup_timing.png and the SETTLE timing table doc/powerup_timing.rst |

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
  VCM from power-up until SETTLE first falls, so the electrode starts uncharged.
- The sequencer keeps channel 1 selected through reset, so the column is never undriven.
- rf_buf mirrors a local 4 uA diode fed from VBP, and rf_follow's column source mirrors a local
  diode fed from VBN, because large-swing drains on the shared 0.5 uA bias lines kicked them
  for about a microsecond.

| Drawn cell | Size | Picture |
|---|---|---|
| rf_amp | 200.9 x 301.2 um | doc/rf_amp_layout.png |
| rf_bias | 224.1 x 150.9 um | doc/rf_bias_layout.png |
| rf_seq, routed | 90.72 x 96.39 um | doc/rf_seq_layout.png |
