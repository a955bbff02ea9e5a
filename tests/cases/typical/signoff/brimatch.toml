include = "signoff/brimatch.limits.toml"

[[bench]]
name = "alpha"
deck = "benches/alpha.sp"

[[bench]]
name = "beta"
deck = "benches/beta.sp"

[[bench]]
name = "gamma"
deck = "benches/gamma.sp"

[[spec]]
name = "alpha_offset"
figure = "alpha.offset_mv"
max = 1
unit = "mV"
at = {vout = [0.5, 2.5]}
