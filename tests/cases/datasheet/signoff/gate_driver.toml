# Synthetic gate driver configuration for the datasheet tests

kind = "analog"
kit = "sky130"

[library]
cells = ["gate_driver"]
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
name = "driver_edge"
about = "Edge to a switch gate within 10 % of its final level"
figure = "drive.edge_ns"
max = 20
unit = "ns"
