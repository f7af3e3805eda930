# Mixer block design notes

## 1. Circuit

The block is a single-balanced mixer of two nfets M1 and M2 (sky130_fd_pr__nfet_01v8) whose gates share the RF input through the MIM capacitor CIN. Each device is drawn as two halves, each in an isolated p-well inside its own deep n-well, and the LO drives the p-wells, so the body modulates the transconductance and the drains carry the IF. The gate bias comes from the replica diode MB through RG, and MB is fed by the pfet mirror of `mixer_bias` from the 10 uA reference drawn out of IREF. RW holds each p-well at VSS, and RL loads each drain. All sizes live in design/mixer.tcl and the netlists and layouts are built from it.

## 2. Sizes

The committed sizes were chosen by `make size` (doc/sizing.md), and the table below lists them. Finger widths come from design/ranges.tcl.

| device | model | size |
|--------|-------|------|
| M1, M2 | nfet_01v8 | 20 fingers of 10 um, L = 0.35 um, drawn as two halves of 10 |
| MB | nfet_01v8 | 1 finger of 10 um, L = 0.35 um |
| XMR (reference) | pfet_01v8_lvt | 32 fingers of 10 um, L = 6 um |
| XMO (output) | pfet_01v8_lvt | 24 fingers of 10 um, L = 6 um (bias_ratio 0.75) |
| RL | res_high_po_2p85 | L = 19 um, about 2.3 kohm |
| RG | res_high_po_0p35 | L = 20 um, about 19.5 kohm |
| RW | res_high_po_0p69 | L = 1 um, about 1.0 kohm |
| CIN | cap_mim_m3_1 | 30 um by 30 um, about 1.8 pF |

Each pair device therefore runs at 20 x 0.75 x 10 uA = 0.15 mA with the LO off, a density of 0.75 uA per um of width. The hand-sized block before it had 14 pair fingers at a ratio of 1.5, a mirror of 8 and 12 fingers at L = 2 um and loads of 1.41 um by 6.6 um.

## 3. Measured performance

The table below gives the worst figure of each row over the 11 corners of the specification for the committed block, from `signoff run signoff/mixer.toml` at commit 49bb9d5 after `make build`, on the reduced RC netlists of section 4.11. The hand-sized block that it replaced is compared row by row in section 7 of doc/sizing.md.

| row | limit | worst | corner |
|-----|-------|-------|--------|
| gain | >= 10 dB | 12.41 dB | ss_hot |
| iip3 | >= -5 dBm | -0.65 dBm | ff_cold |
| if_slope | 0.9 to 1.1 | 0.988 to 0.995 | ff_cold, ss_hot |
| im3_slope | 2.7 to 3.3 | 3.06 to 3.12 | ss_hot, sf_hot |
| current | <= 0.8 mA | 0.505 mA | fs_cold |
| bias_current | within +/- 10 % | -2.18 % | ss_cold |
| mirror | <= 1 % | 0.52 % | tt at -40 C |
| offset | within +/- 30 mV | 20.8 mV | tt at -40 C |
| gain_prediction | within +/- 1.5 dB | -0.25 dB | sf_hot |
| im3_prediction | within +/- 3 dB | -1.92 dB | ss_hot |
| iref_compliance (project row) | >= 0.15 V | 0.219 V | sf_cold |
| rings_missing (project row) | 0 | 0 | |
| wells_missing (project row) | 0 | 0 | |
| centroid_um (project row) | < 0.5 um | 0 um | |

The stretch row noise_figure was measured after that run by the noise bench alone (section 4.16.4), worst at ss_hot with 19.08 dB against 20 dB. The binding figure is the IREF pin at sf_cold, as the sizer predicted. In the same run the stretch rows at 0.6 V miss: gain_0v6 reads from 0.21 dB at fs_cold to 10.05 dB at sf_hot (10 of 11 corners below 10 dB), and the IREF pin from -0.181 V at sf_cold to 0.310 V at fs_hot (8 of 11 below 0.15 V).

## 4. Design choices

### 4.1 Pair length and current density

The pair is drawn at L = 0.35 um rather than the 0.15 um first proposed. With the replica bias the current is held, and the shorter device loses gain at the fast hot corner. `make study-pair-length` runs the twotone bench on the schematic at 1.0 V at every corner, once with the committed design and once with only pair_length set to 0.15 um. The table below gives its gain at the corner where the short pair is worst and at the committed block's worst corner.

| pair length | gain at ff_hot | gain at ss_hot | worst gain over 11 corners |
|-------------|----------------|----------------|----------------------------|
| 0.15 um | 9.00 dB | 12.48 dB | 9.00 dB (ff_hot) |
| 0.35 um | 12.64 dB | 12.21 dB | 12.21 dB (ss_hot) |

The longer device also has less threshold mismatch for the same width.

The IM3 mixing coefficient changes sign near moderate inversion. Near the null the fifth-order term lifts the IM3 slope at the hot corners. At commit 96fbcef (20 fingers at mirror ratio 1.0, a density of 1.0 uA per um) `signoff run signoff/mixer.toml` gave im3_slope up to 3.35 at ss_hot on the extracted netlists, so the density was raised to 1.5 uA per um (14 fingers, ratio 1.5). In the run of section 3 the IM3 slope then lies between 3.04 and 3.14 at every corner.

### 4.2 Well resistors

The positive LO peaks rectify slightly in the body junctions, so the p-well's DC level settles with RW and the bench's 100 pF coupling capacitor. The settling time of the testbenches is five times the larger of RG with CIN and RW with the coupling capacitor, written by `finebias emit` to build/emit/params.spice. RW of about 1 kohm gives 498 ns. With RW near 20 kohm the time constant is about 2 us and the settling time 10 us, which would make every two-tone window about ten times as long.

The drift itself is small at the specified LO. `make study-well-settling` runs the block with the LO on and the RF terminated for 3 us on the schematic at every corner, once as committed and once with well_res_length set to 41.4 um (20.0 kohm), and averages the supply current over 139 LO periods ending at 1 us and at 3 us. The table below gives fs_cold, the corner of the largest current.

| RW | supply current to 1 us | supply current to 3 us | p-well DC level, 1 us and 3 us |
|----|------------------------|------------------------|--------------------------------|
| 1.0 kohm | 0.6359 mA | 0.6359 mA | 0.013 mV, 0.013 mV |
| 20.0 kohm | 0.6553 mA | 0.6555 mA | -0.065 mV, 0.024 mV |

The lower RW loads the 50 ohm LO source, which costs a few percent of LO swing at the well and shows as 3 % less supply current.

### 4.3 Reference mirror

IREF is the drain of the reference diode, so the pin sits at VDD minus VSG and a real current sink needs headroom above VSS. The kit's standard pfet_01v8 would put the pin below ground in the cold, so the mirror uses pfet_01v8_lvt (design review, section 2, with `make study-iref-diode`).

The intended ratio of output to reference current is a design value of its own, bias_ratio (0.75), set beside the finger counts in design/mixer.tcl. `finebias emit` writes it as mirror_ratio into build/emit/params.spice, and the supply testbench's ibias_error_pct (row bias_current) and the mismatch testbench's mirror_pct compare the mirror output with bias_ratio times IREF. A finger count that differs from the intended ratio therefore shows as a bias current error, which is how the planted fault mirror_half_width, with mirror_out_fingers halved from 24 to 12, fails bias_current.

### 4.4 Well junction in the testbenches

Magic does not extract the p-well to deep n-well junction, so each testbench adds it from the drawn well (168.6 um^2 and 52.0 um a well, from build/layout/wells.spice). The kit's diode model carries a series resistance of 9e-10 scaled by area, which gives a conductance near 2e11 S. Its DC current then comes out in whole powers of two of microamperes (test pw2dn-kit), and the small IM3 tones become unreliable. `make study-well-junction` runs the twotone bench on the schematic at every corner with benches/pw2dn.spice and again with the kit's own card. Gain agrees within 0.05 dB, but with the kit's card the IM3 slope ranges from 2.79 (tt_hot) to 3.81 (sf_hot), where the testbench's card gives 3.05 to 3.08, and sf_hot would fail the im3_slope row. The testbenches therefore use benches/pw2dn.spice, the same model card without that resistance. tests/pw2dn.test holds its capacitance to the kit model's within 0.01 % from -1.4 to +0.3 V at tt 27 C, ss -40 C and ff 85 C.

### 4.5 RF pin

The RF pin reaches only the bottom plate of CIN, so it has no DC path on chip. The testbenches hold it with a 1 Gohm resistor to ground for the operating point.

### 4.6 Coefficient tables

`finebias extract CORNER` writes build/coeffs/CORNER.tsv, the small-signal description of one pair finger at one corner that the Volterra engine and the sizer will read. One ngspice run loads the kit library once and sweeps one sky130_fd_pr__nfet_01v8 finger at finger_width, L from pair_length and nf = 1. Each finger is given half of the 0.29 um diffusion strip on either side, which is what Magic extracts for the inner fingers of the pair (ad = as = 1.45 um^2 and pd = ps = 10.29 um at 10 um). The tolerances are reltol 1e-6, abstol 1e-15 and vntol 1e-12. `make coeffs` runs the 11 corners in parallel and is part of `make build`.

Each table row holds the bias (vgs, vbs, vds), the drain current, the 34 coefficients of orders one to four and nine capacitances. The coefficient of vgs^j vbs^k vds^l is the partial derivative divided by j! k! l!, as in Section 4.2 of the thesis, and is named by its order and its variables (K2_gm for j = 2, K3_2gm_gmb for j = 2 and k = 1, K4_gm_gmb_2gds for j = k = 1 and l = 2). The first line names the corner, temperature, model file and finger geometry, and the design's passives at the corner, measured in the same ngspice run: the resistances of RL, RG and RW (rl_ohms, rg_ohms, rw_ohms), the capacitance of CIN (cin_farads), and the well junction's capacitance per um^2 and per um at a reverse bias of the corner's supply (well_f_per_um2, well_f_per_um).

The grid and the fitting window are set in design/ranges.tcl and are listed below.

| axis | grid | window step |
|------|------|-------------|
| vgs | 0.40 to 0.80 V in 0.02 V | 5 mV |
| vbs | -0.40 to 0.40 V in 0.05 V | 10 mV |
| vds | 0.10 to 1.00 V in 0.10 V | 5 mV |

At each of the 3570 points a sixth-order polynomial is fitted by least squares to 7 x 7 x 7 samples around the point, and its terms of orders one to four are kept. A window of 5 samples along an axis cannot tell a fifth or sixth power from lower ones, so it takes 7. The window must also stay small against the exponential rates of the device. `make study-window-steps` (studies/window_steps.tcl) measures this in two parts. With the exponential device of tests/cases against its closed form, the worst error over every coefficient and point is listed below.

| window steps (vgs, vbs, vds) | worst error | coefficient |
|------------------------------|-------------|-------------|
| 20, 20, 20 mV | 91.4 % | K3_2gmb_gds |
| 10, 10, 10 mV | 3.86 % | K3_2gmb_gds |
| 5, 10, 5 mV (chosen) | 0.303 % | K3_2gm_gds |

The chosen case is the same run as test extract-4. On the kit finger at tt_cold, at 18 points (vgs 0.40, 0.60 and 0.80 V, vbs -0.40, 0 and 0.40 V, vds 0.10 and 1.00 V), halving every step changed K1_gm, K1_gmb, K1_gds and K2_gm by less than 0.005 %, K3_gm by up to 0.16 %, K4_gm by up to 0.49 % and K4_3gm_gmb by up to 0.58 %. The largest changes all fall at vgs = 0.80 V, vbs = 0 and vds = 0.10 V, where K4_gm is small and changes sign between 0.6 and 0.8 V, so a small absolute shift is a large relative one. The fourth-order terms therefore carry about 0.5 % of window error at the top of the grid.

The capacitances include the overlap and junction parts. BSIM4 reports the intrinsic derivatives of the gate, drain and source charges apart from those, so Cgs is @m[cgso] - @m[cgs], Cgd is @m[cgdo] - @m[cgd], Cgb is @m[cgbo] - @m[cgb], Cdb is @m[capbd] - @m[cdb] and Csb is @m[capbs] - @m[csb]. These five make a reciprocal capacitance matrix, as the thesis's half circuit assumes, but the intrinsic charge derivatives are not reciprocal. The four columns cxdg, cxdd, cxbg and cxbd hold what the drain and bulk rows of the device's matrix carry beyond the five: cxdg is @m[cdg] - @m[cgd], cxdd is @m[cdd] + @m[cgd] + @m[cdb], cxbg is @m[cbg] - @m[cgb] and cxbd is @m[cbd] - @m[cdb]. The gate row and the bulk diagonal need no correction, because every row and column of the charge matrix sums to zero. In build/coeffs/tt.tsv at vgs = 0.66 V, vbs = 0 and vds = 0.60 V, cxdg is -5.17 fF a finger against a Cgd of 2.43 fF. Test volterra-11 holds the engine's first-order gate, drain and bulk voltages to an ngspice .ac of the two-device circuit within 1 %.

The table is checked against a second simulation at tt, vgs = 0.60 V, vbs = 0 and vds = 0.50 V. The results of `tclsh tests/extract.test` are listed below.

| figure | reference | difference |
|--------|-----------|------------|
| K1_gm, K1_gmb, K1_gds | @m[gm], @m[gmbs], @m[gds] | 0.071 % each |
| K2_gm | half the central difference of @m[gm] over +/- 5 mV | 0.24 % |
| Cgs + Cgd + Cgb | gate capacitance of an .ac run at 1 MHz | 0.034 % |
| Cgb + Cdb + Csb | body capacitance of the same .ac run | 0.003 % |
| id at 10 um against 1 um | current per micron | 0.406 against 0.318 uA/um |

The K1 terms are derivatives at the terminals, so they sit slightly below the intrinsic values that ngspice reports behind the source and drain resistances. The narrow finger carries 22 % less current per micron, which is why a table extracted at 1 um cannot be scaled to the pair.

`taskset -c 0,1 make coeffs JOBS=2` took 108 s for the 11 corners, about 19 s a corner on each core.

### 4.7 Volterra engine

`finebias predict CORNER` and the twotone bench's post script predict the conversion gain, IM3 and IIP3 from the coefficient table with the direct calculation method of Section 4.2 of the thesis "Design of Broadband Si Carrier Flip-Chip Structure and Low-Power Bulk-Driven Mixer". The engine (finebias/volterra.tcl) builds the thesis's half circuit of one pair device, with the gate, drain and bulk as its nodes and the source grounded. Its admittance is derived from the nodal equations (4-5) to (4-7) rather than copied from the printed matrix, so the drain diagonal holds Cgd + Cdb, the gate sum holds Cgb, and the LO source drives the bulk with a positive sign. The drain and bulk rows also carry the non-reciprocal capacitances cx of section 4.6. Complex 3 x 3 systems are solved by Gaussian elimination with partial pivoting on tcllib's math::complexnumbers (finebias/complex.tcl), and a singular matrix, or one whose 1-norm condition number exceeds 1e12, fails with a message.

The elements of the half circuit are listed below. The series resistance rB of the well path and that of the source return are zero. The gate network is modelled in its drawn order: the RF source and CIN reach the CIN end of the gate rail, where RG and the rail's own capacitance also sit, and a series resistance, fitted from the probe runs as described below, leads on to the device.

| branch | value in the half circuit | taken from |
|--------|---------------------------|------------|
| RF source | twice the series of CIN and the pin's Thevenin impedance (50 ohm and 100 pF, in parallel with 1 Gohm), into the CIN end of the rail | cin_farads of the table, the bench values of design/ranges.tcl |
| gate bias | twice RG in series with the replica's 1/(gm + gds), at the CIN end of the rail | rg_ohms, the replica's row of the table |
| gate rail | the rail's capacitance at its CIN end, then twice the fitted series resistance to the device's gate; at odd LO mixes, half the rail between the two gates from the gate to ground | the probe runs, and the run's netlist |
| load | RL in parallel with c_if | rl_ohms, the corner's c_if |
| bulk | RW, the well junction to VDD, and the LO source (50 ohm and 100 pF) | rw_ohms, well_f_per_um2 and well_f_per_um with build/layout/wells.spice |
| wiring | a 3 x 3 capacitance matrix | the twotone deck's .ac, below |

The gate is one node for both halves. A product whose LO index is odd (the LO, the IF and both IM3 tones) is equal and opposite in the two halves, so the half circuit holds its gate at zero there and sees twice the gate's branches at even LO indices. Where the two devices' gates are joined through wiring, the rail's midpoint is the node held at zero, and each gate sees half of the rail resistance between them to ground. The differential IF is twice the half circuit's drain. The gate voltage comes from the replica, which carries the mirror output (mirror_out_fingers / mirror_ref_fingers times IREF) at VDS = VGS and VBS = 0, the drain voltage from the load line, and the drain's DC shift of equation (4-19) is iterated into the bias in both modes. Beside a twotone run the gate voltage is instead the one at which the table carries the load's current at the static drain voltage that the run's operating point gives, so that wiring drops in the replica's and the pair's sources, which the table cannot see, move the prediction's bias as they move the block's.

