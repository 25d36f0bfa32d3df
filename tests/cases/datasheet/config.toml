include = "limits.toml"

[library]
cells = ["dda_core"]
extracted = "build/extracted/{cell}.merged.spice"

[[spec]]
name = "k_cm_hi"
figure = "sp.k_cm_min_hi"
min = 1
about = "high-range common-mode Rollett K, least from 10 MHz to 10 GHz"

[[spec]]
name = "startup_ramp_mismatch"
figure = "startup.supply_ma"
min = 10
unit = "mA"
at = {tramp = "1m"}
samples = 3
corners = ["ss_hot"]
reason = "the dead bias state was found at ss_hot alone"
about = "current into the amplifier's own pins 200 us after a 1 ms supply ramp, untrimmed mismatch"
