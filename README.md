# Rombo-front

Rombo-front is a four-channel multiplexed neural recording front end on IHP SG13G2. Each
channel amplifies one electrode by 200 (46 dB) in a capacitive-feedback folded-cascode OTA
whose high-pass corner is set by a pseudo-resistor M1. A shared bias loop holds the gate of
every M1 at a voltage that cancels the threshold, so the corner stays between 0.1 Hz and 1 Hz
over process and temperature without trim. Source followers and row switches put one channel
at a time on a column line, and a unity-gain buffer drives the ADC's 10 pF sample capacitor.
A sequencer of sg13g2_stdcell logic scans the channels at the 565 kHz sample clock and marks
each frame with a sync pulse. The analog runs on sg13_hv MOS at 3.0 to 3.6 V, the logic at
1.2 V.

```
             VDDA 3.3 V                                   VDDD 1.2 V
IR (0.5 uA) ─►┌──────────┐ VG, S2, VBN, VBP, VBNC, VBPC  CLK ─►┌────────┐ SYNC ─►
I1 (30 pA)  ─►│ rf_bias  ├──────────┬──────────┐    RST_N ─►│ rf_seq │
VCM (2.4 V) ─►└──────────┘          │          │           └───┬────┘
                                    ▼          ▼               │ SEL1..4
IN1 ─electrode─►┌────────┐ OUT1 ┌──────────┐   :               ▼
                │ rf_amp ├─────►│rf_follow ├───┼──── COL ───┌────────┐ AOUT
                └────────┘      └──────────┘   :            │ rf_buf ├────► 10 pF
IN2..IN4 ─────► three more channels, the same ─┘            └────────┘
```

## Results at typical

Schematic simulations at tt (3.3 V, 1.2 V, 37 C) from `signoff run signoff/rombo_front.toml`
(the bench named beside each figure). No layout is drawn yet, so no figure comes from an
extracted netlist, and the model is not built yet.

| Row | Limit | Typical | Bench | Source |
|---|---|---|---|---|
| Midband gain | 45 to 47 dB | 45.77 dB | amp_ac | schematic |
| High-pass corner (0 / 37 / 50 C) | 0.1 to 1 Hz | 0.235 / 0.288 / 0.301 Hz | amp_ac | schematic |
| Low-pass corner | at least 7.5 kHz | 9.63 kHz | amp_ac | schematic |
| Input-referred noise, 1 Hz to 10 kHz (estimate from .noise) | at most 6 uV | 4.31 uV | amp_noise | schematic |
| Output error 1.5 us after a channel switch | at most 0.5 mV | 0.0025 mV | frontend_tran | schematic |
| Slots carrying their own channel, two frames | 8 | 8 | frontend_tran | schematic |
| Smallest step between adjacent channels at AOUT | at least 1 V | 1.115 V | frontend_tran | schematic |
| Supply power, both supplies | at most 1.3 mW | 0.505 mW | frontend_tran | schematic |
| Channel loop phase margin | at least 60 deg | 91.2 deg | amp_stb | schematic |
| Bias loop phase margin | at least 60 deg | 74.2 deg | bias_stb | schematic |
| Buffer phase margin into 10 pF | at least 60 deg | 79.6 deg | buf_stb | schematic |
| Bias start-up, M1 gate within 1 mV | at most 100 ms | 2.60 ms | bias_start | schematic |
| Model gain against the transistors | at most 0.3 dB | not built | model | |
| Sequencer bench, reset test, slack, routing | | not built | seq_bench, seq_reset, seq_flow | |
| Noise, stretch | at most 4 uV | 4.31 uV, missed | amp_noise | schematic |

The same run covers ss_cold (3.0 V, 0 C) and ff_hot (3.6 V, 50 C). Every row above is met
there too on the schematic, except the high-pass corner over 16 mismatch samples, whose lowest
sample is 0.092 Hz at ss_cold and 0 C. That row and every part not built yet are listed in
signoff/pending. The plot below is AOUT's sample capacitor over the two measured frames of
frontend_tran at tt.

![AOUT over two frames](doc/aout_frame.png)

## Commands

On a fresh machine with the tools below, from the repository's root:

| Command | What it does |
|---|---|
| `make frontend` | the main job: builds the sequencer netlist, runs the whole front end at typical (frontend_tran) and writes doc/aout_frame.png |
| `make test` | builds, then runs the tests of the measurement and netlist code |
| `make bench BENCH=amp_ac CORNER=ss_cold` | one bench at one corner |
| `make signoff` | `signoff run` on the whole configuration |

The project needs ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`
(`ihp-sg13g2`), Python 3 with the packages in requirements.txt, and the `signoff` command,
which runs every bench at every corner and holds each figure to its limit. Only its last line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in
signoff/pending.

## Contents

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: rf_bias, rf_amp, rf_follow, rf_buf, and rf_top above them |
| rtl/ | rf_seq.sv, the scan sequencer |
| scripts/ | synthesis of rf_seq to the kit's stdcells and its conversion to a SPICE netlist |
| benches/ | ngspice testbenches, one a figure group |
| rombo/ | measurement code for frontend_tran and its plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests, their cases and the planted fault |
| doc/ | design review, design failures and plots |

## Design notes

The bias loop, the channel and the column are described in doc/design_review.rst against the
review of the plan, with the headroom of each device and each budget line at typical. Choices
that differ from the plan are listed in doc/failures.rst with their cause. Three of them change
the block interfaces:

- The sequencer keeps channel 1 selected through reset, so the column is never undriven. The
  first clock edge after reset keeps channel 1 and starts the count.
- rf_buf mirrors a local 4 uA diode fed from VBP, and rf_follow's column source mirrors a local
  diode fed from VBN, because large-swing drains on the shared 0.5 uA bias lines kicked them
  for about a microsecond. rf_buf leaves VBN unconnected and rf_follow leaves VBP unconnected.
- rf_bias, rf_amp and rf_buf each hold a zero-volt source in their feedback path. It is a wire
  in every analysis but the loop-gain benches, which drive it to inject the Tian probe.