Phasors follow the thesis, v(t) = 1/2 sum V e^(j w t), so a product of two phasors carries 1/2 V1 V2 at the sum frequency (Table 4.1). One procedure, mix_pair, applies this rule everywhere, and the planted fault volterra_half removes its 1/2. Nonlinear currents of every order are built by summing, for each coefficient, the products of its node voltages over every ordered choice of lower-order responses, which reproduces Tables 4.1 to 4.5 (the 1/2 and 3/4 factors among them) and extends them to any mix.

The engine has two modes.

- Thesis mode expands RF1, RF2 and the LO together to order four with the coefficients at the bias. The IF at f_rf - f_lo is the sum of orders two and four, and IM3 at 2 f_rf1 - f_rf2 - f_lo is order four. `finebias predict` prints each coefficient's share of both, in the form of Figs. 4.22 and 4.23.
- Pumped mode first finds the LO steady state with the RF off: the drain current is read from the table at 64 points of the LO cycle and fed back through the passive network until the node harmonics up to the eighth settle. Every coefficient is then read along that cycle and split into its LO harmonics, and RF orders one to four are solved over the LO harmonics -4 to +4. At each order the pumped gm, gmb and gds carry current between harmonics, and each harmonic is solved against its own 3 x 3 admittance by block Gauss-Seidel sweeps (at most 200). The IF is RF order one with its order-three correction, and IM3 is RF order three. RF order four falls only on even RF mixes, so it is computed but reaches no output tone. The prediction rows use this mode.

The twotone deck measures the capacitance that the half circuit leaves out. Before the transient it runs three .ac analyses at f_rf with the LO and RF off, driving 1 A into each half's gate, both drains and both wells in turn from current sources of zero DC value, and writes the three node voltages. The post script inverts these impedance columns and keeps the imaginary part of what the measured admittance holds beyond the engine's own. On the extracted netlist at tt this is 38.3 fF at the drain, 39.2 fF at the bulk and 24.9 fF at the gate, with -5.6 fF between gate and drain, which matches the extracted coupling capacitor between IFP and g (5.58 fF). The prediction is then made at the RF pin amplitudes that the transient measured at the lower level.

On the RC netlist the gate pin reaches the fingers through their poly, and a fit of capacitance alone turned that series resistance into a negative gate capacitance (-74 fF at tt), so the prediction ran 0.96 dB high in gain and 1.87 dB in IM3 (RV-4). The post script therefore first fits a series resistance between the gate pin and the half's device, with the source branches on the pin side, reducing the device's internal gate node out of the model. The resistance is the one that leaves no real part in the gate's residual admittance, searched between 0 and 200 ohm and below the gate's reactance, where the real part still rises with it. It is then taken into the RF branch, and the capacitance comes from what the residual leaves. The fit takes up every real part that the model misses at the gate, not only the poly, so it is an effective figure: 65.2 ohm at tt on the reduced RC netlist and 11.9 ohm on the netlist with wiring capacitance only. With it the errors at tt became +0.31 dB in gain and +0.04 dB in IM3 on the RC netlist, and -0.14 dB and -0.25 dB on the other (from `tclsh benches/fft.tcl` on the run folders of `signoff sim signoff/mixer.toml twotone --corner tt --at vdd=1.0`, commit 233c865).

On the sized block the G label lies at the star of the gate rail, 46 ohm from CIN and RG and 55 ohm from each device, while the probe model put CIN at the probed node. The fit answered with -235 fF at the gate, and both rows read high at every corner, by 2.3 to 2.5 dB in gain and 4.2 to 6.6 dB in IM3 (DR-20). `make rc` therefore gives the net name g to the node at CIN's terminal (`finebias reduce --anchor g=sky130_fd_pr__cap_mim_m3_1`), so the gate probe reads the CIN end of the rail wherever the label is drawn, and the capacitance left in the gate's residual is placed there, ahead of the series resistance, with RG. The odd LO products at the gates flow from one gate to the other through the rail, whose resistance between the two gates the post script reads from the run's netlist (`::finebias::reduce::pair_gate_ohms`, 100.1 ohm on the committed layout). Last, the bias follows the run's static drain voltage, which the replica's and the pair's source wiring move by about 1 mV of VGS, worth about 0.5 dB of IM3 a millivolt. At tt the fit then gives 76.6 ohm and 74.1 fF. The table below gives the worst errors over the 11 corners as each step was added, all on the same reduced netlist with the CIN end probed (the post script rerun on the run folders of `signoff sim signoff/mixer.toml twotone --at vdd=1.0`), and the last line is the sign-off itself.

| model | worst gain_error_db | worst im3_error_db |
|-------|---------------------|--------------------|
| label at the star, CIN at the probed node (`signoff run` at 76fea05) | +2.48 (sf_cold) | +6.57 (sf_cold) |
| CIN end probed, its capacitance behind the series resistance (tt only) | -0.48 (tt) | -3.01 (tt) |
| capacitance and RG ahead of the series resistance | -0.50 (fs_hot) | -3.99 (fs_hot) |
| and half the rail between the gates at odd LO mixes | -0.31 (fs_hot) | -3.25 (fs_hot) |
| and the bias from the run's static drain (`signoff run` at 49bb9d5) | -0.25 (sf_hot) | -1.92 (ss_hot) |

`tests/gate_label.test` moves the label of the sign-off's full RC extraction to the star, to a gate finger of M1 and to RG's terminal, reduces each netlist as `make rc` does and predicts at tt with `finebias probe`, which runs the twotone deck's probes alone. All three give 14.177 dB, and without the anchor the star and the gate finger give 16.93 dB and 19.72 dB. volterra-11b holds the engine's first-order gate, drain and bulk voltages behind such a rail against an ngspice .ac of the two-device circuit at f_rf and f_lo, within 0.4 %.

`signoff run signoff/mixer.toml` at commit 49bb9d5 gave the prediction errors below on the reduced RC netlist (prediction minus transient at the lower RF level).

| corner | gain_error_db | im3_error_db |
|--------|---------------|--------------|
| tt | -0.18 | -1.74 |
| tt_cold | -0.18 | -1.66 |
| tt_hot | -0.19 | -1.91 |
| ss_cold | -0.14 | -1.60 |
| ss_hot | -0.16 | -1.92 |
| ff_cold | -0.22 | -1.65 |
| ff_hot | -0.23 | -1.83 |
| sf_cold | -0.23 | -1.82 |
| sf_hot | -0.25 | -1.68 |
| fs_cold | -0.12 | -1.51 |
| fs_hot | -0.14 | -1.81 |

`tclsh bin/finebias predict tt` on the committed design (no wiring, the replica's bias) gives 15.29 dB of gain, -78.53 dBm of IM3 and 1.35 dBm of IIP3 in pumped mode, and 15.11 dB, -85.86 dBm and 4.95 dBm in thesis mode. In thesis mode K2_gm_gmb carries 96 % of the IF and K4_gm_3gmb 11 %, and K2_gm none, because the gate holds no LO. The IM3 comes from terms that largely cancel: K3_2gm_gmb (84 %), K3_2gm_gds (64 %), K3_gm_gmb_gds (48 %) and K2_gds (16 %) against K4_3gm_gmb (-108 %), the same terms that Section 4.3.3 of the thesis names for its sweet spot. The cancellation is why thesis mode, which truncates the LO at order four, differs from the pumped mode by 7 dB in IM3 here.

The engine is checked by the cases of `tclsh tests/volterra.test` listed below.

| case | check | result |
|------|-------|--------|
| volterra-1 | second order of a lone K2_gm at f_rf1 + f_rf2, f_rf1 - f_rf2 and 2 f_rf1 against K2 Vg1 Vg2, K2 Vg1 Vg2* and 1/2 K2 Vg1^2 through the load | within 1e-9 |
| volterra-3, -4 | gate-to-IF gain of the exponential device of tests/cases against the closed form (4-17), and thesis mode's gain from the pin | 0.00 % and 0.003 dB |
| volterra-5 | the IF with the 1/2 of Table 4.1 removed | exactly twice |
| volterra-11 | first-order gate, drain and bulk voltages against an ngspice .ac of the two-device circuit (two kit fingers a device) at f_rf and f_lo, with the gate at zero at f_lo | within 0.4 % |
| volterra-11b | the same behind a gate rail of 46 ohm to a star and 55 ohm to each device, with 75 fF at the CIN end | within 0.4 % |
| volterra-12 | one kit finger with a 0.3 V bulk swing against a transient: pumped mode | -0.06 dB gain, -0.38 dB IM3 |
| volterra-13 | a known wiring matrix, couplings included, from impedance columns made with it | within 1e-20 F |
| volterra-13b, -13c | a gate series resistance of 16 ohm (and of 0) from columns made with it; 250 ohm past the 200 ohm limit fails | 16.0000 ohm |

In volterra-12 thesis mode is off by -0.37 dB in gain and -1.70 dB in IM3 at the same 0.3 V swing, inside both prediction rows. The rows use the pumped mode because it takes the LO exactly, where thesis mode truncates it at order four.

At a 0.6 V supply the drain voltage falls below the table's 0.1 V at most corners, so the post script prints "prediction not made" with the reason and no error figures. The prediction rows are judged at 1.0 V only.

### 4.8 Mismatch bench

benches/mismatch.sp runs one mismatch sample a run. mixer_bias is simulated alone, with IREF at 10 uA and its output held at the block's own gate voltage from the first operating point, and prints mirror_pct, the output current's error against bias_ratio times IREF (section 4.3). The whole block then runs with the LO applied and the RF terminated, and offset_mv is the mean of V(IFP) - V(IFN) over 139 LO periods (100 ns) after the settling time of build/emit/params.spice, a whole number of periods so that the LO leaves no mean behind. A run took 11.1 s on the netlist with wiring capacitance only and takes 18.6 s on average on the reduced RC netlist before the fingers were merged (tt, 27 C, one core). The locked rows judge 30 samples at tt and -40, 27 and 85 C, 90 runs in CI.

`make mc` runs 300 samples at each temperature and writes doc/mismatch.md, which gives mean, sigma and 3 sigma of both figures and compares them with the first 30 samples, which are those of CI. Its run at commit 65369e3 on the sized block took 8.8 minutes on eight cores (`make mc JOBS=8`), on the reduced RC netlists with merged fingers. Both rows are met with 300 samples as with 30: the mirror sigma is 0.60 % at -40 C (0.52 % with 30), and the offset bounds reach 21.8 mV at -40 C (20.8 mV with 30). The same 30 draws serve all three temperatures. The hand-sized block, whose mirror of 8 and 12 fingers at L = 2 um was sized for compliance and ratio, missed the mirror row with 1.63 % at -40 C (`make mc` at commit d9dd079).

finebias/mismatch.tcl estimates both sigmas from the kit's own matching cards, read from $PDK_ROOT at run time: the weight of the mismatch draw in each device's delvto (for nfet_01v8 it is scaled by three geometry factors, for pfet_01v8_lvt it is not), and the body and head cards of res_high_po. A device of N fingers averages N draws, whether each finger draws on its own or, as in the reduced RC netlist, the merged device draws once with the spread that the kit scales by its total width. The mirror's sigma is gm/I of one reference finger (mirror_gm_per_amp in the table's header) times the threshold spread between the reference and output devices. The offset combines the pair's threshold difference, through the mean gm and gds over the LO cycle of the pumped engine, with the difference of the two loads. Within the 25 % that tests mismatch-mc-tt_cold, -tt and -tt_hot hold, the offset estimate is 1 to 4 % and the mirror estimate 7 to 8 % above the 300-sample sigma of the sized block. The mirror's excess is expected from gm/I, which the table takes at the diode's own VSD, while the output device runs at VDD minus the replica's gate voltage, 0.30 V at tt_cold (`finebias predict tt_cold`), where its gm/I is lower.

The bench is checked against hand values by tests second-7 and second-8 of `tclsh tests/second_sim.test`, which run the deck without mismatch on cells with one planted asymmetry. RL1 made 1 % longer gives -3.78 mV (IFP below IFN), against -3.77 mV from the load current, the step that ::finebias::emit::poly_ohms gives and the divider of the load with the pair's mean gds. The output device one finger short gives -10.51 % against -10.57 % from the finger ratio.

### 4.9 Mirror layout

XMR and XMO share one row of pfet_01v8_lvt fingers drawn by the kit's generator, with nf = mirror_ref_fingers + mirror_out_fingers + 2, in one n-well with the generator's n+ tap ring at VDD and a p+ guard ring at VSS. Neighbouring fingers of the two devices can only share a source strip, so each device's fingers are grouped in pairs that share a drain strip (A for XMR, B for XMO), and both finger counts must be even. A dummy finger at each end of the row has its gate, source and drain on VDD. The device with fewer pairs is spread over the row and mirrored about its centre, the reference on a tie. With n pairs in all and m of the spread device, its k-th pair from each end (k = 0, 1, ...) stands at slot floor((2k + 1) n / 2m), counting from 0 at that end, and an odd one takes the centre. The order is therefore a palindrome, and the centroids of both devices fall at the centre of the row. Such an order exists only if at most one of the pair counts is odd, and otherwise the layout build stops with both counts named. The orders of the committed design, of the planted fault mirror_half_width and of the hand-sized block are listed below.

| fingers (XMR + XMO) | pair order |
|---------------------|------------|
| 32 + 24 | A B A B A B A A B A B A B A A B A B A B A A B A B A B A |
| 32 + 12 | A B A A A B A A A B A A B A A A B A A A B A |
| 8 + 12 (hand-sized block) | B A B A B B A B A B |

Sources run down on metal2 to the VDD bus below the row. XMR's drains run up to the IREF bus, and XMO's drains step up to metal3 below it and cross it to the IOUT bus above. The gate bars on metal1 above and below the fingers meet XMR's drain strips, which closes the diode. The sign-off drops every device whose gate, source and drain share a net before it compares, so the dummies are left out of cells/mixer_bias.spice. Every finger is given half of the strip on either side (ad = as = 1.45 um^2 and pd = ps = 10.29 um at 10 um), which is what Magic extracts. tests/bias_order.test checks the order.

### 4.10 Pair layout

Each pair device is drawn as two halves of pair_fingers / 2 fingers, so pair_fingers must be even, and the four halves form a cross-quad: M1A at the upper left, M2A at the upper right, M2B at the lower left and M1B at the lower right. A cross-quad was chosen over A B B A in a row because its two diagonals are mirror images of each other about the vertical centre line. The right column is drawn as the mirror of the left with IFP and LOP exchanged for IFN and LON, so the LO and IF wiring of M2 is the mirror image of M1's, and the gate centroids of both devices fall on the centre of the quad in both directions. In an A B B A row, LOP and IFP would join the outer halves and LON and IFN the inner ones, and the two nets of a pair would differ in length.

Every half stands in its own deep n-well with its n-well ring at VDD and a p+ guard ring at VSS, so each deep n-well holds exactly one bulk net. The row of a half is the kit generator's nfet_01v8 with nf = pair_fingers / 2 between two one-finger dummies that share its outer strips. Each dummy has its gate and its other strip tied to the strip it shares, so the left dummy lies on VSS and, for an odd half, the right one on the drain net. The dummies are drawn with their gate contact on top only, which lets the lower gate bar of the real fingers pass under them and leave the row. The upper contacts of the real fingers are strapped together. The p+ tap ring of the isolated p-well is strapped with metal1 all round except where the lower gate bar crosses it. The replica MB stands to the right of the quad, level with its centre line, drawn in the same way with a dummy at each end of its row and its own p+ tap ring at VSS. Its drain rises on metal2 to just below mixer_bias and meets the VB rail's jog on metal3 in the gap over the VDD rail, because the buses of mixer_bias are metal2.

The LO wires run down the centre channel on metal2, reach the near well at its inner side on metal3 and cross to the far well on metal3, the two crossings 0.75 um apart in height. The drain buses of the lower halves climb to metal3, cross the centre line and drop onto metal2 risers that meet the upper halves' drain buses, again with the two crossings 0.75 um apart. The source bus of each half carries metal2, metal3 and metal4 over its guard ring, and the four buses are joined on metal4 along each row and down the centre line, which carries VSS on down to the guard ring, and a via4 field along each row and the spine ties them to the VSS plate of met5 (section 4.14.1). The emitter writes the four halves (XM1A, XM1B, XM2A, XM2B) and the ten dummies into cells/mixer.spice. The sign-off drops the dummies on both sides before it compares, because their gate, source and drain share a net.

### 4.11 Wire resistance

Both cells are signed off with wire resistance (parasitics "rc"). The sign-off's own full extraction of the mixer (`signoff extract`) holds 5556 resistors on 443 nodes at commit 1d6e532, and one two-tone run at 1.0 V on it took 18.5 minutes at tt and 18.9 minutes at ss_hot (layout of commit 73e5a89), far too long for 11 corners in CI. The cells are therefore signed off on the netlists that `make rc` writes to build/rc, reduced from that extraction by `finebias reduce` (finebias/reduce.tcl) in five steps:

