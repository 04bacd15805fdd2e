# ----------------------------------------------------------------------------
# seabias_loop.toml  typed-in crossing rows of the datasheet test
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "ss_hot_low_supply"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_cold_high_supply"
process = "ss"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[spec]]
name   = "ota_margin_calibrated"
figure = "ota.phase_margin_deg"
min    = 55
unit   = "deg"
about  = "gate-line loop phase margin at the calibrated code, every VDSENSE level"

[[spec]]
name    = "ota_headroom_mismatch"
figure  = "ota.headroom_v"
stretch = true
unit    = "V"
samples = 3
corners = ["ss_hot_low_supply"]
about   = "reported: least VDDA - VG over fixed-seed samples, calibrated code"
