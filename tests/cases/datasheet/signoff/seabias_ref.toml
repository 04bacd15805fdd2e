# ----------------------------------------------------------------------------
# seabias_ref.toml  typed-in block row of the datasheet test
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name = "tt"
vdd  = 1.8

[[corner]]
name = "ss_cold"
vdd  = 1.62

[[corner]]
name = "ff_hot"
vdd  = 1.98

[[spec]]
name   = "reference_window"
figure = "reference.ir_ua"
min    = 15.2
max    = 31.7
unit   = "uA"
about  = "untrimmed reference current I_R on the extracted layout"
