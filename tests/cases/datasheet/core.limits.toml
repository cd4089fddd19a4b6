# ==============================================================================
# core.limits.toml   made-up core row for the datasheet table tests
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
unit   = "dB"
about  = "Core gain"
