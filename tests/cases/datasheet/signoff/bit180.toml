# Synthetic configuration for the datasheet tests
include = "signoff/bit180.limits.toml"

[library]
cells = ["lattice_core", "gate_driver", "regulator"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "lattice_core"
layout = "build/gds/lattice_core.gds"
parasitics = "c"

[[spec]]
name = "regulator_phase_margin"
about = "Regulator phase margin"
figure = "loopgain.phase_margin_deg"
min = 45
unit = "deg"
at = {iload = [0, 0.00005]}

[[spec]]
name = "regulator_error_fast_hot"
about = "Regulator error at ff, 85 C and 1.62 V"
figure = "loopgain.vreg_error_pct"
max = 1
unit = "%"
corners = ["ff_cold"]
at = {temp = 85, vdd = 1.62, vref = [1.17, 1.23], iload = [0, 0.00005]}

[[spec]]
name = "model_agreement"
about = "Model against transistors, phase difference"
figure = "model.agreement_deg"
max = 1
unit = "deg"

[[spec]]
name = "model_spur"
about = "Model's spur"
figure = "model.spur_dbc"
max = -55
unit = "dBc"

[[spec]]
name = "model_rejection"
about = "Model's rejection"
figure = "model.rejection_db"
min = 20
unit = "dB"
