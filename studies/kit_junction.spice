* ============================================================================
* kit_junction.spice    well junction as the kit's own diode card
* ============================================================================

.subckt pw2dn_junction a c
+ area=1 perim=1
X1 a c sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim={perim}
.ends pw2dn_junction
