# ==============================================================================
# cases.config.toml   made-up configuration adding a row to its limits
# ==============================================================================

include = "tests/cases/datasheet/cases.limits.toml"

[[spec]]
name    = "gain_hot"
figure  = "ac.gain_db"
min     = 40
unit    = "dB"
about   = "Gain at 125 C"
corners = ["fast"]
at      = {temp = 125}
reason  = "made-up hot row"
