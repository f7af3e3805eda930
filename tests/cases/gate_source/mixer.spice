* ============================================================================
* mixer.spice    reduced RC stand-in for the gate-source variant tests
* ============================================================================
* The bias network of cells/mixer.spice in the names and sizes that the
* reducer gives it: the replica X21 (drain and source swapped), the dummy
* X65 on vb, the mirror's reference X1 and output X9, and RG as X22.
.subckt mixer VDD VSS RF LOP LON IFP IFN IREF
X22 vb__n58 g__n51 VSS__n40 sky130_fd_pr__res_high_po_0p35 l=20
X112 g RF sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 IFP g__n50 VSS LOP sky130_fd_pr__nfet_01v8 w=200 l=0.35 nf=20
X0 IFN g__n50 VSS LON sky130_fd_pr__nfet_01v8 w=200 l=0.35 nf=20
X1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=6 nf=32
X9 VDD__n18 IREF vb__n59 VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=6 nf=24
X21 VSS__n29 vb__n53 vb__n54 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=1
X65 vb__n60 vb__n57 vb__n60 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=1
R1 vb vb__n58 27.7
R2 vb vb__n59 9.4
R3 vb vb__n53 12346.8
R4 vb vb__n54 261.0
R5 vb vb__n57 13595.7
R6 vb vb__n60 91.2
R7 g g__n51 30.0
R8 g g__n50 50.0
R9 VSS VSS__n29 2.1
R10 VSS VSS__n40 3.3
R11 VDD VDD__n18 1.7
C1 IREF vb__n54 1.1e-16
.ends mixer
