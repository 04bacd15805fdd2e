# ----------------------------------------------------------------------------
# crossings.toml  rows of the crossings test case
# ----------------------------------------------------------------------------

include = "crossings.limits.toml"

[[spec]]
name    = "reference_current"
figure  = "reference.ir_ua"
stretch = true
unit    = "uA"

[[spec]]
name   = "reference_loop_margin"
figure = "refloop.phase_margin_deg"
min    = 45
unit   = "deg"