1. Each resistor whose conductance is under 1e-3 of the total conductance at either of its nodes is removed.
2. The terminals of parallel fingers (one model and size, with every terminal on the same net) are joined terminal by terminal. This assumes that the fingers of a device share their current evenly.
3. Every node that is neither a port, a device terminal nor a net's own named node is removed when its capacitance over its conductance is under 1 ps (RC_TAU). Its resistors become the star-mesh equivalent among its neighbours, which is exact at DC, and its capacitors are shared among the same neighbours in proportion to their conductance.
4. A remaining node other than a port whose time constant is under 1 ps hands its capacitors to the neighbour it is most strongly joined to, so that femtosecond nodes do not set the transient's time step.
5. The fingers that now share all four nodes are merged into one device of their summed width, finger count and diffusion, as the schematic draws a multi-finger device. The kit scales each device's mismatch draw with its total width, so a merged device of N fingers has the spread of N separate draws averaged, though not the same draws.
6. Every node other than a port, a net's own named node or the node that the gate anchor names is renamed NET__nK after its place in the network, and the lines are written in the order of the new names. Magic numbers the subnodes of a net afresh at each run and writes the elements in another order, and ngspice follows the names and the order of the lines, so without this step the figures of two clean clones differed by up to 0.04 dB (CI budget, section 4). Steps 1 to 4 take the elements in rising value and step 4 takes the nodes in rising time constant, for the same reason.

The reduced mixer netlist has 309 resistors, 18 devices and all 628.3 fF of the extraction's capacitance, and the two-tone run at tt takes 27 s of ngspice, against 71 s before steps 4 and 5 were added and 18.5 minutes on the full extraction. `make rc-compare` holds it against the full extraction at tt and at ss_hot, the corner of the lowest gain, with studies/rc_compare.tcl. The table below is its output at commit 1d6e532, with the full runs taken by `signoff sim signoff/mixer.toml twotone -D mixer_netlist= -D bias_netlist= --corner CORNER --at vdd=1.0`. The IM3 output level at one input level moves by the gain change less twice the IIP3 change.

| corner | full RC gain | reduced gain | full RC IIP3 | reduced IIP3 | gain change | IM3 change | bound |
|--------|--------------|--------------|--------------|--------------|-------------|------------|-------|
| tt | 13.571 dB | 13.609 dB | -0.421 dBm | -0.409 dBm | +0.038 dB | +0.013 dB | 0.1 dB, 0.5 dB |
| ss_hot | 11.731 dB | 11.785 dB | 0.785 dBm | 0.712 dBm | +0.054 dB | +0.201 dB | 0.1 dB, 0.5 dB |

`signoff extract` writes no netlist for a layout that does not match its schematic. Such a layout, which only a planted layout fault gives, is extracted by Magic directly with layout/extract_rc.tcl, whose capacitances differ from the sign-off's (0.35 dB more loss at tt on the committed layout). The sign-off's pex and lvs checks fail such a layout in any case.

The table below gives the two-tone gain at tt before and after the matching layout. The earlier side-by-side layout lost 1.48 dB to wire resistance, mostly in the source returns and the LO taps. The cross-quad layout loses 0.27 dB at tt and 0.20 dB at ss_hot (11.932 dB with wiring capacitance only).

| layout | wiring capacitance only | with wire resistance | loss |
|--------|-------------------------|----------------------|------|
| side by side, before this layout | 14.03 dB | 12.55 dB (3071 resistors) | 1.48 dB |
| cross-quad (commit 1d6e532, wiring capacitance only at e14128a) | 13.845 dB | 13.571 dB (full), 13.609 dB (reduced) | 0.27 dB |

The table below gives what each group of wiring still costs, from `make study-rc-groups` at commit e14128a, before step 5 of the reduction was added. It runs the two-tone at tt on the reduced netlist with the resistors of one group of nets shorted at a time (studies/rc_groups.tcl), as was done on the side-by-side layout's full netlist. The wide source buses and the tap rings strapped all round gave back most of what the side-by-side layout lost there. The gate gave back nothing, because each finger is still driven from its lower contact alone (its upper contacts are only strapped together), so about 16 ohm of poly stays in series with the gate.

| group shorted | side by side, full netlist | cross-quad, reduced netlist | given back |
|---------------|----------------------------|-----------------------------|------------|
| VSS and VDD | +0.8 dB | +0.14 dB (13.782 dB) | 0.66 dB |
| LOP and LON | +0.7 dB (IM3 slope 2.67) | +0.09 dB (13.735 dB, IM3 slope 3.01) | 0.61 dB |
| G | +0.1 dB | +0.12 dB (13.759 dB) | none |

### 4.12 Wiring balance

`make balance` sums the extracted capacitance from each of IFP, IFN, LOP and LON to VSS on the sign-off's full RC extraction (`tclsh bin/finebias balance build/extracted/mixer.spice` after `make rc`, commit 1d6e532). Coupling to other nets, VDD among them, is listed apart and left out of the balance. Each pair must be within 5 % of the smaller of its two capacitances.

| net | to VSS | coupling | pair balance |
|-----|--------|----------|--------------|
| IFP | 31.912 fF | 17.036 fF | 0.00 % |
| IFN | 31.911 fF | 17.094 fF | |
| LOP | 12.458 fF | 52.249 fF | 0.30 % |
| LON | 12.420 fF | 52.300 fF | |

### 4.13 Layout rule check

Wire resistance and capacitance say nothing of guard rings or deep n-wells, so layout/check_rules.py reads both GDS files with KLayout and checks them. It runs inside the sign-off as the bench rules, through $PYTHON_EXE, once and at no corner (no_corners), and the project's rows hold its figures. A missing $PYTHON_EXE stops the bench with a message, and a Python without the klayout module exits with status 2.

| figure | what is counted or measured | row |
|--------|-----------------------------|-----|
| rings_missing | p+ guard rings not found as a closed tap ring contacted to metal1, one round each deep n-well and one round each cell | at most 0 |
| wells_missing | deep n-wells without a closed n-well ring joined through contacts and metal to the VDD pin, without a pair gate inside, with other than one bulk net, or whose p-wells differ from wells.spice by more than 1 % in area or perimeter | at most 0 |
| centroid_um | distance between the gate-area centroids of M1 and M2, counting only the gates on net G, so the dummies are left out | under 0.5 um |
| well_area_error_pct | largest difference of the p-wells' area or perimeter, summed per bulk net, from wells.spice | none |

The check also counts the pair fingers on net G in $SIGNOFF_NETLIST, which the sign-off sets, and stops when they differ from the layout's, so that the layout read is the circuit signed off. On the committed layout it prints rings_missing = 0, wells_missing = 0, centroid_um = 0.0000 and well_area_error_pct = 0.000, with M1 and M2 each holding 49 um^2 of gate in 14 fingers (`$PYTHON_EXE layout/check_rules.py` at commit d2053c7). Its cases are written by tests/cases/rule_cases.py and checked by tests/check_rules.test.

### 4.14 LEF view

`make lef` draws both cells and then writes build/lef/mixer_bias.lef and build/lef/mixer.lef with Magic (layout/lef.tcl), from the cells that the layout build saves in build/mag. `make build` includes it, so CI builds both views from source. Each cell is a CLASS BLOCK macro. A port's PIN is the rectangles that carry its labels, on the label's metal. mixer_bias is written with `lef write -pinonly`, and the rest of each port's net lies under OBS with all other metal. mixer is a hard macro whose OBS covers its whole outline (section 4.14.1). The ports, their order, direction and use are held in one table in finebias/emit.tcl. The emitter writes the .subckt line and a comment table in each netlist's header from it, and the layout scripts take from it the number, class and use of each Magic port, which `lef write` turns into DIRECTION and USE. The ports of both cells are listed below.

| cell | port | direction | use | pin layer |
|------|------|-----------|-----|-----------|
| mixer | VDD | inout | power | met5 |
| mixer | VSS | inout | ground | met5 |
| mixer | RF | input | signal | met3 |
| mixer | LOP, LON | input | signal | met2 |
| mixer | IFP, IFN | output | signal | met4 |
| mixer | IREF | input | signal | met4 |
| mixer_bias | VDD | inout | power | met2 |
| mixer_bias | VSS | inout | ground | met1 |
| mixer_bias | IREF | input | signal | met2 |
| mixer_bias | IOUT | output | signal | met2 |

IREF is an input although its 10 uA reference flows out of the pin into the external sink.

Magic grows the implants round the p+ guard rings only when it writes GDS, so the GDS reaches up to 0.065 um past the cell's own bounding box. SIZE and ORIGIN of mixer_bias are therefore set to the extent of the GDS, which layout/lef.tcl measures from Magic's own GDS output layers. Magic's FIXED_BBOX property takes 10 nm steps and cannot hold the extent's 5 nm edges, so the script rewrites the two lines after the write. mixer has its outline drawn as a prBoundary on the 10 nm grid, and layout/lef.tcl stops when its GDS reaches past it. The table below gives the outlines of the committed layout.

| cell | SIZE | ORIGIN |
|------|------|--------|
| mixer | 411.350 by 101.500 um | 20.430, 31.600 um |
| mixer_bias | 368.910 by 15.630 um | 184.455, 7.305 um |

The sign-off's lef check judges both views (size, each pin on its own net's metal, all metal under a PIN or OBS). tests/lef.test holds SIZE and ORIGIN against the GDS bounding box that KLayout measures, to within 2.5 nm (half the grid), and each PIN's layer and place against the label of its port in the GDS, so a view of a stale or another layout fails.

#### 4.14.1 Hard macro: blockage, supply plates and routing test

An earlier view of mixer put under OBS only the metal that the cell draws. OpenROAD routed to every pin of it with no violation, but through the gaps: in a routed test design IFN ran about 30 um along met3 inside the block and IREF crossed its top on met3 and met4, over the RF wiring. VDD and VSS were one small rectangle each, inside the block. The view is now a hard macro:

1. Outline. The top cell of mixer carries a prBoundary (Magic's FIXED_BBOX property, written to GDS as 235/4), 1.0 um outside the centre line of the block's guard ring and on the 10 nm grid, so the outline is explicit rather than the extent of the implants.
2. Blockage. layout/lef.tcl writes the view with `lef write -hide`, which gives each PIN's direction, use and antenna figures, and then writes each PIN as the labelled rectangles of its port and the OBS as the whole outline on every routing layer that the cell draws (li1 and met1 to met5), less each pin grown by its layer's spacing to a wide shape (li1 0.17 um, met1 and met2 0.28 um, met3 and met4 0.4 um, met5 1.6 um). A clearance of the plain spacing (0.3 um on met4) left the router 6 violations between the block's own OBS and pins, since the tech LEF's spacing table applies the wide rule to the OBS. Magic's own `-hide` blockage is each layer's extent and its pins are the whole wire on the pin's layer, so neither is kept.
3. Pins on the edge. Each signal leaves on the shortest way that crosses no other net on its layer, and its PIN is the last 1 um of that lead at the outline: LOP and LON on met2 straight down from the well resistors' heads (6.9 um added to each), IFP and IFN on met4 straight up from the load risers over the loads and mixer_bias (48.0 um each, the two mirror images of each other), IREF on met4 up from the left end of mixer_bias's IREF bus, where no metal3 lies (the VB rail runs over the right half of the IOUT bus), and RF on met3 from the bottom plate of CIN to the right side. The pins' names and order are unchanged.
4. Supply plates. VDD and VSS are two plates of met5, the layer above the cell's own top metal, and each is one PIN that reaches the outline. VSS covers the lower part of the block up to 0.8 um below half height and reaches the bottom and both sides. VDD covers the upper part from 1.6 um above the G rail and stops 1.6 um short of CIN, so it reaches the top and the left side. A grid can land on either anywhere over its plate. Neither covers the G rail or CIN, because met5 over them would load the gate. Met5 rather than met4 lets the IF and IREF leads leave on met4 under the plates. VSS is tied by via4 fields along both met4 rows of source buses either side of the spine, along the spine between the rows and down to the guard ring, and by stacks at the guard ring's two lower corners. The VDD rail is widened on met3 down over the loads' upper heads, each head reaches it through via1 and via2 fields as large as the head, and via3 and via4 fields tie it to the VDD plate on both sides of each IF lead. A stack at the rail's left end is kept.

   The first hard-macro view drew the supplies as a 2 um band round the outline, tied only at the guard ring's corners, at the foot of the spine and at the left end of the VDD rail. The sign-off's extraction takes each supply's pin at one label of its PIN, which was the middle of the band's right side, 390 um from the quad, and 2 um of met5 is 0.029 ohm a square, about 6 ohm over that length. More ties under a band cannot remove that resistance, so the band was replaced by the plates. The table below gives the largest DC rise of an internal VSS node above the VSS pin and the largest drop of an internal VDD node below the VDD pin. Each comes from the operating point of the supply bench's deck at tt on the reduced RC netlist (`signoff sim signoff/mixer.toml supply --corner tt --at vdd=1.0 --out DIR`, the deck's control block replaced by `op` and an ASCII write, ngspice run with SPICE_USERINIT_DIR set to DIR's spice folder).

   | supply metal | VSS rise | VDD drop | block current (op) |
   |--------------|----------|----------|--------------------|
   | band (commit 92a8d3c) | 2.086 mV, at the pair's sources | 5.893 mV, at the loads' upper terminals | 0.319 mA |
   | plates | 0.246 mV, at the replica's source (0.170 mV at the pair's sources) | 0.864 mV, at the loads' upper terminals (0.195 mV at any other node) | 0.320 mA |

   The VDD figure misses the 0.3 mV aim at the loads' terminals alone. The extraction puts 5.42 ohm between the metal over each load's upper head and the resistor's terminal, which is the head's poly contact. Each load carries about 0.151 mA, so 0.82 mV of the 0.864 mV lies inside the kit's device head, which no wiring reaches, and the wiring from the pin to the head's metal accounts for about 0.04 mV. The kit's model of res_high_po also holds a head resistance (rhead).

   The table below gives the twotone bench on the reduced RC netlist with the plates (`signoff sim signoff/mixer.toml twotone --corner CORNER --at vdd=1.0`, views and coefficient tables rebuilt by `make build`). The band gave 13.77 dB at tt (`signoff run signoff/mixer.toml` at commit 2254fa8).

   | corner | gain_db | gain_error_db | model_current_run_pct |
   |--------|---------|---------------|-----------------------|
   | tt | 14.217 dB | -0.149 dB | 3.35 % |
   | ss_hot | 12.260 dB | -0.116 dB | 2.91 % |
   | fs_cold | 16.257 dB | -0.087 dB | 4.65 % |

   The gain at tt stays 0.143 dB under the 14.36 dB of the layout before the hard macro. The shorting runs below were made on a first version of the plates whose VDD plate also covered the corner above CIN, which gave 14.215 dB at tt. With every resistor of VSS and VDD shorted in its reduced netlist (studies/rc_groups.tcl, then the same twotone run at tt with `-D mixer_netlist=` the shorted netlist) the gain was 14.325 dB, with VSS alone shorted 14.340 dB and with VDD alone 14.200 dB. The DC drops are now small, yet the VSS wiring still costs about 0.125 dB at tt. The plates leave the sources' contacts, strips and buses inside the quad as they were.

   drc, lvs, pex and lef pass on both cells with the plates (`signoff run signoff/mixer.toml --only drc,lvs,pex,lef`), and layout/check_rules.py finds the rings, wells and centroids as before. The leads and plates add wiring capacitance: `make balance` gives 48.333 fF and 48.351 fF from IFP and IFN to VSS (31.9 fF in section 4.12) and 21.711 fF and 21.669 fF from LOP and LON (12.4 fF), each pair within 0.20 %.
5. Routing test. `make lef-route` runs layout/lef_route.tcl in OpenROAD on one thread: it reads the kit's technology LEF (sky130_fd_sc_hd__nom.tlef) and build/lef/mixer.lef, places the block in the middle of a die 60 um larger on every side, puts each signal's IO pin on the die edge across the block from the macro's pin (LOP and LON at the top, IFP, IFN and IREF at the bottom, RF at the left), so that every route must go round the block, and runs global_route and detailed_route. It fails when the router reports a violation, when a net is left unrouted, or when any routed wire or via box of those nets lies inside the outline other than on its own pin grown by one wire width. On the committed view it passes with 0 violations; global and detailed routing take 1.2 s and the whole target, layout and LEF included, 4.9 s on one core (`taskset -c 0 make lef-route`). On the earlier view (commit 3ab661d) the same script fails with 76 shapes inside the outline, LOP running 92 um up the block's left side on met4 among them. .ci/run runs it after `make check`. tests/lef.test checks the view itself: the OBS covers the outline on every routing layer that the GDS draws except the pins and their clearance, no OBS covers a pin, and every pin touches the outline; a view with a gap in its OBS (tests/cases/obs_gap.lef, and the built view with one met3 rectangle left out), an OBS over a pin, a pin moved inside, and a missing or cut-off view all fail.

