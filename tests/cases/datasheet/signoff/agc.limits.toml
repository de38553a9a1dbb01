# Rows of the datasheet test runs
kind = "models"

[[spec]]
name = "ampm"
figure = "chain_range.ampm_deg"
max = 1.0
unit = "deg"
about = "AM-PM across the input range"

[[spec]]
name = "duty_mismatch"
figure = "chain_range.duty_pct"
min = 45.0
max = 55.0
unit = "%"
samples = 2
about = "Duty over mismatch"

[[spec]]
name = "idd"
figure = "chain_range.idd_ma"
max = 2.5
unit = "mA"
corners = ["tt"]
about = "Supply current at typical"

[[spec]]
name = "level"
figure = "chain_range.vout_mv"
min = 141.0
max = 283.0
unit = "mV"
about = "Level at 79 mV input"

[[spec]]
name = "headroom"
figure = "chain_range.margin_mv"
min = 100.0
unit = "mV"
about = "Smallest Vds - Vdsat"

[[spec]]
name = "am1k_suppression"
figure = "model.am1k_db"
min = 20.0
unit = "dB"
stretch = true
about = "1 kHz AM reduced (model)"
