=============================================
Cases from the second review of the plan
=============================================

The cases below were raised by a second reading of the plan and the
specification. Each entry states the case as it held for this design, the
shortest run that showed it, and what the project now does about it.

1. Reference pin below ground
=============================

IREF is drawn out of the pin, and the reference device of ``mixer_bias`` is a
pfet diode from VDD, so the pin sits at VDD minus VSG. An ideal bench source
keeps drawing 10 uA whatever that voltage is, while a real current sink needs
some headroom above VSS. With the kit's standard ``pfet_01v8`` the case held:
a W = 4 um, L = 4 um diode at 10 uA put the pin at -0.63 V at ss and -0.65 V
at sf, both at -40 C, in plain ngspice operating points of the diode alone
that were run while sizing and are not kept.

The mirror therefore uses ``pfet_01v8_lvt``, eight 10 um fingers at L = 2 um
for the reference. The supply testbench prints the pin voltage as ``v_iref``
(its mean over the LO window), and the project's own row ``iref_compliance``
holds it at 0.15 V or more at every corner. On the extracted netlists in
``signoff run signoff/mixer.toml`` the pin stays at 0.20 V or above, the
lowest at sf_cold. The row ``iref_compliance_0v6`` does the same at a 0.6 V
supply. It is a stretch row beside ``gain_0v6``, and in the same run it
misses at 8 of 11 corners, down to -0.20 V at sf_cold, because VSG of the lvt
diode alone exceeds 0.6 V in the cold.