### 4.15 Behavioural model

views/mixer.va describes the block at its pins for system-level decks. OpenVAF compiles it into build/views/mixer.osdi (`make views`), and ngspice loads it through the sign-off's [spice] osdi list. Its ports are those of the `mixer` subcircuit in their order, and its elements are listed below.

| part | element |
|------|---------|
| RF | RIN and CIN in series to the gate node, the gate capacitance to VSS, RG from the gate to the bias node |
| bias | a source at the replica's VGS, which follows the reference current with the replica's n Vt |
| IREF | a diode from VDD at the mirror's VSG for 10 uA, with its n Vt and a junction's step limit; VDD also supplies bias_ratio times that current to VSS |
| LOP, LON | RW to VSS at the pin, and behind RWELL the device's body with its bulk capacitance to VSS and the well junction capacitance to VDD |
| IFP, IFN | RL to VDD and the drain capacitance to VSS |

RL, RG, RW and CIN are instance parameters, which the testbenches set to the kit's values at their corner (section 4.17). Left unset, each takes the card's typical value.
| drain currents | i0 s0(w) + a1 s1(w) vg + a2 s2(w) vg^2 + a3 s3(w) vg^3, where w is the device's well voltage, vg the gate's signal and sk a logistic step of its own centre and width |

`finebias model CORNER` writes build/views/CORNER.params. It runs the twotone deck's probes on build/rc/mixer.spice (`finebias probe`), takes the engine's circuit with the probed wiring, and reads the network from the passives that the probe deck measures on the kit's own elements (section 4.17), the device's capacitances at the bias and the probes' residual capacitance. The shapes of i0 and a2 are fitted to the table's drain current and K2_gm along the VBS axis at the bias. The shapes of a1 and a3 follow the engine instead, because the engine's IM3 comes from several coefficients acting along the LO cycle: a1's shape is fitted to the growth of the engine's gain from an LO 6 dB and 3 dB below the corner's up to it, and a3's to the fall of the engine's IIP3 over the same levels. a1, a3 and i0 are then scaled so that the model's own gain, IIP3 and mean drain current equal the engine's at the corner's LO and RF. No figure of a transient enters. RIN and RWELL are set from the block's own RF and differential LO impedances, which the probe deck takes by .ac with the source networks and IF loads altered away, as the ports testbench sees the pins (section 4.15.2). `finebias model-card` writes build/views/mixer.spice, one model card whose parameters ngspice selects from the deck's temperature and the kit's process switch sw_vth0_sky130_fd_pr__nfet_01v8, so the same card follows the corner of the kit loaded beside it (section 4.15.1).

The twotone deck runs the model as a second instance with its own supply, reference, loads and copies of the LO and RF networks, from the same source voltages. The post script takes its two windows and the mean of both supply currents over the lower-level window, so the model's errors against the engine and the block come from the run that measures the block. The project's rows model_gain_engine (within 0.3 dB) and model_iip3_engine (within 0.5 dB) hold the model to the engine's prediction at every corner, and model_gain_run (1 dB), model_iip3_run (1.5 dB) and model_current_run (5 %) hold it to the extracted block at every corner and, at tt, with the LO 3 dB weaker and the RF 10 dB stronger. `signoff run signoff/mixer.toml` at commit 7ac053d gave the worst figures below.

| row | limit | worst | corner |
|-----|-------|-------|--------|
| model_gain_engine | +/- 0.3 dB | +0.100 dB | ff_cold |
| model_iip3_engine | +/- 0.5 dB | -0.104 dB | ff_hot |
| model_gain_run | +/- 1 dB | -0.163 dB | sf_hot |
| model_iip3_run | +/- 1.5 dB | +0.815 dB | ss_hot |
| model_current_run | +/- 5 % | +4.76 % | fs_cold |
| model_gain_run_weak_lo | +/- 1 dB | -0.135 dB | tt, LO at -9 dBm |
| model_iip3_run_weak_lo | +/- 1.5 dB | +0.947 dB | tt, LO at -9 dBm |
| model_current_run_weak_lo | +/- 5 % | +0.71 % | tt, LO at -9 dBm |
| model_gain_run_strong_rf | +/- 1 dB | +0.175 dB | tt, RF at -20 dBm |
| model_iip3_run_strong_rf | +/- 1.5 dB | +1.298 dB | tt, RF at -20 dBm |
| model_current_run_strong_rf | +/- 5 % | +4.96 % | tt, RF at -20 dBm |

The current rows have the least margin. The engine's mean drain current over the LO cycle, to which i0 is scaled, lies 2.7 to 4.8 % above the block's at the corners' LO, and the model's second-order term draws a little more rectified current at the stronger RF than the block does. The IIP3 against the block carries the engine's own IM3 error (section 4.7). Before a1 and a3 were shaped by the engine, with a3 shaped by the table's K3_gm alone, the model's IIP3 rose as the LO weakened while the engine's and the block's fell, and model_iip3_run_weak_lo read -2.44 dB.

