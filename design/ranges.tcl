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
set diffusion_strip      0.29    ;# um, source or drain strip shared by two fingers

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
