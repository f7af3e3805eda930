=============================================
finebias design review
=============================================

1. Findings and their cover
===========================

Every finding raised against the plan and the block is kept in the table
below. DR-1 to DR-14 come from the first round of the design review of the
plan, DR-15 to DR-19 from its second round and DR-20 to DR-26 from its
third, case 1 comes from the second
review of the plan and the specification (section 2), RV-1 to RV-3 come
from the review of the first block, and RV-4 from the matching layout. The
first round graded its findings by kind only (ordinary operation, limits, budgets), so the severities of DR-1 to
DR-14 and of case 1 were set by the project: H where a row, a fault or the CI
budget would be lost, M where a figure would be wrong or a check weaker.

Rows are judged by ``signoff run signoff/mixer.toml`` and unit tests are run
by ``tclsh tests/all.tcl``. A finding whose cover is not built yet names the
row of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - DR-1
     - At -6 dBm the LO swings the bulk by about 0.3 V, where the joint
       fourth-order series in RF and LO does not converge: +1.6 dB of gain
       error at tt 27 C and -8.3 dB of IM3 error at tt 85 C in the review's
       single-device check.
     - H
     - The coefficient table has a VBS axis from -0.40 to +0.40 V
       (``vbs_range`` of design/ranges.tcl). The engine's pumped mode takes
       the LO exactly over its cycle and keeps RF orders one to four.
     - extract-6 (the VBS axis); volterra-12, where the pumped mode is
       within -0.06 dB of gain and -0.38 dB of IM3 of a transient at a
       0.3 V bulk swing and thesis mode's error is recorded; rows
       gain_prediction and im3_prediction at all 11 corners.
   * - DR-2
     - The mirror output device at half width halves the bias, the block
       falls to about 0.4 mA and still meets the 0.8 mA ceiling of row
       current. The mirror row takes sigma about the mean and cannot see it.
     - H
     - Row bias_current holds the mirror output within 10 % of k times IREF
       at every corner, and the fault is entered against gain and
       bias_current.
     - Faults mirror_half_width_gain and mirror_half_width_bias in
       ``signoff run``; test second-2.
   * - DR-3
     - 30 samples of a 200 um pair at L = 0.15 um with ideal 1.5 kohm loads
       gave an offset sigma of 7.8 mV, so 24 mV at 3 sigma before load
       mismatch.
     - H
     - The sizer adds pair and load offset from the kit's mismatch
       parameters to its margin, and row offset judges the block.
     - Row offset at three temperatures. The sizer holds 3 sigma of its
       Pelgrom estimate at tt_cold under 24 mV (size-10, size-23), and the
       load width of 2.85 um in design/ranges.tcl halves the loads' share.
   * - DR-4
     - Weak-inversion mismatch grows in the cold, so a mirror at 0.95 % at
       27 C is about 1.2 % at -40 C, and a run at the typical corner alone
       would not show it.
     - M
     - Rows mirror and offset carry ``at = {temp = [-40, 27, 85]}`` in the
       locked limits.
     - Rows mirror and offset at -40, 27 and 85 C on benches/mismatch.sp;
       ``make mc`` with 300 samples (doc/mismatch.md), where the sized
       block meets both rows at every temperature.
   * - DR-5
     - Current per micron at VGS = 0.6 V is 0.25 uA/um at W = 1 um and
       0.66 uA/um at 10 um, so a 1 um table scaled to 200 um predicts 2.6
       times too little current.
     - H
     - ``finebias extract`` simulates one finger at ``finger_width`` with
       half a diffusion strip on each side, the AS, AD, PS and PD that Magic
       extracts, and scales by finger count only.
     - extract-10, extract-11.
   * - DR-6
     - A half circuit with twice the RF source impedance at every frequency
       puts about 15 mV of LO on the shared gate and adds 0.5 to 1 dB of
       gain that the circuit does not have.
     - M
     - The half circuit holds the gate at zero for odd-LO frequencies and
       sees twice the source impedance for even ones.
     - volterra-11, where the .ac run of the two-device circuit gives a
       gate voltage at f_lo below 1e-6 of the bulk's and the engine's
       gate, drain and bulk agree with it within 0.4 %; volterra-2.
   * - DR-7
     - The sizer rewrote the file that the extractor read, a CI rebuild
       overwrote the half-width patch, and a modest sweep overran the build
       step.
     - H
     - design/ranges.tcl holds the fixed choices and design/mixer.tcl the
       sizes. CI emits from the committed file, and the fault build is
       ``bin/finebias emit && make layout``.
     - emit-1 to emit-8, the two mirror_half_width faults. ``make size``
       runs outside CI, and sizing-report-1 to -3 re-run ``finebias
       predict`` against doc/sizing.md.
   * - DR-8
     - The IM3 mixing coefficient is +3.4e-3 A/V^3 at tt 27 C and -7.6e-4
       A/V^3 at tt 85 C at VGS = 0.65 V, so it crosses zero between corners,
       and near the null the IM3 slope rises to 3.3 and beyond.
     - H
     - The pair runs at 1.5 uA/um (design notes, section 4.1), which keeps
       every corner on one side of the null. The sizer's 6 dB null margin
       comes with the sizer.
     - Rows if_slope and im3_slope at all 11 corners on the extracted
       netlists. The sizer keeps the in-phase IM3 coefficient of one sign
       and the product within 6 dB of its larger part at every corner
       (size-12, size-13).
   * - DR-9
     - About 170 extracted transients of 86 to 138 s each could not finish
       within 120 minutes on two cores.
     - H
     - Maximum step equal to the 2^15-point grid, settling from the slowest
       bias time constant, and both RF levels in one run.
     - emit-9, emit-10, and the timed ``.ci/run`` of the CI budget (section 3).
   * - DR-10
     - A 19 us noise record at 11 corners is about 3.9 CPU-hours, and saving
       every vector is about 15 GB a run.
     - M
     - One 4 us record in CI with pooled bins, saving IFP, IFN and the RF
       source only; the 20 us record runs with ``make characterise``.
     - Bench noise in ``signoff run``; the run times in the CI budget
       (section 1).
   * - DR-11
     - Coefficients were extracted 33 times in one CI pass.
     - M
     - ``make coeffs`` extracts each corner once into build/coeffs with one
       ngspice run and one folded pseudo-inverse.
     - extract-2, extract-6. The twotone post script and the fault copies
       read build/coeffs and never extract.
   * - DR-12
     - ngspice's ``fourier`` on its default 200-point grid put the 1.39 GHz
       LO onto the 10 MHz bin.
     - H
     - Single-bin DFTs on a coherent window of 2^15 points, and any other
       window is refused.
     - fft-1, fft-2, fft-4 to fft-8, second-1.
   * - DR-13
     - The printed Y matrix has C_gs + C_db on the drain diagonal where the
       nodal equation gives C_gd + C_db, omits C_gb from the gate sum, and
       carries a sign slip in the LO source term.
     - M
     - The engine derives the matrix from the nodal equations (4-5) to (4-7)
       and adds the device's non-reciprocal capacitances, which the printed
       matrix also lacks.
     - volterra-11 at f_rf and f_lo; volterra-1.
   * - DR-14
     - The sign-off command fails a figure that meets a lone maximum only by
       being negative.
     - M
     - Offset, bias-current error and both prediction errors carry a lower
       and an upper limit in the locked limits, and ibias_error_pct is
       printed signed.
     - iip3-8, iip3-9, row bias_current.
   * - DR-15
     - Halving the mirror output lowered the worst gain from 12.15 to 9.64 dB
       at ss_hot, so the gain entry of the fault is caught by 0.36 dB at 4 of
       11 corners, and a re-sized block above about 12.6 dB would let it
       pass. An LO opened to one well only costs about 2.5 dB.
     - H
     - The LO bulk fault opens LOP at the pin, before it splits. The design
       is never weakened for the mirror fault: a gain entry that passes goes
       on the pending list as a miss, and bias_current stays the row that
       catches it.
     - Faults mirror_half_width_bias, lo_bulk_open_gain and
       lo_bulk_open_lvs; size-29 (the engine under the fault at ss_hot).
   * - DR-16
     - The supply and mismatch benches held the mirror ratio as a literal
       1.5. A sizer that picks 8 to 10 (k = 1.25) would read -16.7 % on
       bias_current on a correct block.
     - H
     - design/mixer.tcl holds the intended ratio as ``bias_ratio`` beside
       the finger counts, and ``finebias emit`` writes it as mirror_ratio
       into build/emit/params.spice, which both benches read. The fault
       patch changes only ``mirror_out_fingers``, so the halved mirror is
       still held to the intended bias_ratio.
     - emit-12 to emit-14 of ``tests/emit.test``. second-2, second-9 and
       second-10 of ``tests/second_sim.test``, where at tt the supply bench
       reads -17.20 % with 20 of the 24 output fingers and +24.14 % with
       bias_ratio at 0.6 instead of 0.75, against -17.24 % and +24.14 %
       predicted from the committed design's -0.69 %. Fault mirror_half_width_bias.
   * - DR-17
     - A window of 0.67 to 1.5 passes a lost square root of two, and an
       estimate at -40 C held against a Monte Carlo at 27 C is already off by
       about 1.29.
     - M
     - The Pelgrom estimates are held against the 300-sample Monte Carlo at
       the same temperature within 25 %.
     - mismatch-mc-tt_cold, -tt and -tt_hot: the estimates of
       finebias/mismatch.tcl within 25 % of the 300-sample sigma at each
       temperature. size-22 and size-23 hold the sizer's mirror and
       offset estimates against a hand calculation within 1 %.
   * - DR-18
     - At 15 fingers the halves are 8 and 7, and the centroids of A B B A
       lie about 1 um apart, past the 0.5 um row.
     - M
     - The sizer's grid holds even pair finger counts only (the committed
       pair has 14).
     - size-18 (an odd count in the grid fails), row centroid_um.
   * - DR-19
     - The layout rule check is Python in a Tcl tool and adds an interpreter
       that CI must have.
     - M
     - Kept as KLayout Python run by $PYTHON_EXE, because region booleans
       and interactions are what it needs. A missing interpreter or klayout
       module fails the check with a message.
     - check_rules-18 of ``tests/check_rules.test``; the bench rules of
       ``signoff/mixer.toml``.
   * - case 1
     - The reference device is a pfet diode from VDD, so the IREF pin sits
       at VDD minus VSG. A standard pfet_01v8 diode of 4 um by 4 um puts the
       pin at -0.63 V at ss_cold and -0.65 V at sf_cold (section 2).
     - M
     - The mirror uses pfet_01v8_lvt, and the project's row iref_compliance
       holds the pin at 0.15 V or more at every corner.
     - Row iref_compliance at all 11 corners; ``make study-iref-diode``.
       At 0.6 V: ``finebias:stretch:iref_compliance_0v6``.
   * - RV-1
     - Resistor and capacitor corners are never simulated. A low
       res_high_po corner lowers RL and the gain.
     - M
     - The crossing runs outside CI take the resistor and capacitor
       corners.
     - ``finebias:study:crossings``.
   * - RV-2
     - Wire resistance is not extracted (parasitics "c"), while the LO
       reaches each p-well through its tap ring and wiring.
     - H
     - The matching layout signs off with parasitics "rc", on the reduced
       netlists of ``make rc`` (doc/design.md, section 4.11).
     - config-1 of ``tests/config.test``; ``make rc-compare`` against the
       full extraction at tt and ss_hot.
   * - RV-3
     - A pair device's deep n-well ring left without its via to VDD passed
       drc, lvs and every row, because nothing extracts the floating well and
       the benches tie both well junctions to VDD.
     - H
     - The layout rule check finds each n-well ring joined to VDD.
     - Fault dnw_floating on row wells_missing; check_rules-8 of
       ``tests/check_rules.test``.
   * - RV-4
     - On the RC netlist the pumped prediction ran high: gain by 0.96 dB
       and IM3 by 1.87 dB at tt against -0.09 dB and -0.12 dB with wiring
       capacitance only, and IM3 by 3.03 dB at sf_cold, past the row. The
       engine took the residual admittance of the three probe runs as
       capacitance alone, so the gate's series resistance (about 16 ohm of
       poly, each finger driven from its lower end) read as -74 fF.
     - H
     - The engine fits an effective series resistance at the gate from the
       same probe runs and takes it into the RF branch (doc/design.md,
       section 4.7). The well path and the source return are still left
       out, which leaves +0.31 dB of gain error at tt.
     - volterra-13b and -13c of ``tests/volterra.test``; rows
       gain_prediction and im3_prediction at all 11 corners.
   * - DR-20
     - On the sized block both prediction rows read high at every corner
       (+2.28 to +2.48 dB gain, +4.19 to +6.57 dB IM3), while the schematic
       agreed within 0.05 dB. The G label sits at the star of the gate rail,
       about 46 ohm from CIN and RG, but the probe model put CIN at the
       probed node, and the fit answered with -235 fF at the gate.
     - H
     - ``make rc`` gives the net name g to the node at CIN's terminal
       (``finebias reduce --anchor``), so the gate probe reads the CIN end
       of the rail wherever the label lies. The engine places the rail's
       capacitance and RG there, ahead of the fitted series resistance;
       the odd LO products at each device's gate see half of the rail
       between the two gates, read from the run's netlist; and the static
       bias follows the run's drain voltage (doc/design.md, section 4.7).
     - gate_label-1 and -2 of ``tests/gate_label.test`` (the label at the
       star, a gate of M1 and RG gives one prediction, and without the
       anchor the prediction moves by 2.8 dB); volterra-11b; reduce-anchor-1,
       reduce-rail-1; rows gain_prediction and im3_prediction at all 11
       corners.
   * - DR-21
     - The gain entry of the LO bulk fault erred at every corner, because
       the sign-off refuses the project's reduced netlist of a layout that
       does not match, and a 'tool:' row excused it. In a copy on the
       sign-off's own extraction with parasitics "c" the faulted block read
       6.63 dB at ss_hot.
     - H
     - The gain entry applies tests/faults/lo_bulk_open_gain.patch, which
       also puts M1's wells on a net of their own in the copy's schematic,
       as the cut layout wires them, so the copy's layout matches and is
       reduced and simulated with wire resistance as the committed block
       is. The sign-off's own extraction with parasitics "c", which the
       review proposed, kept all 109 fingers apart and took 178 s a run
       against about 30 s, 1954 s for the eleven runs of one entry, which
       two cores in CI cannot afford. The 'tool:' row is gone. The other
       entries were read for the same pattern: only the gain entry
       simulates a layout that does not match.
     - Fault lo_bulk_open_gain in ``signoff run``; lo_bulk_open-3 of
       ``tests/lo_bulk_open.test`` on a report of that run.
   * - DR-22
     - trnoise draws new samples at every run under a fixed seed, so a
       regenerated datasheet and a 1 dB noise check would differ at random.
     - H
     - The noise bench's sources are read from files that the deck writes
       with ngspice's seeded Gaussian generator, sized as trnoise would be.
       TRRANDOM was measured and dropped (design notes, section 4.16.1).
     - noise-4 of ``tests/noise.test`` (two runs, equal samples and
       record).
   * - DR-23
     - Three 4.5 us noise transients at 11 corners come to about 49
       minutes on two cores before the rest of CI.
     - H
     - One record a corner, the source's part from a tone comb in the same
       record, the .noise check as its own bench at tt, a 61 ps grid.
     - The timed runs of the CI budget (section 1); noise-15 and noise-16
       of ``tests/noise.test`` for the comb.
   * - DR-24
     - With the LO applied the operating current rises from 0.320 to
       0.457 mA at tt, so channel sources sized with the LO off are 1.6 to
       2.1 dB low, and a share threshold drops every source at the gate.
     - H
     - A source for every noisy element, the wiring included, the pair's
       channel sources following the well voltage from .noise at frozen
       phases.
     - Rows noise_check_lo_off and noise_check_lo_on at tt in
       ``signoff run``; noise-1, noise-2 and noise-11 of
       ``tests/noise.test``.
   * - DR-25
     - Parameters from the engine carry the engine's RC error into a 1 dB
       row, a halved third-order coefficient moved the worst IIP3 error only
       to +1.0 dB, and the probes lived only in sign-off run folders.
     - H
     - Rows hold the model to the engine (0.3 dB gain, 0.5 dB IIP3) as the
       fault's target; the model's own probe deck runs on build/rc
       (``finebias probe``); the model runs inside the two-tone deck.
     - ``finebias probe`` is built; the model is not:
       ``finebias:view:verilog_a`` (issue 19).
   * - DR-26
     - Losing one device's IF costs about 6 dB, so the cold corners of the
       LO bulk fault stay near 10.3 to 10.6 dB and cannot all fail gain.
     - M
     - The fault's gain entry is caught where it falls below 10 dB, and a
       test holds the drop at 6 +/- 1 dB at each corner.
     - lo_bulk_open-3 of ``tests/lo_bulk_open.test``.

