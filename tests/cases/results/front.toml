include = "front.limits.toml"
name = "front"

[[bench]]
name = "amp_ac"
deck = "benches/amp_ac.sp"
