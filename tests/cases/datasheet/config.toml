include = "limits.toml"

[library]
cells = ["dda_core"]
extracted = "build/extracted/{cell}.merged.spice"

[[spec]]
name = "k_cm_hi"
figure = "sp.k_cm_min_hi"
min = 1
about = "high-range common-mode Rollett K, least from 10 MHz to 10 GHz"
