* ============================================================================
* passives.spice    the block's passives alone, for the probes
* ============================================================================
* RL, RG, RW and CIN as the kit gives them at the deck's corner, each on
* nodes of its own with an AC source of 1 V.  The sizes come from
* build/emit/params.spice.

VPASSRL  pass_rl  0 DC 0 AC 1
XPASSRL  pass_rl  0 0 sky130_fd_pr__res_high_po w={load_width} l={load_length}
VPASSRG  pass_rg  0 DC 0 AC 1
XPASSRG  pass_rg  0 0 sky130_fd_pr__res_high_po w={gate_res_width} l={gate_res_length}
VPASSRW  pass_rw  0 DC 0 AC 1
XPASSRW  pass_rw  0 0 sky130_fd_pr__res_high_po w={well_res_width} l={well_res_length}
VPASSCIN pass_cin 0 DC 0 AC 1
XPASSCIN pass_cin 0 sky130_fd_pr__cap_mim_m3_1 w={cin_width} l={cin_length}
