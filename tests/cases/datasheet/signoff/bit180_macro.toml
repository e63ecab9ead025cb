# Synthetic macro configuration for the datasheet tests

kind = "analog"
kit = "sky130"

[library]
cells = ["bit180_macro"]
schematic = "circuits/{cell}.spice"
layout = "build/gds/{cell}.gds"
lef = ["build/lef/{cell}.lef"]
verilog = "verilog/{cell}.v"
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

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {vref = 1.23}

[[spec]]
name = "macro_phase_difference"
about = "Phase difference of the macro with its inductors"
figure = "sparam.phase_diff_deg"
min = 176
max = 184
unit = "deg"
corners = ["tt", "ss_hot", "ff_cold"]
