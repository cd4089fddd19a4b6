# ==============================================================================
# self.config.toml   made-up configuration that includes itself
# ==============================================================================

include = "tests/cases/datasheet/self.config.toml"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
unit   = "dB"
