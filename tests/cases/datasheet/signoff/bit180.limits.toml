# Synthetic limits for the datasheet tests

kind = "models"
kit = "sky130"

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
name = "phase_difference"
about = "Phase difference between states"
figure = "sparam.phase_diff_deg"
min = 176
max = 184
unit = "deg"

[[spec]]
name = "phase_difference_mismatch"
about = "Phase difference over mismatch"
figure = "sparam.phase_diff_deg"
min = 176
max = 184
unit = "deg"
samples = 3

[[spec]]
name = "insertion_loss"
about = "Insertion loss, worse state"
figure = "sparam.insertion_loss_db"
max = 3.5
unit = "dB"

[[spec]]
name = "return_loss"
about = "S11 and S22, both states"
figure = "sparam.match_db"
max = -10
unit = "dB"

[[spec]]
name = "ripple_spur"
about = "Spur with ripple on VDD"
figure = "ripple.spur_dbc"
max = -55
unit = "dBc"

[[spec]]
name = "state_change"
about = "Control edge to settled phase"
figure = "switching.settle_ns"
max = 50
unit = "ns"

[[spec]]
name = "supply_current"
about = "Supply current at typical"
figure = "idle.supply_ua"
max = 120
unit = "uA"
corners = ["tt"]

[[spec]]
name = "input_p1db"
about = "Input P1dB at typical"
figure = "p1db.input_p1db_dbm"
min = 6
unit = "dBm"
stretch = true
corners = ["tt"]

[[spec]]
name = "startup_time"
about = "Regulator start-up time"
figure = "startup.settle_us"
max = 10
unit = "us"
