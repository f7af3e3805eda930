* ============================================================================
* supply_stubs.spice    linear stand-ins for the supply testbench check
* ============================================================================

* 2 kohm across the supply, 30 kohm from VDD to IREF, VB held at 0.55 V
.subckt mixer VDD VSS RF LOP LON IFP IFN IREF
RSUPPLY VDD VSS 2k
RREF    VDD IREF 30k
VVB     VB VSS 0.55
RLOP    LOP VSS 1k
RLON    LON VSS 1k
RIFP    IFP VSS 1k
RIFN    IFN VSS 1k
.ends mixer

* output 1.2 times the reference current plus 100 kohm from VDD to IOUT
.subckt mixer_bias VDD VSS IREF IOUT
VSENSE VDD REFTOP 0
RREF   REFTOP IREF 30k
FOUT   VDD IOUT VSENSE 1.2
ROUT   VDD IOUT 100k
.ends mixer_bias