Both views take the same 30.5 ps step, which the RF and LO set. `make study-model-speed` cuts two decks out of one twotone run at tt, one with the extracted block alone and one with the model alone, and runs them one after the other on one core. At commit 7ac053d they took 19.8 s and 1.6 s, so the model's two-tone run is 12.1 times faster than the reduced RC block's (other jobs shared the machine's other cores during the run).

The fault model_third_half halves a3 in both devices of views/mixer.va, which lowers the model's IM3 by 6 dB and raises its IIP3 by 3 dB against the engine, and the row model_iip3_engine catches it.

#### 4.15.1 Temperature

The card holds every process at -40, 27 and 85 C. The sign-off's corners give tt at all three and the other processes at -40 and 85 C, so `make views` also extracts the tables of ss, ff, sf and fs at 27 C and fits the model there. These are the model corners ss_room, ff_room, sf_room and fs_room, which finebias/limits.tcl names and which take every condition of tt except the process. They are no corners of the specification, and the sign-off never runs them.

The network and bias parameters (CIN to RATIO in the element table) are interpolated linearly in temperature between the two tables round the deck's temperature. The coefficients are not, because the fitted logistics are not unique: a logistic centred at +c gives the same first LO harmonic as one at -c, and far below its centre only a e^(-c/w) matters, so neighbouring tables can hold very different a, c and w for nearly the same curve. Interpolating them one by one made the tt model at 0 C read -14.4 dB of IIP3 and at 60 C +3.08 dB of gain against the block. Each coefficient is therefore the weighted sum of the two tables' curves, the weight (blend) running from 0 at the lower table to 1 at the upper one, so the model equals each table's at its temperature. The card picks the process through one function of the switch, used only on its model line, so a kit without the switch stops there with one undefined-parameter error. Outside -40 to 85 C the model's own check stops the run before the first analysis.

The rows model_gain_run_mid_temp, model_iip3_run_mid_temp and model_current_run_mid_temp hold the model to the block at tt at 0 and 60 C within the limits of the other model rows. `signoff sim signoff/mixer.toml twotone --corner tt --at vdd=1.0` gave the figures below.

| temperature | gain, model minus block | IIP3, model minus block | supply current, model against block |
|-------------|-------------------------|-------------------------|-------------------------------------|
| 0 C | -0.021 dB | +0.488 dB | +4.01 % |
| 27 C | -0.110 dB | +0.735 dB | +3.34 % |
| 60 C | -0.041 dB | +0.500 dB | +3.30 % |

#### 4.15.2 Ports

RIN lumps the loss of the RF pin's wiring, CIN's plates, the gate rail and the gates, and is the resistance that gives the model the real part of the block's RF impedance at f_rf. The engine's gate series resistance alone, fitted at the CIN end of the rail, would leave the input at 55 ohm of real part against the block's 85 ohm at tt. RWELL stands for the p-well's spreading resistance ahead of the device body and the junction, and is the resistance that gives the real part of the block's differential LO impedance at f_lo. The bodies switch on the voltage behind RWELL. The IREF diode's voltage is limited between Newton steps as ngspice limits a junction's, so that the first guess at 0 V no longer leaves IREF without a conducting path, and ngspice no longer warns of a singular matrix there.

The ports bench compares both views in one deck, LO and RF off. `signoff sim signoff/mixer.toml ports --corner C --at vdd=1.0` gave the errors below, in percent of the block's magnitude. The real parts of RF and LO are fitted and read 0.00 % at every corner. The imaginary parts and the IF port are not fitted.

| corner | RF block (ohm) | RF imaginary | LO block (ohm) | LO imaginary | IF real | IF imaginary |
|--------|----------------|--------------|----------------|--------------|---------|--------------|
| tt | 84.95 - j170.45 | -3.58 % | 153.05 - j404.81 | +2.46 % | +7.72 % | +0.36 % |
| tt_cold | 85.39 - j163.91 | -5.53 % | 159.95 - j406.51 | +2.11 % | +8.40 % | +0.38 % |
| tt_hot | 83.89 - j175.43 | -1.81 % | 148.28 - j404.70 | +2.80 % | +7.40 % | +0.33 % |
| ss_cold | 84.14 - j165.67 | -4.98 % | 145.33 - j379.29 | +2.96 % | +8.12 % | +0.46 % |
| ss_hot | 82.37 - j177.02 | -1.44 % | 133.91 - j376.63 | +3.62 % | +7.16 % | +0.39 % |
| ff_cold | 86.72 - j161.96 | -6.17 % | 178.56 - j440.32 | +1.10 % | +8.70 % | +0.31 % |
| ff_hot | 85.56 - j173.62 | -2.27 % | 166.73 - j439.58 | +1.81 % | +7.68 % | +0.25 % |
| sf_cold | 86.44 - j162.80 | -6.17 % | 191.13 - j458.09 | +0.75 % | +8.13 % | +0.28 % |
| sf_hot | 85.41 - j174.34 | -2.39 % | 179.08 - j457.96 | +1.48 % | +7.21 % | +0.23 % |
| fs_cold | 84.45 - j164.83 | -4.99 % | 137.58 - j366.82 | +3.21 % | +8.67 % | +0.49 % |
| fs_hot | 82.57 - j176.21 | -1.38 % | 126.44 - j363.82 | +3.85 % | +7.63 % | +0.42 % |

#### 4.15.3 RF range

The model's drain currents are a cubic in the gate voltage, so its IF slope rises slightly above 1 as the RF grows, where the block's falls as it compresses. The twotone bench prints both slopes (if_slope and model_if_slope), each between the upper RF level and 6 dB below it. `signoff sim signoff/mixer.toml twotone --corner tt --at vdd=1.0` and the same with `--at rf_dbm=-25` and `--at rf_dbm=-15` gave the figures below at tt.

| upper RF level | block IF slope | model IF slope | gain, model minus block | IIP3, model minus block |
|----------------|----------------|----------------|-------------------------|-------------------------|
| -30 dBm | 0.993 | 1.006 | -0.110 dB | +0.735 dB |
| -25 dBm | 0.975 | 1.019 | -0.052 dB | +0.890 dB |
| -20 dBm | 0.874 | 1.059 | +0.138 dB | +1.303 dB |
| -15 dBm | 0.240 | 1.174 | +0.878 dB | +3.172 dB |

The model holds the block within the rows' limits up to -20 dBm for each tone. At -15 dBm the block compresses hard and the model's IIP3 reads 3.2 dB above it, so the model must not be used there.

#### 4.15.4 Cost in CI

The mid_temp rows add two twotone runs at tt, at 0 and at 60 C. `signoff sim signoff/mixer.toml twotone --corner tt --at vdd=1.0 --at temp=60` on three cores took 25 to 26 s for each of its runs, one ngspice thread each, so the two runs cost about 52 s of CPU time, or about 26 s of wall time beside the sign-off's other runs. The ports bench, which already ran at every corner, is unchanged. `make views` extracts four more coefficient tables and fits four more model corners. Extracting the four tables and fitting all fifteen corners took 2 min 18 s of wall time with JOBS=3 on three cores.
### 4.16 Noise bench

ngspice has no periodic noise analysis, so the noise of the switching pair is simulated in the time domain. The include build/noise/sources.spice places a current source beside every noisy element of the reduced RC netlist, each sized from the density that .noise gives for that element alone, and benches/noise.sp runs the block with the LO applied and takes the DSB noise figure from the record. `make noise` (part of `make build`) writes the densities of each corner into build/noise/CORNER.params with `finebias noise CORNER` (finebias/noise.tcl) and then the include with `finebias noise-sources`. The include picks the deck's corner from the simulation temperature and the kit's threshold switch of nfet_01v8, through the same selection as the behavioural model's card (::finebias::limits::corner_params).

The sources of the netlist at commit 22c3aee are listed below. Each kit element is simulated alone with its terminals held at the DC voltage of their nets, with the gate and replica at the engine's vgs, the drains at the engine's mean drain voltage under the LO and the reference pin one mirror VSG below the supply, as for `finebias model`. The source carries the element's short-circuit noise current.

| element | source | density |
|---------|--------|---------|
| M1, M2 | between drain and source, a white part and an excess part, both following the well voltage through a table of 11 well voltages (the 9 distinct voltages of 16 LO phases and a guard at 1.25 times the well's LO amplitude on each side) | .noise at each frozen well voltage: the white part is the mean over f_lo + 6 to 14 MHz, the excess is what the 6 to 14 MHz band holds above it |
| MB, XMR, XMO | between drain and source, a white part and an excess part | the same two bands at the device's DC bias |
| RL (two), RG, RW (two) | across the resistor | .noise of the resistor alone, mean over 6 to 14 MHz |
| 287 wiring resistors | currents at the nodes of each of the 10 wiring networks, correlated through the lower Cholesky factor of the network's conductance matrix with a port as reference, 58 units in all | 4kT/R at the deck's temperature, from the netlist |
| RF source | in series with the 50 ohm source | 4kT0R at T0 = 290 K |

The MIM capacitor, the well junctions that the testbenches add, the bench's 1 Gohm resistor at the RF pin and the 50 ohm resistors of the LO are noiseless, so the figure is that of an ideal LO. The five dummy devices carry no source, because each has its gate, drain and source on one net, so its channel is either shorted or held off.

The wiring cannot be left out. In the reduced netlist the effective resistance from a device terminal to its net's labelled node reaches 87 ohm on the gate rail, 169 ohm on LON and 957 ohm at the replica's gate. With the LO off, .noise of the block at tt gives the wiring 6.2 % of the differential IF density (the gate rail 5.8 %, the pair's channels 88.6 %). At the pair's gates in the RF band the wiring gives 58 % of the common-mode noise against 41 % from the RF source, and that part is converted to the IF once the devices switch.

The excess of the IF band over the white level is flicker noise. At tt it is 49 % of the pair's white density with the well at 0 V and 110 % at the LO's positive peak. Folded as white noise from the LO harmonics it would raise the pair's part of the output by 0.72 dB. Its source is therefore held for 12 sample intervals (732 ps, the whole number nearest one LO period), which puts a null of its spectrum on every LO harmonic, so only the white part folds down. A node noise_fold at 1 V folds the excess as white noise instead, as a frozen-phase average of .noise does.

#### 4.16.1 Repeatable sources

DR-22 of the design review calls for TRRANDOM sources, because trnoise does not repeat: two runs of one deck with `.options seed=7`, and again with `set rndseed=7` in .spiceinit, gave different trnoise samples and equal TRRANDOM samples. ngspice fills the pool of its trnoise generator when it starts, before a seed can be set. TRRANDOM was measured in the bench and dropped for three reasons.

1. Every TRRANDOM source sets a breakpoint at every sample, and ngspice restarts after each breakpoint at a tenth of the step. On the noise deck cut to 0.75 us at tt, TRRANDOM current sources took 54785 time points and 22.8 s of ngspice, against 12265 time points and 6.0 s for the same sources read from files. A 4.5 us corner would take about 150 s, and 11 corners do not fit the CI budget.
2. A TRRANDOM current source with a delay never starts.
3. Once a TRRANDOM voltage source stands in the same deck, TRRANDOM current sources stop updating after their first samples.

The sources are therefore XSPICE file sources. The include's control block writes the samples into the run folder before the run, from ngspice's own Gaussian generator (sgauss), so they repeat under the deck's seed, which the sign-off fixes (test noise-4). Each sample is held for one interval of the record's grid, so every time step sees exactly one sample, as it sees the tones of the comb, and a unit source has a one-sided density of 1 /Hz when its samples have a variance of 1 / (2 dt). The row at time zero is zero, because a file source gives the operating point a value from its rows.

#### 4.16.2 Record and noise figure

A record is 40 IF periods (4 us) after the settling time, on a grid of 65536 points (61.035 ps, noise up to 8.2 GHz), and the transient's maximum step equals that interval. The deck raises the charge tolerance to 1e-12, because the held samples otherwise cut about half of the steps, and the maximum step already bounds the accuracy. At tt the same samples run with half the maximum step gave 0.04 dB more output density, 0.19 dB less conversion gain and 0.22 dB more noise figure (17.17 against 16.95 dB). The bench's figure is therefore about 0.2 dB low. With the default charge tolerance, steps of irregular length within a sample raised the output density by 0.74 dB, and that setting is not used.

The RF source carries a comb of four tones at -50 dBm, two in the RF band (f_lo + 7.5 and 11.5 MHz) and two in the image band (f_lo - 8.5 and 12.5 MHz), which gives both conversion gains from the source EMF in the same record. Every tone and LO harmonic falls on a bin of the record, and no second-order product of the comb falls in the band. benches/noise.tcl takes the periodogram of the differential IF over the bins from 6 to 14 MHz without the four tone bins (29 bins), fails when a bin stands 20 times above the others as a tone would, and divides the total by the source's part: 4kT0R times the sum of the RF and image gains, each interpolated in frequency between its two tones. The spread of one record is 4.34 / sqrt(29) = 0.81 dB (one sigma), 1.14 dB between two records. On the block at tt with only the RF source noisy (`--at noise_block=0`) the figure read -0.43 dB, so the comb accounts for the source's whole part.

#### 4.16.3 Check against .noise

benches/noise_check.sp runs at tt only, and its rows hold each figure within three times the 0.756 dB spread of one 33-bin record (2.27 dB).

| row | record | .noise | figure |
|-----|--------|--------|--------|
| noise_check_lo_off | differential IF, LO off, wells at their DC level through RW | differential IF, same bias | +0.02 dB |
| noise_check_lo_on | IFP with the LO applied, excess folded as white noise | IFP, mean over 16 frozen phases of the wells, the drains held at their mean under the LO (0.488 V) through 1 H | +1.03 dB |

Without the drain hold the frozen phases move the drains to their own DC level, which puts the device into triode at the LO peak and read 4.0 dB under the record.

#### 4.16.4 Measured noise figure

The table below is from `signoff sim signoff/mixer.toml noise --at vdd=1.0 -j 2` at commit 22c3aee, and the checks from `signoff sim signoff/mixer.toml noise_check --corner tt --at vdd=1.0` at the same commit. Every corner meets the stretch row's 20 dB, the worst (ss_hot) by 0.9 dB, about one spread.

| corner | DSB noise figure | gain from the source EMF, RF and image | source's part |
|--------|------------------|----------------------------------------|---------------|
| tt | 16.95 dB | 13.66, 13.64 dB | 2.0 % |
| tt_cold | 14.63 dB | 15.70, 15.69 dB | 3.4 % |
| tt_hot | 18.92 dB | 11.90, 11.88 dB | 1.3 % |
| ss_cold | 14.78 dB | 15.54, 15.53 dB | 3.3 % |
| ss_hot | 19.08 dB | 11.73, 11.71 dB | 1.2 % |
| ff_cold | 14.48 dB | 15.84, 15.83 dB | 3.6 % |
| ff_hot | 18.75 dB | 12.07, 12.05 dB | 1.3 % |
| sf_cold | 14.49 dB | 15.71, 15.70 dB | 3.6 % |
| sf_hot | 18.79 dB | 11.92, 11.90 dB | 1.3 % |
| fs_cold | 14.78 dB | 15.67, 15.66 dB | 3.3 % |
| fs_hot | 19.05 dB | 11.88, 11.85 dB | 1.2 % |

The 20 us records of `make characterise` pool 145 bins (spread 0.36 dB). Run directly with `signoff sim signoff/mixer.toml noise --corner CORNER --at vdd=1.0 --at noise_records=5` at commit 22c3aee, as the target runs them, they read 16.68 dB at tt and 18.63 dB at ss_hot, the worst corner of the table above. They lie 0.27 and 0.46 dB below the 4 us records, inside the short record's spread.

Since commit d315582 the reduced netlist names its inner nodes after their place in the network (section 4.11, step 6), so each source draws another sequence than in the table above. `.ci/run` on a clean clone of d315582 read from 14.97 dB (ff_cold) to 19.55 dB (ss_hot), about 0.47 dB above the table at every corner and 0.45 dB inside the stretch row, and the checks +0.46 dB with the LO off and +0.97 dB with it on, all inside one record's spread of the figures above.

### 4.17 Resistor and capacitor crossings

The kit moves the sheet resistance of res_high_po from 325 to 277 or 370 ohm a square, its head by 0.875 or 1.125, and the MIM capacitor's area capacitance from 2.0 to 1.78 or 2.23 fF/um^2 with its side bias. The eleven corners of the specification hold every passive typical. The sign-off's own corners can set res and cap (both, each low or high), and a crossing is a transistor corner with such a pair. The table below gives the design's passives at tt and 27 C as the kit's own elements give them, measured by .ac at 1 MHz on benches/passives.spice as test crossings-1 does, at the combined library's sections tt, ll (resistors and capacitor low), hl (resistors high) and lh (capacitor high).

| passive | typical | resistors or capacitor low | resistors or capacitor high |
|---------|---------|----------------------------|-----------------------------|
| RL | 2307.3 ohm | 1969.2 ohm | 2625.3 ohm |
| RG | 20862 ohm | 17797 ohm | 23741 ohm |
| RW | 996.7 ohm | 858.8 ohm | 1129.2 ohm |
| CIN | 1.8180 pF | 1.6079 pF | 2.0399 pF |

#### 4.17.1 Products that follow the crossing

Every per-corner product follows the whole corner rather than its name.

| product | what follows the crossing |
|---------|---------------------------|
| coefficient tables | the run's process and temperature pick the table (finebias/limits.tcl, table_corner); a run between the tables' temperatures takes the nearest of its process |
| engine | the twotone deck includes benches/passives.spice, the kit's RL, RG, RW and CIN at the design's sizes on nodes of their own, measures them by .ac at 1 MHz and writes probe_passives.dat beside the other probes; the prediction takes them in place of the table's typical passives |
| model | rl, rg, rw and cin are instance parameters; the twotone and ports decks set them with alter from the same measurement |
| noise sources | each kit resistor's source carries 4kT/R, with R an expression of the kit's parameters and temper (finebias/passives.tcl), so it follows the resistor corner and the temperature |

The model's passives are measured and altered in, rather than written on its instance line, because ngspice evaluates an OSDI instance line without the kit's agauss, which every resistor parameter calls. Nor can the card give the passives as instance parameters that follow temper, since ngspice then reports each as no such parameter, so the card holds the typical values as rl_typical, rg_typical, rw_typical and cin_typical, which an unset instance parameter takes. The twotone post script prints the table and passives that it used. At tt_rlow_clow it read "table of corner tt; passives from the run's kit elements: RL 1969.2 ohm, RG 17797 ohm, RW 858.8 ohm, CIN 1.6079 pF" and predicted 12.866 dB against 12.381 dB of the block.

Tests crossings-4 and crossings-5 hold the engine and the model at tt with the resistors and capacitors low (the kit's section ll) against RL, RG and RW scaled by 277/325 and CIN by the kit's area capacitance and side bias by hand. The engine gave 13.841 dB against 13.826 dB by hand, and 15.290 dB with typical loads. The model of tests/cases/model_case.params with its wells frozen gave -2.712 dB against -2.731 dB by hand, and 0.910 dB with the card's typical passives. Typical loads therefore fail both tests. Test crossings-2 holds the resistance expression to the kit's own elements at ll and 85 C within 1e-6, and crossings-6 the noise source of RL to 4kT/R of the kit's element.

#### 4.17.2 Sweep

`make crossings JOBS=3` writes build/crossings/crossings.toml, the sign-off's configuration without its corner-limited rows and faults and with the 44 crossings as corners, and runs one `signoff sim` a crossing (twotone and supply at 1.0 V), one an extreme corner (supply at 0.9 and 1.1 V) and one a temperature of the mismatch rows (30 samples at tt with the resistors and capacitors high). Each prints its bench lines when it ends. The sweep at commit d98b900 took 1481 s on three cores (`taskset -c 5-7`), the build of the views included. Its mismatch part was then made again with the same recipe (284 s) after the table reader had been given the temperature as signoff prints it (-40.0 C), and `tclsh bin/finebias crossings-table build/crossings` wrote the table. The worst place of every row is listed below.

| row | limit | part | worst place | figure | status |
|---|---|---|---|---|---|
| gain | >= 10.0 | passives | ss_hot_rlow_clow vdd=1.0 | 10.47 | met |
| iip3 | >= -5.0 | passives | ff_cold_rhigh_chigh vdd=1.0 | -2.316 | met |
| if_slope | >= 0.9, <= 1.1 | passives | ff_cold_rhigh_chigh vdd=1.0 | 0.9817 | met |
| im3_slope | >= 2.7, <= 3.3 | passives | sf_hot_rlow_clow vdd=1.0 | 3.398 | missed |
| current | <= 0.8 | passives | fs_cold_rlow_clow vdd=1.0 | 0.5064 | met |
| bias_current | >= -10.0, <= 10.0 | passives | ss_cold_rlow_chigh vdd=1.0 | -2.192 | met |
| gain_prediction | >= -1.5, <= 1.5 | passives | fs_cold_rlow_chigh vdd=1.0 | 0.9027 | met |
| im3_prediction | >= -3.0, <= 3.0 | passives | fs_hot_rlow_clow vdd=1.0 | -1.48 | met |
| iref_compliance | >= 0.15 | passives | sf_cold_rlow_clow vdd=1.0 | 0.2139 | met |
| model_gain_engine | >= -0.3, <= 0.3 | passives | ff_cold_rhigh_clow vdd=1.0 | 0.6144 | missed |
| model_iip3_engine | >= -0.5, <= 0.5 | passives | ff_hot_rlow_clow vdd=1.0 | -1.951 | missed |
| model_gain_run | >= -1.0, <= 1.0 | passives | fs_cold_rhigh_chigh vdd=1.0 | 1.275 | missed |
| model_iip3_run | >= -1.5, <= 1.5 | passives | tt_hot_rhigh_chigh vdd=1.0 | 2.088 | missed |
| model_current_run | >= -5.0, <= 5.0 | passives | fs_cold_rhigh_chigh vdd=1.0 | 8.751 | missed |
| current | <= 0.8 | supply | fs_cold vdd=1.1 | 0.5132 | met |
| bias_current | >= -10.0, <= 10.0 | supply | ss_cold vdd=0.9 | -3.258 | met |
| iref_compliance | >= 0.15 | supply | sf_cold vdd=0.9 | 0.1141 | missed |
| mirror | <= 1.0 | mismatch | tt_rhigh_chigh temp=-40.0, sigma of 30 samples | 0.5227 | met |
| offset | >= -30.0, <= 30.0 | mismatch | tt_rhigh_chigh temp=-40.0, 3sigma of 30 samples | 20.61 | met |

Every crossing misses a row. The binding row im3_slope misses at six crossings with the resistors low, worst 3.398 at sf_hot_rlow_clow. The lower loads raise the drain's DC by about 70 mV (the engine's 0.541 V at tt_rlow_clow against 0.471 V at tt), which moves the pair towards the IM3 null, where the fifth-order terms lift the slope (section 4.1). The IREF pin misses the project's 0.15 V at sf_cold at 0.9 V with 0.114 V, as the design review expected (0.119 V). The model rows miss at every crossing. The model now takes the crossing's passives, so model_gain_run at tt_rlow_clow reads +0.33 dB where the design review estimated +1.3 dB with typical loads, but its coefficients and its current were fitted at the typical loads' drain voltage, and the block's IIP3 and current move with the drain's DC. The block's IIP3 reads 4.02 dBm at tt_rlow_clow against 1.65 dBm at tt (`signoff sim signoff/mixer.toml twotone --corner tt --at vdd=1.0` at commit a72ef73). None of these is mended yet, so no crossing enters signoff/mixer.toml, and each stands on the pending list as finebias:crossing:NAME with its figures and this run. The mend of the IREF pin at 0.9 V belongs to the low-voltage reference. Gain holds at every crossing, worst 10.47 dB at ss_hot_rlow_clow, and the offset with the resistors high reaches 20.6 mV (mean plus three sigma at -40 C), inside the 30 mV row.

Every figure of the 44 crossings at 1.0 V is listed below.

| place | gain | iip3 | if_slope | im3_slope | current | bias_current | gain_prediction | im3_prediction | iref_compliance | model_gain_engine | model_iip3_engine | model_gain_run | model_iip3_run | model_current_run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_rlow_clow vdd=1.0 | 12.38 | 4.015 | 0.9951 | 3.323 | 0.4584 | -0.7033 | 0.4847 | 0.537 | 0.4676 | -0.1588 | -1.711 | 0.3258 | -1.737 | 3.33 |
| tt_rlow_chigh vdd=1.0 | 12.95 | 3.175 | 0.9945 | 3.262 | 0.4583 | -0.7033 | 0.681 | 0.6084 | 0.4676 | -0.3409 | -1.504 | 0.3401 | -1.468 | 3.329 |
| tt_rhigh_clow vdd=1.0 | 14.27 | 0.4018 | 0.9902 | 3.08 | 0.447 | -0.7031 | 0.4629 | -0.2963 | 0.4678 | 0.5135 | 1.378 | 0.9763 | 1.757 | 6.812 |
| tt_rhigh_chigh vdd=1.0 | 14.83 | -0.2017 | 0.989 | 3.087 | 0.4468 | -0.7031 | 0.6581 | 0.2359 | 0.4678 | 0.3336 | 1.563 | 0.9917 | 1.775 | 6.814 |
| tt_cold_rlow_clow vdd=1.0 | 14.39 | 2.247 | 0.9926 | 3.264 | 0.501 | -1.636 | 0.6333 | 0.9369 | 0.346 | -0.2064 | -1.738 | 0.4269 | -1.89 | 4.083 |
| tt_cold_rlow_chigh vdd=1.0 | 14.97 | 1.38 | 0.9918 | 3.185 | 0.5009 | -1.636 | 0.8324 | 0.9757 | 0.346 | -0.3905 | -1.553 | 0.4419 | -1.625 | 4.087 |
| tt_cold_rhigh_clow vdd=1.0 | 16.17 | -1.44 | 0.9846 | 3.109 | 0.4868 | -1.636 | 0.5881 | 0.115 | 0.3461 | 0.5928 | 1.436 | 1.181 | 1.673 | 8.219 |
| tt_cold_rhigh_chigh vdd=1.0 | 16.74 | -2.042 | 0.9827 | 3.119 | 0.4866 | -1.636 | 0.7856 | 0.6637 | 0.3461 | 0.4114 | 1.628 | 1.197 | 1.689 | 8.225 |
| tt_hot_rlow_clow vdd=1.0 | 10.65 | 5.657 | 0.9967 | 3.311 | 0.4311 | -0.07434 | 0.3832 | -0.3025 | 0.5696 | -0.135 | -1.91 | 0.2482 | -1.567 | 2.805 |
| tt_hot_rlow_chigh vdd=1.0 | 11.22 | 4.933 | 0.9963 | 3.292 | 0.431 | -0.07434 | 0.5781 | -0.02539 | 0.5696 | -0.3145 | -1.721 | 0.2635 | -1.419 | 2.8 |
| tt_hot_rhigh_clow vdd=1.0 | 12.58 | 1.877 | 0.9932 | 3.066 | 0.4211 | -0.07416 | 0.3712 | -0.8879 | 0.5697 | 0.4736 | 1.437 | 0.8448 | 2.067 | 5.885 |
| tt_hot_rhigh_chigh vdd=1.0 | 13.15 | 1.27 | 0.9923 | 3.073 | 0.421 | -0.07416 | 0.5653 | -0.3753 | 0.5697 | 0.2961 | 1.618 | 0.8614 | 2.088 | 5.884 |
| ss_cold_rlow_clow vdd=1.0 | 14.23 | 2.205 | 0.9929 | 3.207 | 0.4971 | -2.192 | 0.665 | 0.6078 | 0.2661 | -0.1943 | -1.714 | 0.4708 | -1.685 | 4.424 |
| ss_cold_rlow_chigh vdd=1.0 | 14.8 | 1.427 | 0.992 | 3.154 | 0.497 | -2.192 | 0.8625 | 0.8198 | 0.2661 | -0.3741 | -1.522 | 0.4885 | -1.501 | 4.425 |
| ss_cold_rhigh_clow vdd=1.0 | 16.04 | -1.226 | 0.9855 | 3.098 | 0.4836 | -2.192 | 0.6209 | 0.2305 | 0.2662 | 0.5723 | 1.43 | 1.193 | 1.625 | 8.39 |
| ss_cold_rhigh_chigh vdd=1.0 | 16.61 | -1.827 | 0.9837 | 3.107 | 0.4834 | -2.192 | 0.817 | 0.7779 | 0.2662 | 0.3953 | 1.62 | 1.212 | 1.639 | 8.395 |
| ss_hot_rlow_clow vdd=1.0 | 10.47 | 5.269 | 0.9968 | 3.146 | 0.4284 | -0.4896 | 0.4166 | -1.228 | 0.4898 | -0.1273 | -1.907 | 0.2893 | -1.084 | 3.032 |
| ss_hot_rlow_chigh vdd=1.0 | 11.04 | 4.514 | 0.9964 | 3.102 | 0.4284 | -0.4896 | 0.6106 | -1.013 | 0.4898 | -0.3021 | -1.741 | 0.3085 | -0.9295 | 3.03 |
| ss_hot_rhigh_clow vdd=1.0 | 12.43 | 2.049 | 0.9934 | 3.071 | 0.419 | -0.4894 | 0.406 | -0.8036 | 0.4899 | 0.4589 | 1.42 | 0.8649 | 2.025 | 5.989 |
| ss_hot_rhigh_chigh vdd=1.0 | 12.99 | 1.438 | 0.9926 | 3.076 | 0.4189 | -0.4894 | 0.5989 | -0.3014 | 0.4899 | 0.2862 | 1.601 | 0.8851 | 2.052 | 5.989 |
| ff_cold_rlow_clow vdd=1.0 | 14.55 | 2.142 | 0.9925 | 3.277 | 0.5051 | -1.125 | 0.5983 | 0.9815 | 0.4253 | -0.2188 | -1.783 | 0.3795 | -1.975 | 3.706 |
| ff_cold_rlow_chigh vdd=1.0 | 15.13 | 1.424 | 0.9916 | 3.24 | 0.505 | -1.125 | 0.7988 | 1.322 | 0.4253 | -0.4077 | -1.569 | 0.3912 | -1.83 | 3.711 |
| ff_cold_rhigh_clow vdd=1.0 | 16.3 | -1.709 | 0.9837 | 3.113 | 0.4904 | -1.125 | 0.5515 | -0.1098 | 0.4255 | 0.6144 | 1.395 | 1.166 | 1.726 | 7.976 |
| ff_cold_rhigh_chigh vdd=1.0 | 16.87 | -2.316 | 0.9817 | 3.121 | 0.4901 | -1.125 | 0.7506 | 0.4341 | 0.4255 | 0.4283 | 1.591 | 1.179 | 1.749 | 7.984 |
| ff_hot_rlow_clow vdd=1.0 | 10.83 | 5.673 | 0.9967 | 3.363 | 0.4342 | 0.4043 | 0.3465 | -0.06482 | 0.6489 | -0.1436 | -1.951 | 0.203 | -1.746 | 2.554 |
| ff_hot_rlow_chigh vdd=1.0 | 11.4 | 4.88 | 0.9963 | 3.313 | 0.4341 | 0.4043 | 0.5427 | 0.07277 | 0.6489 | -0.3284 | -1.761 | 0.2143 | -1.526 | 2.549 |
| ff_hot_rhigh_clow vdd=1.0 | 12.74 | 1.856 | 0.993 | 3.132 | 0.4237 | 0.4045 | 0.3323 | -0.6292 | 0.649 | 0.4902 | 1.482 | 0.8224 | 1.963 | 5.726 |
| ff_hot_rhigh_chigh vdd=1.0 | 13.31 | 1.233 | 0.9921 | 3.132 | 0.4236 | 0.4045 | 0.5277 | -0.1433 | 0.649 | 0.3072 | 1.675 | 0.8349 | 2.011 | 5.725 |
| sf_cold_rlow_clow vdd=1.0 | 14.4 | 2.398 | 0.9931 | 3.27 | 0.4953 | -2.179 | 0.559 | 0.7872 | 0.2139 | -0.1952 | -1.739 | 0.3638 | -1.853 | 3.603 |
| sf_cold_rlow_chigh vdd=1.0 | 14.98 | 1.597 | 0.9922 | 3.215 | 0.4952 | -2.179 | 0.7586 | 0.9574 | 0.2139 | -0.3826 | -1.544 | 0.376 | -1.643 | 3.605 |
| sf_cold_rhigh_clow vdd=1.0 | 16.21 | -1.214 | 0.9851 | 3.152 | 0.482 | -2.179 | 0.5202 | 0.1026 | 0.214 | 0.5813 | 1.442 | 1.101 | 1.651 | 7.604 |
| sf_cold_rhigh_chigh vdd=1.0 | 16.78 | -1.872 | 0.9833 | 3.141 | 0.4817 | -2.179 | 0.7185 | 0.54 | 0.214 | 0.3967 | 1.628 | 1.115 | 1.717 | 7.61 |
| sf_hot_rlow_clow vdd=1.0 | 10.67 | 6.071 | 0.9971 | 3.398 | 0.427 | -0.4752 | 0.3109 | 0.02913 | 0.4381 | -0.1263 | -1.937 | 0.1846 | -1.797 | 2.482 |
| sf_hot_rlow_chigh vdd=1.0 | 11.24 | 5.312 | 0.9967 | 3.365 | 0.427 | -0.4752 | 0.5061 | 0.2294 | 0.4381 | -0.3099 | -1.755 | 0.1962 | -1.616 | 2.475 |
| sf_hot_rhigh_clow vdd=1.0 | 12.62 | 2.229 | 0.9936 | 3.151 | 0.4175 | -0.475 | 0.3004 | -0.6111 | 0.4382 | 0.4689 | 1.471 | 0.7693 | 1.927 | 5.483 |
| sf_hot_rhigh_chigh vdd=1.0 | 13.19 | 1.581 | 0.9927 | 3.147 | 0.4174 | -0.475 | 0.4948 | -0.181 | 0.4382 | 0.2873 | 1.655 | 0.7821 | 1.993 | 5.48 |
| fs_cold_rlow_clow vdd=1.0 | 14.37 | 1.829 | 0.9925 | 3.166 | 0.5064 | -1.184 | 0.7045 | 0.5261 | 0.4817 | -0.2218 | -1.737 | 0.4827 | -1.647 | 4.554 |
| fs_cold_rlow_chigh vdd=1.0 | 14.95 | 1.125 | 0.9917 | 3.135 | 0.5063 | -1.184 | 0.9027 | 0.8885 | 0.4817 | -0.403 | -1.543 | 0.4997 | -1.536 | 4.554 |
| fs_cold_rhigh_clow vdd=1.0 | 16.13 | -1.578 | 0.9842 | 3.103 | 0.4916 | -1.183 | 0.6495 | 0.2767 | 0.4819 | 0.6073 | 1.436 | 1.257 | 1.622 | 8.745 |
| fs_cold_rhigh_chigh vdd=1.0 | 16.7 | -2.179 | 0.9822 | 3.112 | 0.4914 | -1.183 | 0.8464 | 0.8257 | 0.4819 | 0.4289 | 1.626 | 1.275 | 1.636 | 8.751 |
| fs_hot_rlow_clow vdd=1.0 | 10.63 | 4.785 | 0.9966 | 3.072 | 0.436 | 0.5993 | 0.4547 | -1.48 | 0.705 | -0.1448 | -1.909 | 0.3099 | -0.9422 | 3.103 |
| fs_hot_rlow_chigh vdd=1.0 | 11.2 | 4.101 | 0.9962 | 3.059 | 0.436 | 0.5993 | 0.6494 | -1.117 | 0.705 | -0.3208 | -1.725 | 0.3286 | -0.8419 | 3.103 |
| fs_hot_rhigh_clow vdd=1.0 | 12.55 | 1.746 | 0.9929 | 3.073 | 0.4258 | 0.5995 | 0.4385 | -0.6579 | 0.7051 | 0.4805 | 1.44 | 0.919 | 1.988 | 6.214 |
| fs_hot_rhigh_chigh vdd=1.0 | 13.11 | 1.141 | 0.992 | 3.079 | 0.4256 | 0.5995 | 0.6322 | -0.1397 | 0.7051 | 0.3066 | 1.622 | 0.9388 | 2.008 | 6.215 |

The supply bench at the ten extreme corners with typical passives, at 0.9 and 1.1 V, gave the figures below.

| place | current | bias_current | iref_compliance |
|---|---|---|---|
| tt_cold vdd=0.9 | 0.4784 | -2.58 | 0.2462 |
| tt_cold vdd=1.1 | 0.5079 | -1.054 | 0.4459 |
| tt_hot vdd=0.9 | 0.4151 | -0.6414 | 0.4698 |
| tt_hot vdd=1.1 | 0.4361 | 0.3308 | 0.6696 |
| ss_cold vdd=0.9 | 0.4746 | -3.258 | 0.1663 |
| ss_cold vdd=1.1 | 0.504 | -1.566 | 0.366 |
| ss_hot vdd=0.9 | 0.4128 | -1.108 | 0.39 |
| ss_hot vdd=1.1 | 0.4335 | -0.06144 | 0.5898 |
| ff_cold vdd=0.9 | 0.4821 | -1.971 | 0.3256 |
| ff_cold vdd=1.1 | 0.5118 | -0.582 | 0.5253 |
| ff_hot vdd=0.9 | 0.4179 | -0.1196 | 0.5491 |
| ff_hot vdd=1.1 | 0.4392 | 0.7885 | 0.7489 |
| sf_cold vdd=0.9 | 0.474 | -2.954 | 0.1141 |
| sf_cold vdd=1.1 | 0.5022 | -1.607 | 0.3138 |
| sf_hot vdd=0.9 | 0.4118 | -0.9754 | 0.3382 |
| sf_hot vdd=1.1 | 0.4321 | -0.07596 | 0.538 |
| fs_cold vdd=0.9 | 0.4814 | -2.535 | 0.382 |
| fs_cold vdd=1.1 | 0.5132 | -0.5543 | 0.5816 |
| fs_hot vdd=0.9 | 0.4192 | -0.1122 | 0.6051 |
| fs_hot vdd=1.1 | 0.4411 | 1.028 | 0.8049 |

The mismatch bench at tt with the resistors and capacitors high gave the figures below (30 samples at each temperature).

| place | mirror sigma | offset 3sigma |
|---|---|---|
| tt_rhigh_chigh temp=-40.0 | 0.5227 | -19.81 to 20.61 |
| tt_rhigh_chigh temp=27.0 | 0.4397 | -17.36 to 18.29 |
| tt_rhigh_chigh temp=85.0 | 0.4 | -15.62 to 16.63 |

## 5. Studies

The figures of section 4 that no sign-off row gives come from the studies below, which run outside CI. Each prints its figures and keeps them in build/studies, and `make studies JOBS=4` ran them all in 108 s on four cores.

| target | what it runs | section |
|--------|--------------|---------|
| `make study-pair-length` | twotone on the schematic at every corner, pair at 0.35 and 0.15 um | 4.1 |
| `make study-well-settling` | supply current over 3 us at every corner, RW at 1.0 and 20.0 kohm | 4.2 |
| `make study-iref-diode` | IREF pin of a pfet_01v8 diode and of mixer_bias at every corner | 4.3 |
| `make study-well-junction` | twotone on the schematic at every corner, the testbench's junction card and the kit's | 4.4 |
| `make study-window-steps` | extractor error against the window steps, exponential device and kit finger | 4.6 |
| `make study-rc-groups` | twotone at tt on the reduced RC netlist with the wiring of VSS and VDD, LOP and LON, or G shorted | 4.11 |
| `make rc-compare` | twotone at tt and ss_hot on the reduced and the full RC netlists | 4.11 |
| `make study-iip3-vgs` | engine sweep of the gate voltage and twotone of the gate-source variant at every corner, outside `make studies` | 5.1 |
| `make study-bias` | twotone and supply of the block, of a fixed gate voltage and of a divider from VDD at every corner, crossing and supply point, outside `make studies` | 5.2 |

The schematic variants are written by studies/variant.tcl into build/studies and simulated by `signoff sim studies/variant.toml`, so they run the sign-off's own decks with the kit's models at the corner's conditions.

### 5.1 IIP3 against gate voltage

The study holds the pair's gate at a set voltage, as "finebias architecture", section 11.1, describes, and shows where the pair's IM3 passes through its null at each corner, how far the mirror places the gate from it, and the IIP3 at both. The peak IIP3 is taken from a transient at the null, as "Design review of the finebias plan", DR-31, asks.

studies/gate_source.tcl writes the variant from the reduced RC netlist of `make build` (build/rc/mixer.spice). It removes the replica diode and the mirror's output device, which it finds by the nets and sizes that cells/mixer.spice and cells/mixer_bias.spice give them, and adds a source VGATE from the replica's end of RG to the VSS pin. The mirror's reference device stays, so the IREF pin still draws its current from VDD. The sign-off's netlist check rejects VGATE as no extracted device, so `signoff sim studies/iip3_vgs.toml twotone --schematic` runs the variant as the other design variants are run, with the sign-off's twotone deck and post script at each corner. The variant is never signed off.

The mirror's VGS at each corner is the one that the twotone post script takes for the committed block, the gate voltage at which the coefficient table carries the load's current at the static drain voltage of the block's own twotone run. The engine's pumped mode runs at 61 gate voltages, 5 mV apart over 150 mV either side of it, with the gate resistance and wiring fitted to that run's probes and the gate's bias branch reduced to RG, as VGATE leaves it.

#### 5.1.1 Operating region

The pair stays in its operating region over a much narrower span than 150 mV either side, from 95 to 150 mV below the mirror's VGS to 5 to 20 mV above it (table 5.1). Only ff_hot keeps the whole 150 mV below. Below the span the pair is nearly off, its gain falls below 5 dB, and the drain's LO swing takes it above the table's 1.0 V. Above it, the drain's DC with the LO applied, less its LO amplitude, falls below 0.30 V, so the pair leaves saturation for part of the LO cycle. There the engine's IM3 jumps by several dB from one grid point to the next, and a sweep without that floor gave a step of 7 dB at tt between 0.643 and 0.648 V. The LO lowers the drain because the bulk's swing raises the pair's mean current: at tt the drain sits at 0.47 V with the LO against 0.64 V without it. The grid still spans 150 mV either side, and build/studies/iip3_vgs/engine/CORNER.tsv gives the reason at every point outside the region. A span of 150 mV either side of the mirror's VGS cannot be held with the pair in its operating region at 1.0 V.

#### 5.1.2 IM3 null and check points

The null is where the IM3 output's part in phase with the IF output changes sign, interpolated between grid points. Its quadrature part remains, so the engine's IIP3 at the null stays finite. Where the in-phase part changes sign more than once, the null with the lowest IM3 level beside it is taken, because near the region's edge the phasor can turn through its quadrature at a high level. At every corner the in-phase part changes sign once inside the region.

Each corner has transients at the mirror's VGS, 25 mV below and above the null, two or three gate voltages spread over the region, and at the null itself. At each the engine runs at the same gate voltage with the probe fit of that run and the RF pin amplitudes that the transient measured, as for the prediction rows. The IIP3 of a transient is printed as "no intercept" where its IM3 slope lies outside 2.7 to 3.3.

#### 5.1.3 Results

Table 5.1 gives the figures of each corner from `make study-iip3-vgs JOBS=3` at commit 65304bf, with only README.md and this file edited in the checkout, on three cores (`taskset -c 2-4`) (build/studies/iip3_vgs.txt holds every check point).

Table 5.1: mirror and null at each corner

| corner | mirror's VGS (V) | operating region (V) | engine IIP3 at mirror (dBm) | transient IIP3 at mirror (dBm) | IM3 null (V) | IIP3 at null, transient (dBm) | IM3 slope at null | mirror to null (mV) |
|--------|------------------|------------|-----------------------------|--------------------------------|--------------|-------------------------------|-------------------|---------------------|
| tt | 0.6280 | 0.508 to 0.638 | 2.10 | 1.91 | 0.6039 | 7.66 | 2.99 | -24.1 |
| tt_cold | 0.6759 | 0.576 to 0.681 | 0.09 | 0.32 | 0.6475 | 6.87 | 3.04 | -28.4 |
| tt_hot | 0.5900 | 0.445 to 0.605 | 3.98 | 3.53 | 0.5702 | 8.68 | 3.00 | -19.8 |
| ss_cold | 0.6932 | 0.598 to 0.698 | 0.27 | 0.33 | 0.6654 | 6.78 | 3.05 | -27.8 |
| ss_hot | 0.6081 | 0.468 to 0.623 | 4.11 | 3.47 | 0.5885 | 8.64 | 3.06 | -19.6 |
| ff_cold | 0.6588 | 0.559 to 0.664 | -0.09 | 0.31 | 0.6299 | 6.82 | 3.00 | -28.9 |
| ff_hot | 0.5722 | 0.422 to 0.587 | 3.83 | 3.73 | 0.5520 | 8.14 | 2.81 | -20.2 |
| sf_cold | 0.6433 | 0.543 to 0.648 | 0.30 | 0.71 | 0.6159 | 7.11 | 3.02 | -27.4 |
| sf_hot | 0.5575 | 0.418 to 0.578 | 4.19 | 4.34 | 0.5385 | no intercept | 2.65 | -19.0 |
| fs_cold | 0.7085 | 0.613 to 0.713 | -0.11 | -0.04 | 0.6793 | 6.52 | 3.04 | -29.2 |
| fs_hot | 0.6227 | 0.483 to 0.638 | 3.74 | 3.09 | 0.6018 | 8.41 | 3.06 | -20.9 |

Every check point lies within the prediction rows' limits (gain within 1.5 dB, IM3 within 3 dB), the points 25 mV either side of the null included. Table 5.2 lists the errors of greatest magnitude (engine minus transient) at the points away from the null, and the errors at the two points beside it.

Table 5.2: engine minus transient at the check points

| corner | gain error, away from the null (dB) | IM3 error, away from the null (dB) | gain error, 25 mV below and above the null (dB) | IM3 error, 25 mV below and above the null (dB) |
|--------|------|------|------|------|
| tt | +0.70 | +0.34 | +0.41, +0.70 | +1.73, +0.42 |
| tt_cold | +0.84 | +1.33 | +0.50, +0.83 | +1.55, +0.93 |
| tt_hot | +0.59 | -0.44 | +0.35, +0.61 | +1.29, +0.16 |
| ss_cold | +0.84 | +0.99 | +0.46, +0.83 | +1.84, +0.66 |
| ss_hot | +0.58 | -0.65 | +0.32, +0.61 | +1.62, -0.13 |
| ff_cold | +0.83 | +1.67 | +0.55, +0.83 | +1.20, +1.21 |
| ff_hot | +0.59 | -0.45 | +0.38, +0.60 | +0.61, +0.48 |
| sf_cold | +0.83 | +1.65 | +0.59, +0.83 | +1.24, +1.38 |
| sf_hot | +0.59 | +0.88 | +0.40, +0.60 | +0.13, +0.97 |
| fs_cold | +0.85 | +1.02 | +0.42, +0.83 | +1.91, +0.53 |
| fs_hot | +0.59 | -0.67 | +0.30, +0.62 | +1.65, -0.29 |

The mirror places the gate 19 to 29 mV above the null at every corner: 19 to 21 mV at 85 C, 24 mV at tt and 27 to 29 mV at -40 C. At the null the transient's IIP3 is 6.52 to 8.68 dBm, 4.4 to 6.6 dB above its IIP3 at the mirror's VGS, and its IM3 slope stays within 2.7 to 3.3 except at sf_hot (2.65), where no intercept is printed. The null costs gain, because the pair carries less current there: at tt the transient gives 11.85 dB at the null against 13.66 dB at the mirror's VGS. The engine's gain runs up to 0.85 dB above the transient's, most at the cold corners and at the higher gate voltages. The largest IM3 errors fall 25 mV below the null (up to +1.91 dB at fs_cold), where the IM3 is still falling steeply with the gate voltage.

Figure 5.1 plots gain and IIP3 against the gate voltage at every corner, from the same run.

![Gain and IIP3 against gate voltage](figures/studies/iip3_vgs.svg)

#### 5.1.4 The replica in the gate's bias branch

In the block the replica's 1/(gm + gds) lies in series with RG, and VGATE removes it. This moves the second-order gate voltage at the tone spacing, and with it the IM3. At tt the engine's IIP3 at the mirror's VGS is 2.10 dBm with VGATE against 1.93 dBm with the replica's branch, the sign-off's prediction, and the transient of the variant reads 1.91 dBm against 1.57 dBm for the block. Case iip3_vgs-17 holds the engine at the mirror's VGS to the sign-off's prediction within 0.05 dB and misses by 0.17 dB, so it is listed as the miss iip3_vgs_mirror.

### 5.2 Voltage bias against mirror bias

The study compares the committed mirror bias with two fixed gate biases on the same passives at every point, as "finebias architecture", section 11.2, and "Design review of the finebias plan", DR-31, describe. The points are the 11 corners and their 44 crossings at 1.0 V, and the 10 extreme corners at 0.9 V and 1.1 V.

#### 5.2.1 Variants

Both variants are cut from the reduced RC netlist of `make build` (build/rc/mixer.spice) by studies/gate_source.tcl, which removes the replica diode and the mirror's output device as for section 5.1 and keeps the mirror's reference device, so the IREF pin still draws its current from VDD. They differ only in what drives the replica's end of RG:

| bias | element on the replica's end of RG | value at tt |
|------|------------------------------------|-------------|
| mirror (block) | replica diode fed by the mirror output | gate 0.6292 V without the LO, 0.6301 V with it |
| fixed voltage | source VGATE to the VSS pin | 0.6301 V at every point |
| divider from VDD | XRDTOP from VDD and XRDBOT to VSS, res_high_po_0p35 of 52.51 um and 90.13 um (49.7 and 84.6 kohm) | 0.6301 V, 7.45 uA |

The divider carries the current of the block's bias branch at tt, the mirror output of 0.75 x 10 uA less the bias_current error that the block's supply run measured there (-0.70 %). Its lengths come from the emitter's res_high_po resistance, a body of 325 ohm/sq over the length plus 0.247 um and one head of 345.8 ohm/sq. Both halves are the same resistor, so the resistor corner moves the divider's current and source resistance but not its ratio, and the gate follows the supply alone. The divider's source resistance, 31.3 kohm, lies in series with RG where the block has the replica's 1/(gm + gds).

All three run as schematics (`--schematic`) from the configuration that `studies/voltage_bias.tcl setup` writes, build/studies/voltage_bias/study.toml. It includes the locked limits and adds each crossing as a corner of the project's own with the kit's `res` and `cap` keys, named CORNER_rRES_cCAP. The decks are the sign-off's twotone and supply decks with two lines added after the first operating point, which print the gate's DC (gate_dc_v), and the supply deck also prints the gate's mean over the window of its current with the LO applied (gate_lo_v). The study stops when any point lacks a figure, so a failed run or crossing is never left out. At the crossings the twotone post script cannot make its prediction, because no coefficient table is named after a crossing, and prints why. The study does not use the prediction, and the gain, IIP3, slopes and gate voltages of every crossing were measured.

#### 5.2.2 One operating point at tt

With the LO applied the block's gate sits 0.9 mV above its DC without it. The replica's VSS terminal shares the VSS wiring of the reduced netlist with the pair, and the LO raises the block's supply current from 0.32 to 0.45 mA. In a copy of the tt supply run with the terminal's mean added, it sat 2.9 mV above the VSS pin with the LO applied, and the gate rises with it. A first tt run with VGATE at the DC without the LO (0.6292 V) gave the same gain and IIP3 as the block (-0.04 dB and +0.03 dB) but 1.10 % less current once the bias branch was added, past the 1 % check. VGATE is therefore set to the block's gate with the LO applied, which `studies/voltage_bias.tcl tt` takes from the block's own tt run before it writes both variants.

The ideal source draws no current, so the fixed bias's current is taken with the block's bias branch at tt (7.447 uA) added at every point. Table 5.3 gives the check at tt, which holds without a resistor for the replica's source resistance. The divider's gate at tt is compared with its design value as a second simulation of the resistor formula.

Table 5.3: fixed bias against the block at tt

| figure | fixed bias less block | limit |
|--------|-----------------------|-------|
| gain | +0.006 dB | 0.3 dB |
| IIP3 | -0.141 dB | 0.5 dB |
| current, bias branch added | +0.227 % | 1 % |
| divider's gate DC against its design value | +0.02 mV | 1 mV |

The fixed bias's gate DC reads 0.6301 V at every point from both decks, within 0.1 mV, which the report checks.

#### 5.2.3 Results

The figures below come from the steps of `make study-bias` (setup, tt, runs and report) with JOBS=2 on two cores (`taskset -c 0,1`). The tt and runs steps ran from the working tree of commit aec41a5, which then still held an unused option for a series resistor beside VGATE, and the report ran at commit 7246917 (build/studies/voltage_bias.txt). Table 5.4 gives the least and greatest of each figure over the 11 corners and their 44 crossings at 1.0 V, with the point of each. An IIP3 is counted only where the IM3 slope of the same run lies within 2.7 to 3.3, and the table gives how many points that leaves.

Table 5.4: spread over the corners and crossings at 1.0 V

| bias | figure | least | at | greatest | at | spread |
|------|--------|-------|----|----------|----|--------|
| mirror (block) | gain (dB) | 10.47 | ss_hot_rlow_clow | 16.87 | ff_cold_rhigh_chigh | 6.40 |
| mirror (block) | IIP3 (dBm), 49 of 55 points | -2.31 | ff_cold_rhigh_chigh | 5.27 | ss_hot_rlow_clow | 7.58 |
| mirror (block) | IM3 slope | 3.06 | fs_hot | 3.41 | sf_hot_rlow_clow | 0.35 |
| mirror (block) | current (mA) | 0.4174 | sf_hot_rhigh_chigh | 0.5064 | fs_cold_rlow_clow | 0.0890 |
| mirror (block) | gate DC (V) | 0.5597 | sf_hot_rhigh_chigh | 0.7086 | fs_cold_rlow_chigh | 0.1488 |
| mirror (block) | gate with the LO (V) | 0.5605 | sf_hot_rhigh_chigh | 0.7098 | fs_cold_rlow_clow | 0.1493 |
| fixed voltage | gain (dB) | -9.90 | sf_hot_rhigh_clow | 15.83 | sf_cold_rhigh_chigh | 25.73 |
| fixed voltage | IIP3 (dBm), 44 of 55 points | -4.62 | ss_hot_rhigh_chigh | 8.23 | ff_cold_rlow_clow | 12.85 |
| fixed voltage | IM3 slope | 1.37 | sf_hot_rlow_clow | 3.09 | ss_hot_rhigh_chigh | 1.72 |
| fixed voltage | current (mA) | 0.1100 | fs_cold_rlow_clow | 0.8755 | sf_hot_rlow_chigh | 0.7655 |
| fixed voltage | gate DC (V) | 0.6301 | tt | 0.6301 | tt | 0.0000 |
| fixed voltage | gate with the LO (V) | 0.6302 | sf_hot_rhigh_chigh | 0.6306 | ff_hot | 0.0004 |
| divider from VDD | gain (dB) | -9.97 | sf_hot_rhigh_clow | 15.85 | sf_cold_rhigh_chigh | 25.81 |
| divider from VDD | IIP3 (dBm), 26 of 55 points | -4.68 | ss_hot_rhigh_chigh | 6.31 | ff_cold_rlow_clow | 10.98 |
| divider from VDD | IM3 slope | 0.71 | sf_hot_rlow_clow | 3.51 | ff_cold_rhigh_chigh | 2.80 |
| divider from VDD | current (mA) | 0.1096 | fs_cold_rhigh_chigh | 0.8796 | sf_hot_rlow_clow | 0.7700 |
| divider from VDD | gate DC (V) | 0.6300 | ss_cold_rlow_chigh | 0.6302 | ff_hot_rhigh_chigh | 0.0001 |
| divider from VDD | gate with the LO (V) | 0.6299 | sf_cold_rhigh_chigh | 0.6341 | ff_hot_rlow_clow | 0.0042 |

The mirror holds the gain within 6.4 dB and the current within 0.089 mA over all 55 points. The crossings add 2.4 dB of that gain spread, because at the corners alone the block's gain spans 11.89 to 15.89 dB and its current 0.422 to 0.499 mA. With the gate held at one voltage the pair's current follows the threshold, from 0.110 mA at fs_cold to 0.876 mA at sf_hot, so the gain spans 25.7 dB. At the hot corners the drain falls into the triode region, the gain collapses to -9.9 dB and the IM3 slope leaves 2.7 to 3.3. The divider behaves like the fixed source at 1.0 V, because its ratio does not move with the resistor corner. Its source resistance is its one difference from the fixed source at tt, where its IIP3 lies 0.56 dB below the block's (1.09 against 1.65 dBm), and its IM3 slope leaves 2.7 to 3.3 at 29 of the 55 points against 11 for the fixed source.

Table 5.5 gives the same figures at the extreme corners at 0.9 V and 1.1 V.

Table 5.5: range over the 10 extreme corners at 0.9 V and 1.1 V

| bias | supply | gain (dB) | IIP3 (dBm) | current (mA) | gate DC (V) |
|------|--------|-----------|------------|--------------|-------------|
| mirror (block) | 0.9 V | 11.62 to 15.55 | -1.49 to 2.49 (10 of 10) | 0.4118 to 0.4821 | 0.5594 to 0.7079 |
| mirror (block) | 1.1 V | 12.11 to 16.14 | 0.49 to 4.11 (9 of 10) | 0.4321 to 0.5132 | 0.5600 to 0.7088 |
| fixed voltage | 0.9 V | -9.46 to 14.46 | -4.04 to 6.61 (8 of 10) | 0.1079 to 0.7038 | 0.6301 to 0.6301 |
| fixed voltage | 1.1 V | -3.56 to 14.81 | -5.42 to 6.86 (8 of 10) | 0.1129 to 0.8433 | 0.6301 to 0.6301 |
| divider from VDD | 0.9 V | -5.46 to 12.13 | -5.03 to 6.43 (7 of 10) | 0.0341 to 0.4511 | 0.5671 to 0.5671 |
| divider from VDD | 1.1 V | -23.29 to 16.43 | -2.37 to 4.10 (7 of 10) | 0.3854 to 0.8880 | 0.6931 to 0.6932 |

The divider's gate follows the supply, 0.5671 V at 0.9 V and 0.6932 V at 1.1 V, so it adds a supply sensitivity that neither the mirror nor the fixed source has. At 1.1 V the divider's gain falls to -23.3 dB at sf_hot.

Table 5.6 counts the points at which each bias misses a row of the specification (gain, iip3, if_slope, im3_slope and current), and Table 5.7 names them by transistor corner. The if_slope row holds everywhere.

Table 5.6: rows of the specification missed

| bias | row | points missed at 1.0 V | points missed at 0.9 and 1.1 V | worst | at |
|------|-----|------|------|-------|----|
| mirror (block) | im3_slope | 6 of 55 | 1 of 20 | 3.410 | sf_hot_rlow_clow |
| fixed voltage | current | 4 of 55 | 2 of 20 | 0.876 | sf_hot_rlow_chigh |
| fixed voltage | gain | 22 of 55 | 9 of 20 | -9.900 | sf_hot_rhigh_clow |
| fixed voltage | iip3 | 11 of 55 | 5 of 20 | -12.673 | ff_hot_rlow_chigh |
| fixed voltage | im3_slope | 11 of 55 | 4 of 20 | 1.365 | sf_hot_rlow_clow |
| divider from VDD | current | 4 of 55 | 6 of 20 | 0.888 | sf_cold at 1.1 V |
| divider from VDD | gain | 22 of 55 | 13 of 20 | -23.285 | sf_hot at 1.1 V |
| divider from VDD | iip3 | 10 of 55 | 4 of 20 | -12.318 | tt_hot_rhigh_clow |
| divider from VDD | im3_slope | 29 of 55 | 6 of 20 | 0.053 | sf_cold at 1.1 V |

Table 5.7: where each row is missed

| bias | row | where |
|------|-----|-------|
| mirror (block) | im3_slope | 1 of the 4 crossings of tt; 1 of the 4 crossings of tt_hot; 2 of the 4 crossings of ff_hot; sf_hot at 1.1 V and 2 of its 4 crossings |
| fixed voltage | current | ff_hot at 1.1 V and 2 of its 4 crossings; sf_hot at 1.1 V and 2 of its 4 crossings |
| fixed voltage | gain | 1 of the 4 crossings of tt_cold; tt_hot at 0.9 V and 2 of its 4 crossings; ss_cold at 0.9, 1.0, 1.1 V and 3 of its 4 crossings; ff_hot at 0.9, 1.0, 1.1 V and 4 of its 4 crossings; sf_hot at 0.9, 1.0, 1.1 V and 4 of its 4 crossings; fs_cold at 0.9, 1.0, 1.1 V and 4 of its 4 crossings |
| fixed voltage | iip3 | tt_hot at 0.9, 1.0, 1.1 V and 2 of its 4 crossings; ff_hot at 0.9, 1.0, 1.1 V and 4 of its 4 crossings; sf_hot at 1.0, 1.1 V and 2 of its 4 crossings |
| fixed voltage | im3_slope | tt_hot at 0.9, 1.0 V and 2 of its 4 crossings; ff_hot at 0.9, 1.0, 1.1 V and 4 of its 4 crossings; sf_hot at 1.0, 1.1 V and 2 of its 4 crossings |
| divider from VDD | current | tt_hot at 1.1 V; ss_hot at 1.1 V; ff_hot at 1.1 V and 2 of its 4 crossings; sf_cold at 1.1 V; sf_hot at 1.1 V and 2 of its 4 crossings; fs_hot at 1.1 V |
| divider from VDD | gain | tt_cold at 0.9 V and 1 of its 4 crossings; tt_hot at 1.1 V and 2 of its 4 crossings; ss_cold at 0.9, 1.0 V and 3 of its 4 crossings; ss_hot at 0.9, 1.1 V; ff_cold at 0.9 V; ff_hot at 1.0, 1.1 V and 4 of its 4 crossings; sf_cold at 0.9, 1.1 V; sf_hot at 1.0, 1.1 V and 4 of its 4 crossings; fs_cold at 0.9, 1.0 V and 4 of its 4 crossings; fs_hot at 0.9, 1.1 V |
| divider from VDD | iip3 | tt_hot at 1.0 V and 2 of its 4 crossings; ff_cold at 1.1 V; ff_hot at 1.0 V and 4 of its 4 crossings; sf_cold at 1.1 V; 2 of the 4 crossings of sf_hot; fs_cold at 0.9 V; fs_hot at 1.1 V |
| divider from VDD | im3_slope | 2 of the 4 crossings of tt; tt_cold at 1.0 V and 4 of its 4 crossings; tt_hot at 1.0 V and 2 of its 4 crossings; ss_cold at 1.0 V and 2 of its 4 crossings; ss_hot at 0.9 V; ff_cold at 1.1 V and 2 of its 4 crossings; ff_hot at 0.9, 1.0 V and 4 of its 4 crossings; sf_cold at 1.1 V and 3 of its 4 crossings; sf_hot at 1.0 V and 3 of its 4 crossings; 2 of the 4 crossings of fs_cold; fs_hot at 0.9, 1.1 V |

Figure 5.2 plots gain, IIP3 and current at each corner under the three biases, from the same run. Each whisker spans the corner's four crossings, and a ring marks an IIP3 whose IM3 slope lies outside 2.7 to 3.3.

![Gain, IIP3 and current under three gate biases](figures/studies/voltage_bias.svg)

#### 5.2.4 The block at the crossings

The committed block itself misses the im3_slope row at six crossings with the resistors low (3.31 to 3.41, worst at sf_hot_rlow_clow) and at sf_hot at 1.1 V (3.305). Its gain, IIP3, IF slope and current hold at every point of the study. These crossings are not in the sign-off, whose passives stay typical, and the crossing sweep of "finebias architecture", section 3, is where they are to be judged and listed.

## 6. Low-voltage operation

The block is one design for both supplies. Every binding row is signed off at 1.0 V, and the stretch rows gain_0v6 and iref_compliance_0v6 are judged at 0.6 V ("finebias architecture", section 10). At 0.6 V the pair's gate cannot rise above the supply less the mirror output device's drop, so every figure below follows from how far each corner's replica VGS at 1.0 V lies above that ceiling.

### 6.1 Low-supply testbench

benches/lowv.sp runs the block as the supply testbench does, with the LO applied and the RF terminated. One operating point at 1.0 V and one at the corner's supply give the replica's VGS (VB), the pair's gate, and the mirror's output current with the mirror alone held at the block's own VB, which is also the replica's current, since RG carries no DC. The transient then records both drains and the IREF pin over 139 LO periods after the settling time. benches/lowv.tcl prints the figures below and flags each mechanism past its threshold.

| figure | meaning | threshold of its mechanism |
|--------|---------|----------------------------|
| v_iref | mean IREF pin over the window | reference, below 0.15 V (the iref_compliance rows) |
| mirror_ua, mirror_1v0_ua, mirror_fraction | replica current at the supply and at 1.0 V, and their ratio | mirror, a ratio below 0.90 |
| replica_vgs, replica_vgs_1v0, vgs, vgs_1v0 | VB and the pair's gate at the supply and at 1.0 V | |
| drain_dc, drain_min | mean of both drains over the window, and their least sample | drain, below 0.10 V (the coefficient tables' lowest drain voltage) |

The gain is taken to be limited by the drain where the drain is flagged, and otherwise by the mirror where that is flagged. The reference alone moves only the IREF pin, because the testbench's ideal source holds 10 uA in the reference even with the pin below ground. signoff/lowv.toml carries the twotone, supply and lowv benches with the locked rows alone, so that `signoff sim signoff/lowv.toml twotone --at vdd=0.6` runs each corner once rather than once for every condition of the model rows.

tests/lowv.test holds each threshold with a case just inside and just past it, the least drain in both orders of two corners, and missing or garbled files and figures. Case lowv-17 reads the least drain sample of the base block's tt run at 0.6 V from a cut of its window and holds it to 0.39006 V, read by hand with awk over the whole window. The drains' mean there is 0.4135 V and their highest sample 0.4392 V, so the LO swings them by about 25 mV either way.

### 6.2 What limits the block at 0.6 V

The table below gives the block at its branch base (commit 3e8ed55, with the weak tie from the met5 band to the pair's sources) at 0.6 V. The gain comes from `signoff sim signoff/mixer.toml twotone --at vdd=0.6 -j 3`, the other figures from `signoff sim signoff/mixer.toml lowv --at vdd=0.6 -j 3`, both with the testbench of commit 5c8f73a.

| corner | gain (dB) | IREF pin (V) | replica current, 0.6 V / 1.0 V (uA) | replica VGS, 0.6 V / 1.0 V (V) | drain DC / minimum (V) | mechanisms past threshold | gain limited by |
|--------|-----------|--------------|------------------------------------|--------------------------------|------------------------|---------------------------|-----------------|
| tt | 8.24 | 0.071 | 2.60 / 7.45 | 0.578 / 0.629 | 0.414 / 0.390 | reference, mirror | mirror |
| tt_cold | 4.99 | -0.050 | 0.90 / 7.38 | 0.594 / 0.677 | 0.517 / 0.496 | reference, mirror | mirror |
| tt_hot | 8.46 | 0.172 | 4.09 / 7.49 | 0.556 / 0.591 | 0.336 / 0.311 | mirror | mirror |
| ss_cold | 2.27 | -0.129 | 0.60 / 7.34 | 0.596 / 0.694 | 0.543 / 0.520 | reference, mirror | mirror |
| ss_hot | 7.56 | 0.092 | 3.51 / 7.46 | 0.565 / 0.608 | 0.371 / 0.345 | reference, mirror | mirror |
| ff_cold | 7.32 | 0.030 | 1.29 / 7.42 | 0.591 / 0.661 | 0.485 / 0.465 | reference, mirror | mirror |
| ff_hot | 9.16 | 0.251 | 4.65 / 7.53 | 0.546 / 0.574 | 0.303 / 0.280 | mirror | mirror |
| sf_cold | 9.00 | -0.182 | 1.81 / 7.34 | 0.588 / 0.646 | 0.450 / 0.430 | reference, mirror | mirror |
| sf_hot | 9.53 | 0.040 | 5.27 / 7.46 | 0.539 / 0.560 | 0.273 / 0.250 | reference, mirror | mirror |
| fs_cold | -0.18 | 0.087 | 0.40 / 7.41 | 0.597 / 0.709 | 0.559 / 0.536 | reference, mirror | mirror |
| fs_hot | 6.70 | 0.308 | 2.93 / 7.54 | 0.569 / 0.623 | 0.402 / 0.376 | mirror | mirror |

The starved mirror limits the gain at every corner. The replica's VGS at 1.0 V lies 0.56 to 0.71 V above VSS, and at 0.6 V the output device of the mirror would need its source-drain voltage below zero to reach it. The output device therefore falls into triode, 3 to 61 mV from the supply, and the replica settles at 5 to 71 % of its current at 1.0 V. The pair follows the replica, so its gain falls with it, worst where VGS at 1.0 V is highest (fs_cold, 0.709 V, 5 % of the current, -0.18 dB). The drains never approach the 0.10 V floor, because the pair carries so little current: their least sample over the LO cycle is 0.250 V at sf_hot. The reference misses the 0.15 V pin at 8 corners. With the bench's ideal source it still carries its 10 uA, so it costs the gain nothing there, but a real sink would lose its compliance. At 0.9 V the pin reads 0.114 V at sf_cold and 0.382 V at fs_cold (`signoff sim signoff/mixer.toml supply --corner C --at vdd=0.9`).

No bias from a pfet mirror can put the pair's gate above the supply, so the gain at 0.6 V is bounded by the pair's current at a VGS of about 0.59 V. In the cold that is 5 to 25 % of the current at 1.0 V, and a gain of 10 dB there needs either a lower pair threshold (a forward-biased p-well, with the replica in a well of its own so that the 1.0 V bias still tracks) or a wider pair at a lower current density.

### 6.3 Attempts

Each attempt changes design/mixer.tcl alone, so the layout scripts draw it. 0.6 V figures are from the reduced RC netlist at every corner, 1.0 V figures from `signoff run signoff/mixer.toml --only spec -j 3`, and the layout checks from `signoff run signoff/mixer.toml --only drc,lvs,pex,lef` and `$PYTHON_EXE layout/check_rules.py`. The base at 1.0 V was not run again on this branch, so section 3 (commit 49bb9d5) stands for it. The base's sign-off also misses model_current_run by up to 6.7 % at some corners, because of the weak tie named above.

#### 6.3.1 Attempt 1: shorter and wider reference mirror

The reference's source-gate voltage sets the IREF pin, and the output device's saturation voltage sets how close to the supply the replica's gate can rise. Both fall with a larger W/L. An operating point of single diodes at sf, -40 C and 0.9 V put the pin at 0.119 V for 32 fingers at 6 um, 0.174 V at 2 um and 0.194 V for 48 fingers at 2 um, so the mirror was redrawn at L = 2 um with 48 reference and 36 output fingers (bias_ratio 0.75 as before). A shorter mirror matches less well, and the mirror row allows 1 % of sigma.

The change was built through layout on the branch low-voltage at commit d4eef73, which is not merged (drc, lvs, pex and lef pass on both cells, and the rule check finds no ring or well missing and 0 um between the centroids). The table below gives it at 0.6 V, from `signoff sim signoff/lowv.toml twotone --at vdd=0.6 -j 3` and `signoff sim signoff/mixer.toml lowv --at vdd=0.6 -j 3` on the same tree.

| corner | gain (dB) | IREF pin (V) | replica current, 0.6 V / 1.0 V (uA) | replica VGS, 0.6 V / 1.0 V (V) | drain DC / minimum (V) | gain limited by |
|--------|-----------|--------------|------------------------------------|--------------------------------|------------------------|-----------------|
| tt | 8.90 | 0.166 | 2.74 / 7.42 | 0.580 / 0.628 | 0.404 / 0.380 | mirror |
| tt_cold | 5.46 | 0.030 | 0.91 / 7.11 | 0.595 / 0.675 | 0.515 / 0.494 | mirror |
| tt_hot | 9.14 | 0.277 | 4.39 / 7.62 | 0.560 / 0.591 | 0.319 / 0.294 | mirror |
| ss_cold | 2.66 | -0.053 | 0.60 / 6.95 | 0.597 / 0.691 | 0.542 / 0.519 | mirror |
| ss_hot | 8.21 | 0.194 | 3.72 / 7.48 | 0.568 / 0.608 | 0.358 / 0.332 | mirror |
| ff_cold | 7.89 | 0.112 | 1.33 / 7.27 | 0.592 / 0.659 | 0.480 / 0.461 | mirror |
| ff_hot | 9.84 | 0.359 | 5.04 / 7.78 | 0.550 / 0.575 | 0.281 / 0.257 | mirror |
| sf_cold | 9.48 | -0.107 | 1.82 / 6.94 | 0.589 / 0.643 | 0.446 / 0.427 | mirror |
| sf_hot | 9.996 | 0.139 | 5.41 / 7.48 | 0.540 / 0.559 | 0.264 / 0.240 | mirror |
| fs_cold | 0.22 | 0.172 | 0.41 / 7.28 | 0.598 / 0.707 | 0.558 / 0.535 | mirror |
| fs_hot | 7.55 | 0.418 | 3.22 / 7.88 | 0.574 / 0.624 | 0.385 / 0.358 | mirror |

The gain rises by 0.4 to 0.9 dB at every corner, from 0.22 dB (fs_cold) to 9.996 dB (sf_hot), and still misses 10 dB at all 11. The IREF pin rises by 75 to 110 mV, to -0.107 V at worst (sf_cold), and misses 0.15 V at 5 corners against 8. At 0.9 V the pin reads 0.190 V at sf_cold and 0.468 V at fs_cold (`signoff sim signoff/mixer.toml supply --corner C --at vdd=0.9`), so the case of section 10 of "finebias architecture" is mended.

The binding rows at 1.0 V hold, and the table below compares them with section 3. The mirror's sigma and the bias current give up most of their margin, because the shorter output device sees its own source-drain voltage (0.36 V at sf_cold) against the diode's.

| row | limit | attempt 1 | corner | section 3 |
|-----|-------|-----------|--------|-----------|
| gain | >= 10 dB | 12.28 dB | ss_hot | 12.41 dB |
| iip3 | >= -5 dBm | -0.46 dBm | fs_cold | -0.65 dBm |
| if_slope | 0.9 to 1.1 | 0.988 | ff_cold | 0.988 |
| im3_slope | 2.7 to 3.3 | 3.20 | sf_hot | 3.12 |
| current | <= 0.8 mA | 0.492 mA | fs_cold | 0.505 mA |
| bias_current | within +/- 10 % | -7.41 % | sf_cold | -2.18 % |
| mirror | <= 1 % | 0.951 % | tt at -40 C | 0.52 % |
| offset | within +/- 30 mV | 19.29 mV | tt at -40 C | 20.8 mV |
| gain_prediction | within +/- 1.5 dB | +0.63 dB | fs_cold | -0.25 dB |
| im3_prediction | within +/- 3 dB | -0.97 dB | ss_hot | -1.92 dB |
| iref_compliance | >= 0.15 V | 0.290 V | sf_cold | 0.219 V |
| IREF pin at 0.9 V | >= 0.15 V | 0.190 V | sf_cold | 0.114 V (base, above) |

The same run misses model_current_run (6.37 % at fs_cold), model_current_run_strong_rf (5.01 %) and model_current_run_mid_temp (5.47 % at 0 C), as the base does because of the weak supply tie, and meets every other row. The stretch noise_figure reads 19.03 dB at ss_hot.

#### 6.3.2 Attempt 2: wider pair at a lower current density

With the gate held near the supply, the pair's current at 0.6 V grows with its width, while at 1.0 V the mirror sets it. On top of attempt 1 the pair was widened to 28 fingers and the output device cut to 28 fingers (bias_ratio 0.5833), so each pair device carries 163 uA at 1.0 V against 150 uA, at 0.58 rather than 0.75 uA per um. The attempt was run on the schematic only (`tclsh studies/variant.tcl lowv_a2 pair_fingers 28 mirror_out_fingers 28 bias_ratio 0.583333`, then `signoff sim studies/variant.toml twotone --schematic -D variant=lowv_a2 --at vdd=V -j 3`), beside attempt 1 run the same way, and was not built through layout or signed off for lack of time. The table below compares the two.

| supply | figure | attempt 1, schematic | attempt 2, schematic |
|--------|--------|----------------------|----------------------|
| 0.6 V | gain, worst and best | 1.01 dB (fs_cold), 10.88 dB (sf_hot) | 2.57 dB (fs_cold), 11.57 dB (sf_cold) |
| 0.6 V | corners below 10 dB | 7 of 11 | 5 of 11 |
| 1.0 V | gain, worst | 13.26 dB (ss_hot) | 13.43 dB (ss_hot) |
| 1.0 V | iip3, worst | -0.98 dBm (fs_cold) | -1.56 dBm (ff_cold) |
| 1.0 V | im3_slope, range | 3.02 to 3.12 | 3.08 to 3.27 (sf_hot) |

The schematic reads about 0.9 dB above the reduced RC netlist at 0.6 V (attempt 1 at every corner), so on the layout attempt 2 would reach about 1.7 to 10.7 dB, with 10 dB at about four corners. At 1.0 V the IM3 slope at sf_hot comes within 0.03 of its limit, so the lower density would trade the im3_slope row's margin for the gain at hot corners. The IREF pin is that of attempt 1.

#### 6.3.3 Attempt 3: the sizer with the 0.6 V corners

The sizer's objective judges 1.0 V only, and its coefficient tables stop at a drain voltage of 0.10 V and a VGS of 0.40 V, which the 0.6 V bias reaches. This attempt was not started. It needs tables that reach the 0.6 V drain level and a `make size` run, which does not fit one session.

### 6.4 Committed design

The base design stays committed, and attempt 1 is recorded here but not merged. Attempt 1 keeps every binding row in the sign-off, but it does so with a mirror sigma of 0.951 % from 30 samples at -40 C against the 1 % limit and a bias current of -7.41 % against 10 %, where the base leaves 0.52 % and -2.18 %. The 300-sample mismatch study (`make mc`, doc/mismatch.md) was not run on the shorter mirror, and a 5 % margin from 30 samples does not show that the row holds. Its gains at 0.6 V are still below 10 dB at every corner. The IREF pin at 0.9 V at sf_cold therefore stays at the base's figure and on the pending list (finebias:crossing:sf_cold_0v9). Neither stretch row is met, and the pending list quotes the base's figures from the sign-off. Reaching 10 dB in the cold at 0.6 V needs a change to the pair's threshold rather than to the mirror, as section 6.2 shows.
