# ==============================================================================
# cases.limits.toml   made-up rows for the datasheet table tests
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.14
temp    = 125

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.26
temp    = -40

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 40
unit   = "dB"
about  = "Open-loop gain"

[[spec]]
name   = "swing"
figure = "swing.margin_mv"
min    = 0
unit   = "mV"
about  = "Output swing margin"
at     = {vdd = [1.26, 1.14]}

[[spec]]
name    = "offset"
figure  = "offset.offset_mv"
max     = 2
unit    = "mV"
about   = "Input offset"
samples = 4

[[spec]]
name   = "noise"
figure = "noise.noise_uvrms"
max    = 100
unit   = "uV"
about  = "Output noise"
at     = {temp = 125}

[[spec]]
name    = "leakage"
figure  = "leak.leak_ua"
max     = 1
unit    = "uA"
about   = "Power-down current"
corners = ["fast"]
reason  = "leakage is largest at the fast corner"

[[spec]]
name   = "current"
figure = "supply.idd_ma"
max    = 1
unit   = "mA"
about  = "Supply current"

[[spec]]
name   = "model_error"
figure = "model.gain_error_db"
max    = 0.5
unit   = "dB"
about  = "Model gain against the transistors"

[[spec]]
name    = "gain_stretch"
figure  = "ac.gain_db"
min     = 60
unit    = "dB"
about   = "Open-loop gain, stretch"
stretch = true
