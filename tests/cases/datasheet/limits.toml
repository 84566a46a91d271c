# Datasheet table case: limits
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "gain"
figure = "rf.gain_min_db"
min = 12
unit = "dB"

[[spec]]
name = "s11"
figure = "s11.s11_max_db"
max = -8
unit = "dB"

[[spec]]
name = "nf"
figure = "rf.nf_db"
max = 5.0
unit = "dB"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"

[[spec]]
name = "power"
figure = "cal.power_mw"
max = 20
unit = "mW"
corners = ["tt"]

[[spec]]
name = "imbalance_mismatch"
figure = "cal.imbalance_db"
max = 1.0
unit = "dB"
samples = 2

[[spec]]
name = "code_margin_mismatch"
figure = "cal.code_margin"
min = 3
samples = 2
