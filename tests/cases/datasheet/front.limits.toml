kind = "models"

[[spec]]
name = "gain"
about = "midband gain"
figure = "amp_ac.gain_db"
min = 45
max = 47
unit = "dB"

[[spec]]
name = "lp_corner"
about = "low-pass corner"
figure = "amp_ac.lp_hz"
min = 7500
unit = "Hz"

[[spec]]
name = "noise_stretch"
about = "noise, stretch"
figure = "amp_noise.vn_uv"
max = 4
unit = "uV"
stretch = true

[[spec]]
name = "model_gain"
about = "model against transistors"
figure = "model.gain_delta_db"
max = 0.3
unit = "dB"

[[spec]]
name = "logic_bench"
about = "sequencer bench"
figure = "seq_bench.failures"
max = 0
