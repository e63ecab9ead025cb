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
about = "Regulator error at ff and 85 C, both supply ends"
figure = "loopgain.vreg_error_pct"
max = 1
unit = "%"
corners = ["ff_cold"]
at = {temp = 85, vdd = [1.62, 1.98], vref = [1.17, 1.23], iload = [0, 0.00005]}

[[spec]]
name = "supply_rejection"
about = "Least rejection from VDD to an on-gate"
figure = "rejection.rejection_min_db"
min = 20
unit = "dB"
at = {iload = [0, 5e-6]}

[[spec]]
name = "supply_rejection_large"
about = "Rejection of 100 mVpp of supply ripple at an on-gate"
figure = "gate_ripple.rejection_db"
min = 20
unit = "dB"
at = {fripple = [200e3, 647e3, 20e6], iload = 5e-6}

[[spec]]
name = "spur_every_frequency"
about = "Model's worst spur"
figure = "model.spur_worst_dbc"
max = -55
unit = "dBc"

[[spec]]
name = "isolation"
about = "Least isolation with EN low"
figure = "isolation.isolation_db"
min = 40
unit = "dB"

[[spec]]
name = "isolation_mismatch"
about = "Least isolation with EN low over mismatch"
figure = "isolation.isolation_db"
min = 40
unit = "dB"
samples = 3

[[spec]]
name = "sleep_current"
about = "Supply current with EN low"
figure = "sleep.supply_ua"
max = 1
unit = "uA"

[[spec]]
name = "power_handling"
about = "Largest available input power with the switch junctions and terminals within their limits"
figure = "stress.power_handling_dbm"
min = 4
unit = "dBm"

[[spec]]
name = "disable_time"
about = "EN falling edge to the carrier 30 dB down"
figure = "disable.disable_ns"
max = 50
unit = "ns"

[[spec]]
name = "wake_time"
about = "EN rising edge to VREG within 2 %"
figure = "wake.settle_us"
max = 10
unit = "us"

[[spec]]
name = "wake_overshoot"
about = "Highest VREG above its target after EN rises"
figure = "wake.overshoot_mv"
max = 100
unit = "mV"

[[spec]]
name = "toggle_droop"
about = "On-gate droop after a STATE edge"
figure = "toggle.droop_pct"
max = 2
unit = "%"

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
