# ============================================================================
# ranges.tcl    designer's fixed choices and sweep ranges
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set finger_width         10.0    ;# um, every nfet finger of the pair and replica
set mirror_finger_width  10.0    ;# um, every pfet finger of the bias mirror
set pair_lengths         {0.15 0.18 0.25 0.35 0.5}
set mirror_lengths       {1.0 2.0 4.0}

# ----------------------------------------------------------------------------
# Extraction sweeps, volts
# ----------------------------------------------------------------------------
set vgs_range            {0.40 0.80 0.01}
set vds_range            {0.10 1.00 0.05}
set vbs_range            {-0.40 0.40 0.02}

# ----------------------------------------------------------------------------
# Bench loads
# ----------------------------------------------------------------------------
set source_ohms          50.0    ;# RF and each LO side
set couple_farads        100e-12 ;# bench coupling of RF, LOP and LON
set rf_pin_ohms          1e9     ;# bench DC reference of the RF pin
