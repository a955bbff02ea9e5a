kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "alpha.gain_db"
min = 40
unit = "dB"
at = {vout = [0.5, 1.5, 2.5]}

[[spec]]
name = "swing"
figure = "beta.swing_v"
max = 2
unit = "V"

[[spec]]
name = "level"
figure = "beta.level_v"
min = 1.49
max = 1.51
unit = "V"

[[spec]]
name = "power"
figure = "beta.power_mw"
max = 2.1
unit = "mW"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "swing_stretch"
figure = "beta.swing_v"
max = 1
unit = "V"
stretch = true

[[spec]]
name = "error"
figure = "beta.error_mv"
max = 5
unit = "mV"

[[spec]]
name = "spread"
figure = "gamma.spread_pct"
max = 1.5
unit = "%"
samples = 30
statistic = "sigma"
at = {vout = [0.5, 2.5]}

[[spec]]
name = "model"
figure = "model.error_pp"
max = 0.5
unit = "percentage points"
