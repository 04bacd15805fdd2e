# ----------------------------------------------------------------------------
# seabias.toml  typed-in project rows of the datasheet test
# ----------------------------------------------------------------------------

include = "signoff/seabias.limits.toml"

[[spec]]
name   = "ota_phase_margin"
figure = "ota.phase_margin_deg"
min    = 45
unit   = "deg"
about  = "gate-line loop, worst of three VDSENSE levels"

[[spec]]
name    = "reference_current"
figure  = "reference.ir_ua"
stretch = true
unit    = "uA"
about   = "untrimmed reference current I_R"

[[spec]]
name    = "active_current_double_lna"
figure  = "supply.active_ua"
stretch = true
unit    = "uA"
at      = {nlna = 64}
corners = ["tt"]
reason  = "one corner in this case"
about   = "active current with the bench LNA twice as wide"
