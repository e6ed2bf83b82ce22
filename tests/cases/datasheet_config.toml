#------------------------------------------------------------------------------
# datasheet_config.toml    Configuration that includes the test limits
#------------------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["lna_core", "balun"]

[[spec]]
name    = "gain_supply"
figure  = "supply.gain_delta_db"
max     = 1
samples = 10
corners = ["tt_1v8_27", "ss_1v62_m40"]
stretch = false
