# Rows for the crossings generator's tests, not the specification's

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 2.25
temp = -20
params = {vddd = 1.08}

[[spec]]
name = "gain"
figure = "trimmed.gain_6p5_db"
min = 7.0
max = 9.0
unit = "dB"

[[spec]]
name = "vce"
figure = "headroom.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 2.75, temp = [-20, 85]}

[[spec]]
name = "isolation"
figure = "isolation.lo_rf_db"
min = 35.0
unit = "dB"

[[spec]]
name = "isolation_mismatch"
figure = "isolation.lo_rf_db"
min = 35.0
unit = "dB"
samples = 5

[[spec]]
name = "trim_code"
figure = "trimmed.code"
max = 1
unit = "LSB"
corners = ["slow", "fast"]

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 53.0
unit = "mW"
