kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.9
temp = -40

[[spec]]
name = "gain_hi"
figure = "sp.gain_min_hi_db"
min = 5
unit = "dB"

[[spec]]
name = "ripple_hi"
figure = "sp.ripple_hi_db"
max = 1.5
unit = "dB"

[[spec]]
name = "iip3"
figure = "model.iip3_min_dbm"
min = 3
unit = "dBm"

[[spec]]
name = "cell_balance"
figure = "cell.iip3_dbm"
min = 3
unit = "dBm"
samples = 3

[[spec]]
name = "startup"
figure = "startup.supply_ma"
min = 10
unit = "mA"
at = {tramp = ["100n", "1m"]}

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 100
unit = "mW"
corners = ["tt"]
reason = "the specification gives supply power at typical only"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 8
unit = "dB"
stretch = true
