include = "signoff/agc.limits.toml"

[[spec]]
name = "spread_mismatch"
figure = "chain_range.spread_db"
max = 2.0
unit = "dB"
samples = 2
stretch = true
about = "Spread over mismatch"

[[spec]]
name = "law"
figure = "lpf.law_db"
max = 1.0
unit = "dB"
about = "Control law"
