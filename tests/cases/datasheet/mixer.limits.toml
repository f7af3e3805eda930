# ============================================================================
# mixer.limits.toml    two-corner specification for the datasheet tests
# ============================================================================

kind = "analog"
kit  = "sky130"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
#   lo_dbm   LO power available from each 50 ohm side
#   rf_dbm   upper RF level, available power of each tone
#   f_lo     LO frequency in Hz
#   f_rf     first RF tone in Hz
#   f_step   tone spacing in Hz
#   iref     reference current in A, drawn out of the IREF pin
#   c_if     load capacitance in F from each IF pin to VSS

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.0
temp    = 27
params  = {lo_dbm = -6.0, rf_dbm = -30.0, f_lo = 1.39e9, f_rf = 1.4e9, f_step = 1.0e6, iref = 10.0e-6, c_if = 1.0e-12}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.0
temp    = 85
params  = {lo_dbm = -6.0, rf_dbm = -30.0, f_lo = 1.39e9, f_rf = 1.4e9, f_step = 1.0e6, iref = 10.0e-6, c_if = 1.0e-12}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# gain is worst at ss_hot and iip3 at tt.  current lies one unit of its
# last printed digit inside its limit and if_slope one unit past its own.

[[spec]]
name   = "gain"
figure = "twotone.gain_db"
min    = 10.0
unit   = "dB"
about  = "voltage conversion gain"

[[spec]]
name   = "iip3"
figure = "twotone.iip3_dbm"
min    = -5.0
unit   = "dBm"
about  = "input third-order intercept"

[[spec]]
name   = "if_slope"
figure = "twotone.if_slope"
min    = 0.9
max    = 1.1
unit   = "dB/dB"
about  = "IF tone growth between the two RF levels"

[[spec]]
name   = "current"
figure = "supply.idd_ma"
max    = 0.8
unit   = "mA"
about  = "operating supply current"

[[spec]]
name      = "mirror"
figure    = "mismatch.mirror_pct"
max       = 1.0
statistic = "sigma"
samples   = 3
at        = {temp = [-40, 27, 85]}
unit      = "%"
about     = "bias mirror output current error"

[[spec]]
name      = "offset"
figure    = "mismatch.offset_mv"
min       = -30.0
max       = 30.0
statistic = "3sigma"
samples   = 3
at        = {temp = [-40, 27, 85]}
unit      = "mV"
about     = "differential IF DC offset"

[[spec]]
name    = "noise_figure"
figure  = "noise.nf_dsb_db"
max     = 20.0
stretch = true
unit    = "dB"
about   = "DSB noise figure"

[[spec]]
name    = "gain_0v6"
figure  = "twotone.gain_db"
min     = 10.0
at      = {vdd = 0.6}
stretch = true
unit    = "dB"
about   = "conversion gain at a 0.6 V supply"
