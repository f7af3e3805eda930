* gate_rail.spice    gate rail of a pair for the anchor and rail tests
* CIN meets the rail at g__cin, which joins the labelled star g by 40 ohm;
* each device's gate joins g by 60 ohm, and the two gates are joined
* directly by 240 ohm.  Between the two gates that gives 120 || 240 = 80
* ohm.  RG meets the rail at g__rg.  M1 has two fingers, whose gates sit on
* g__m1a and g__m1b, 0.5 ohm apart.
.subckt mixer VDD VSS RF LOP LON IFP IFN IREF
X1 g__cin RF sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 vb g__rg VSS sky130_fd_pr__res_high_po_0p35 l=20
X3 IFP g__m1a VSS LOP sky130_fd_pr__nfet_01v8 w=10 l=0.35
X4 VSS g__m1b IFP LOP sky130_fd_pr__nfet_01v8 w=10 l=0.35
X5 IFN g__m2 VSS LON sky130_fd_pr__nfet_01v8 w=10 l=0.35
X6 vb vb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35
R1 g__cin g 40
R2 g__rg g__cin 30
R3 g g__m1a 60
R4 g__m1a g__m1b 0.5
R5 g g__m2 60
R6 g__m1b g__m2 240
C1 g VSS 5f
C2 g__cin VSS 20f
.ends mixer