2. Reference pin below ground (case 1)
======================================

IREF is drawn out of the pin, and the reference device of ``mixer_bias`` is a
pfet diode from VDD, so the pin sits at VDD minus VSG. An ideal bench source
keeps drawing 10 uA whatever that voltage is, while a real current sink needs
some headroom above VSS.

``make study-iref-diode`` runs an operating point of a standard
``pfet_01v8`` diode of W = 4 um and L = 4 um at 10 uA beside the committed
``mixer_bias`` on the schematic at every corner at 1.0 V. The table below
gives the pin voltage of both at the three coldest corners, where VSG is
largest.

==========  ==================  ========================
corner      pfet_01v8, 4 by 4   mixer_bias (lvt), V
==========  ==================  ========================
ss_cold     -0.626              0.254
sf_cold     -0.653              0.201
tt_cold     -0.612              0.336
==========  ==================  ========================

The mirror therefore uses ``pfet_01v8_lvt``, eight 10 um fingers at L = 2 um
for the reference. The supply testbench prints the pin voltage as ``v_iref``
(its mean over the LO window), and the project's own row ``iref_compliance``
holds it at 0.15 V or more at every corner. On the extracted netlists
``signoff run signoff/mixer.toml -j 6`` at 4e5d083 gave 0.200 V at sf_cold,
the lowest of the 11 corners. The stretch row ``iref_compliance_0v6`` does
the same at a 0.6 V supply, and in the same run it missed at 8 of 11 corners,
down to -0.200 V at sf_cold, because VSG of the lvt diode alone exceeds
0.45 V in the cold.
