kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
about = "midband gain"
figure = "amp_ac.gain_db"
min = 45
max = 47
unit = "dB"

[[spec]]
name = "hp_corner"
about = "high-pass corner"
figure = "amp_ac.hp_hz"
min = 0.1
max = 1.0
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
about = "model gain against the transistors"
figure = "model.gain_delta_db"
max = 0.3
unit = "dB"
