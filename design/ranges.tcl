# ============================================================================
# ranges.tcl    designer's fixed choices and sweep ranges
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set finger_width         10.0    ;# um, every nfet finger of the pair and replica
set mirror_finger_width  10.0    ;# um, every pfet finger of the bias mirror
set pair_lengths         {0.15 0.18 0.25 0.35 0.5}
set mirror_lengths       {2.0 4.0 6.0}
set diffusion_strip      0.29    ;# um, source or drain strip shared by two fingers

# ----------------------------------------------------------------------------
# Fixed sizes, um
# ----------------------------------------------------------------------------
set replica_fingers      1
set load_width           2.85
set gate_res_width       0.35
set gate_res_length      20.0
set well_res_width       0.69
set well_res_length      1.0
set cin_width            30.0
set cin_length           30.0

# ----------------------------------------------------------------------------
# Sizer grid
# ----------------------------------------------------------------------------
# The pair length comes from pair_lengths and the mirror length from
# mirror_lengths above.  The current density is the mirror ratio, output
# over reference fingers, into the one-finger replica.  CFB stays 0, because
# the engine does not model it and the cross-quad has no place for it.
set pair_finger_counts   {12 16 20 24 28 32}
set bias_ratios          {0.5 0.75 1.0 1.5}
set mirror_ref_counts    {16 24 32}
set load_lengths         {11.0 13.0 15.0 17.0 19.0}
set cfb_sides            {0}

# ----------------------------------------------------------------------------
# Extraction grid and fitting window, volts
# ----------------------------------------------------------------------------
# Grid steps must be whole multiples of the window steps, so that windows
# share their samples.  The window spans little more than a thermal voltage
# each side, because a sixth-order fit leaks the higher orders of an
# exponential device into the kept terms.
set vgs_range            {0.40 0.80 0.02}
set vds_range            {0.10 1.00 0.10}
set vbs_range            {-0.40 0.40 0.05}
set window_points        7                   ;# samples along each axis
set window_steps         {0.005 0.01 0.005}  ;# vgs, vbs, vds

# ----------------------------------------------------------------------------
# Bench loads
# ----------------------------------------------------------------------------
set source_ohms          50.0    ;# RF and each LO side
set couple_farads        100e-12 ;# bench coupling of RF, LOP and LON
set rf_pin_ohms          1e9     ;# bench DC reference of the RF pin
