# ============================================================================
# mixer.toml    configuration of the datasheet test case
# ============================================================================

include = "tests/cases/datasheet/mixer.limits.toml"

[library]
cells = ["mixer_bias", "mixer"]

[[bench]]
name = "twotone"
deck = "benches/twotone.sp"
post = "tclsh benches/fft.tcl"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "tclsh benches/noise.tcl"

[[bench]]
name = "ports"
deck = "benches/ports.sp"
post = "tclsh benches/ports.tcl"

[[bench]]
name       = "rules"
cell       = "mixer"
command    = "true"
no_corners = "read from the drawn layout"

[[spec]]
name   = "rings_missing"
figure = "rules.rings_missing"
max    = 0
about  = "guard rings not found"

[[spec]]
name   = "model_gain_run"
figure = "twotone.model_gain_run_db"
min    = -1.0
max    = 1.0
unit   = "dB"
about  = "model minus extracted block conversion gain"
