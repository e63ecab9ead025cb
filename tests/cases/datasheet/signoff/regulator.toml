# Synthetic regulator configuration for the datasheet tests

kind = "analog"
kit = "sky130"

[library]
cells = ["regulator"]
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
name = "regulator_alone_phase_margin"
about = "Loop phase margin of the regulator alone"
figure = "regloop.phase_margin_deg"
min = 45
unit = "deg"
at = {iload = [0, 0.00005]}
