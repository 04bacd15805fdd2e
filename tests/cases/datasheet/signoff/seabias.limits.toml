# ----------------------------------------------------------------------------
# seabias.limits.toml  typed-in specification rows of the datasheet test
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 85

[[spec]]
name   = "bias_corners"
figure = "calibrate.bias_error_pct"
max    = 4.0
unit   = "%"
about  = "calibrated bias at every corner"

[[spec]]
name    = "trim_error"
figure  = "trim.error_pct"
min     = -4.0
max     = 4.0
unit    = "%"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]
about   = "current through the precision resistor after trim"

[[spec]]
name      = "output_mismatch"
figure    = "mirror.delta_pct"
max       = 1.5
unit      = "%"
samples   = 30
statistic = "sigma"
corners   = ["tt", "ss_cold", "ff_hot"]
about     = "sigma of the output-to-output difference"

[[spec]]
name   = "powerdown_current"
figure = "supply.pd_na"
max    = 100
unit   = "nA"
about  = "analog supply current in power-down"

[[spec]]
name    = "calibration_yield"
figure  = "model.yield_pct"
stretch = true
unit    = "%"
corners = ["tt"]
reason  = "one corner in this case"
about   = "reported: model estimate over many mismatch draws"
