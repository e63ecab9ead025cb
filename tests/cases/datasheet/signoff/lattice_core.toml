# Synthetic core configuration for the datasheet tests

kind = "analog"
kit = "sky130"

[library]
cells = ["lattice_core"]
schematic = "circuits/{cell}.spice"
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vref = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = {vref = 1.17}

[[spec]]
name = "core_phase_difference"
about = "Phase difference of the core alone"
figure = "core.phase_diff_deg"
min = 176
max = 184
unit = "deg"
