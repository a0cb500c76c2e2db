name = "core"

[[spec]]
name = "core_gain"
about = "midband gain of the drawn core"
figure = "amp_ac.gain_db"
min = 45
max = 47
unit = "dB"
