* ============================================================================
* balance_rc.spice    small RC extraction for the balance tests
* ============================================================================
* Hand count of the ground and coupling capacitance, fF:
*
*   net   ground                           coupling
*   IFP   Cw0 + Cw1 + Cw2                  cw3 + Cw16
*         12 + 8.5 + 2.9 = 23.4            1.5 + 2.25 = 3.75
*   IFN   Cw4 + Cw5 + Cw6                  cw3
*         10.5 + 10.1 + 2.6 = 23.2         1.5
*   LOP   Cw8 + Cw9                        Cw10 + Cw13
*         3.4 + 3.4 = 6.8                  5.5 + 0.9 = 6.4
*   LON   Cw11                             Cw12 + Cw15
*         6.9                              5.5 + 4 = 9.5
*
* Cw7 joins two subnodes of IFP and counts for neither column.  Cw15 goes
* to a lower-case vss, which is a different net from VSS.  Cw14 and Cw17
* join no measured net.  The IF pair is then 0.86 % apart with IFP larger
* and the LO pair 1.47 % apart with LON larger.

.subckt mixer VDD VSS RF LOP LON IFP IFN IREF
X0 VSS__label5xt3 g__label7xt2 IFP__label2xt1 LOP__label0xt8 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=0.35
X1 IFN__label3xt9 g__label7xt13 VSS__label5xt11 LON__label1xt3 sky130_fd_pr__nfet_01v8 ad=1.45
+ pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X2 LOP__label0xt0 VSS__label5xt4 VSS__label5xt3 sky130_fd_pr__res_high_po_0p69 l=1

* wiring resistance
Rw0 IFP IFP__label2xn12 0.214753
Rw1 IFP__label2xn12 IFP__label2xt1 1.5
Rw2 IFN IFN__label3xn20 0.3
Rw3 IFN__label3xn20
+ IFN__label3xt9 1.2
Rw4 LOP LOP__label0xt8 2.0
Rw5 LOP__label0xt8 LOP__label0xn5 0.7
Rw6 LON LON__label1xt3 2.1

* wiring capacitance
Cw0 IFP__label2xn12 VSS 12f
Cw1 IFP__label2xt1 VSS__label5xn4 8.5F
Cw2 IFP 0 2.9e-15
cw3 IFP__label2xn12 IFN__label3xn20 1.5f
Cw4 IFN__label3xn20 VSS 0.0105p
Cw5 IFN__label3xt9
+ VSS__label5xt11
+ 10.1E-15
Cw6 IFN VSS__label5xt3 2.6f
Cw7 IFP__label2xt1 IFP__label2xn12 3f
Cw8 LOP__label0xt8 VSS 3.4f
Cw9 LOP__label0xn5 VSS__label5xn4 0.0034p
Cw10 LOP__label0xt8 VDD__label8xn9 5.5f
Cw11 LON__label1xt3 0 6.9f
Cw12 LON__label1xt3 VDD 5.5e-15
Cw13 LOP__label0xn5 g__label7xt2 0.9f
Cw14 VSS VDD__label8xn9 36f
Cw15 LON__label1xt3 vss 4f
Cw16 IFP__label2xt1 g__label7xt2 2.25f
Cw17 IREF__label4xt0 VSS 1.3f
.ends mixer
