# ============================================================================
# mixer.tcl    chosen sizes of the mixer and its bias
# ============================================================================

# mixer pair M1, M2 and the replica MB, nfet_01v8 fingers of finger_width
set pair_fingers         14
set pair_length          0.35
set replica_fingers      1

# bias mirror, pfet_01v8_lvt fingers of mirror_finger_width, and the
# intended output to reference ratio that the benches hold it to
set mirror_length        2.0
set mirror_ref_fingers   8
set mirror_out_fingers   12
set bias_ratio           1.5

# res_high_po resistors, width and body length in um
set load_width           1.41
set load_length          6.6
set gate_res_width       0.35
set gate_res_length      20.0
set well_res_width       0.69
set well_res_length      1.0

# MIM input capacitor CIN, um
set cin_width            30.0
set cin_length           30.0

# optional feedback MIM CFB from gate to drain; 0 leaves it out
set cfb_width            0
set cfb_length           0
