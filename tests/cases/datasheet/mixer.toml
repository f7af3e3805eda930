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
name       = "rules"
cell       = "mixer"
command    = "true"
no_corners = "read from the drawn layout"

[[spec]]
name   = "rings_missing"
figure = "rules.rings_missing"
max    = 0
about  = "guard rings not found"
