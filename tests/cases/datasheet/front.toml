include = "front.limits.toml"

[[bench]]
name = "amp_ac"
deck = "benches/amp_ac.sp"

[[bench]]
name = "amp_noise"
deck = "benches/amp_noise.sp"

[[bench]]
name = "seq_bench"
command = "python3 scripts/seq_sim.py bench"

[[bench]]
name = "model"
command = "python3 -m rombo.model"

[[spec]]
name = "settling"
about = "output error after a channel switch"
figure = "frontend_tran.settle_mv"
max = 0.5
unit = "mV"
