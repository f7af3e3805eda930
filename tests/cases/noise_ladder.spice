* noise_ladder.spice    wiring networks for the noise source tests
.subckt ladder A B VSS
R1 A VSS 1000
R2 B B__label1xt0 200
R3 B__label1xt0 VSS 300
R4 B B__label1xt1 400
R5 B__label1xt1 VSS 500
R6 B__label1xt0 B__label1xt1 600
.ends
