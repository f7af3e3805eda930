* reduce_star.spice    small RC network for the netlist reduction tests
* Node W.n1, inside net W, joins A, B and C by 1, 2 and 4 ohm and has 1 fF to VSS, so its
* conductance is 1.75 S and its time constant 0.571 fs.  Removing it leaves
* A-B 1*2*1.75 = 3.5 ohm, A-C 7 ohm, B-C 14 ohm, and shares its 1 fF as
* 4/7, 2/7 and 1/7 fF on A, B and C.  Node W.n2 has 1 nF on 1 ohm (1 ns) and
* must stay.  Rx of 1e9 ohm beside the 1 ohm paths is pruned.
.subckt net A B C VSS
X1 A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 A W.n1 1
R2 B W.n1 2
R3 W.n1 C
+ 4
C1 W.n1 VSS 1f
R4 C W.n2 1
R5 W.n2 VSS 1
C2 W.n2 VSS 1n
Rx A C 1e9
.ends net
