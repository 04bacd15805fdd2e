# ----------------------------------------------------------------------------
# crossings.limits.toml  limits of the crossings test case
# ----------------------------------------------------------------------------

[[spec]]
name   = "ota_phase_margin"
figure = "ota.phase_margin_deg"
min    = 45
unit   = "deg"

[[spec]]
name   = "powerdown_current"
figure = "supply.pd_na"
max    = 100
unit   = "nA"

[[spec]]
name   = "reference_startup"
figure = "startup.started"
min    = 1

[[spec]]
name    = "temperature_drift"
figure  = "model.drift_pct"
min     = -6.0
max     = 6.0
unit    = "%"
stretch = true
