#------------------------------------------------------------------------------
# datasheet_limits.toml    Corners and rows for the datasheet tests
#------------------------------------------------------------------------------

kind = "models"

[models]
no_liberty = "a reason, with a # inside the quotes"

[[corner]]
name    = "tt_1v8_27"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_1v62_m40"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"
params  = {winding_q = 10.8, label = "a, b"}

[[spec]]
name   = "gain"
figure = "ac.gain_db"   # trailing comment
min    = 8
unit   = "dB"
about  = "Gain at 2.44 GHz \"quoted\""
