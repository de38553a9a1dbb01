include = "signoff/vga.limits.toml"

# a crossing of this configuration's own
[[corner]]
name = "ss_hot_lowrc"
process = "ss"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "ampm_ss_hot_lowrc"
figure = "chain_range.ampm_deg"
max = 1.0
unit = "deg"
corners = ["ss_hot_lowrc"]
about = "AM-PM of the chain at the crossing"
