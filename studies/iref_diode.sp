mixer reference pin study
* ============================================================================
* iref_diode.sp    IREF pin voltage of standard and lvt pfet diodes
* ============================================================================

* A standard pfet_01v8 diode of 4 um by 4 um at the reference current,
* beside the committed mixer_bias, whose IREF pin is its lvt reference diode.

VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0

XSTD IREF_STD IREF_STD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1
ISTD IREF_STD 0 {iref}

xbias VDD VSS IREF_LVT IOUT mixer_bias
ILVT IREF_LVT 0 {iref}
VOUT IOUT 0 0.5

.control
op
let v_iref_std = v(iref_std)
let v_iref_lvt = v(iref_lvt)
print v_iref_std v_iref_lvt
.endc

.end
