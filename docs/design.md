# Mixer block design notes

## 1. Circuit

The block is a single-balanced mixer of two nfets M1 and M2 (sky130_fd_pr__nfet_01v8) whose gates share the RF input through the MIM capacitor CIN. Each device sits in an isolated p-well inside its own deep n-well, and the LO drives the p-well, so the body modulates the transconductance and the drains carry the IF. The gate bias comes from the replica diode MB through RG, and MB is fed by the pfet mirror of `mixer_bias` from the 10 uA reference drawn out of IREF. RW holds each p-well at VSS, and RL loads each drain. All sizes live in design/mixer.tcl and the netlists and layouts are built from it.

## 2. Sizes

The table below lists the committed sizes. Finger widths come from design/ranges.tcl.

| device | model | size |
|--------|-------|------|
| M1, M2 | nfet_01v8 | 14 fingers of 10 um, L = 0.35 um |
| MB | nfet_01v8 | 1 finger of 10 um, L = 0.35 um |
| XMR (reference) | pfet_01v8_lvt | 8 fingers of 10 um, L = 2 um |
| XMO (output) | pfet_01v8_lvt | 12 fingers of 10 um, L = 2 um (mirror ratio 1.5) |
| RL | res_high_po_1p41 | L = 6.6 um, about 1.8 kohm |
| RG | res_high_po_0p35 | L = 20 um, about 19.5 kohm |
| RW | res_high_po_0p69 | L = 1 um, about 1.0 kohm |
| CIN | cap_mim_m3_1 | 30 um by 30 um, about 1.8 pF |

Each pair device therefore runs at 14 x 1.5 x 10 uA = 0.21 mA with the LO off, a density of 1.5 uA per um of width.

## 3. Measured performance

The figures below are the worst over the 11 corners of the specification, on the netlists that Magic extracts from the layout, from `signoff run signoff/mixer.toml -j 6` (verdict SIGNOFF OPEN, with only the rows of unbuilt parts open).

| row | worst | corner | limit |
|-----|-------|--------|-------|
| gain | 12.15 dB | ss_hot | >= 10 dB |
| iip3 | -1.92 dBm | ff_cold | >= -5 dBm |
| if_slope | 0.975 to 0.986 | ff_cold, ss_hot | 0.9 to 1.1 |
| im3_slope | 3.04 to 3.14 | ss_cold, sf_hot | 2.7 to 3.3 |
| current | 0.636 mA | ff_cold | <= 0.8 mA |
| bias_current | -6.2 % | ss_cold | within +/- 10 % |
| iref_compliance (project row) | 0.200 V | sf_cold | >= 0.15 V |

The stretch rows at 0.6 V miss (gain_0v6 from -3.2 to 8.9 dB, and the IREF pin down to -0.20 V), and the rows mirror, offset, gain_prediction and im3_prediction wait for the mismatch bench and the Volterra engine.

## 4. Design choices

### 4.1 Pair length and current density

The pair is drawn at L = 0.35 um rather than the 0.15 um first proposed. With the replica bias the current is held, and at 0.15 um the conversion gain at ff_hot fell to about 9.4 dB, while 0.35 um gave 12.6 dB with the same loads. These two figures come from plain ngspice schematic decks run while sizing, with ideal loads and no well junction, which are not kept in the repository. The longer device also halves the offset from threshold mismatch for the same width.

The IM3 mixing coefficient changes sign near moderate inversion, and its null lies between the cold and hot corners at about 1 uA per um. Near the null the fifth-order term lifts the IM3 slope at the hot corners. At commit 96fbcef (20 fingers, mirror ratio 1.0) `signoff run signoff/mixer.toml` gave im3_slope up to 3.35 at ss_hot on the extracted netlists, so the density was raised to 1.5 uA per um (14 fingers, ratio 1.5), which keeps every corner on the same side of the null at the cost of about 2 dB of IIP3 at the hot corners.

### 4.2 Well resistors

The positive LO peaks rectify slightly in the body junctions, so the p-well's DC level settles with RW and the bench's 100 pF coupling capacitor. With RW near 20 kohm that time constant is about 2 us, and in a plain ngspice schematic deck at fs_cold, run while sizing and not kept, the supply current still fell from 0.63 to 0.48 mA between the first and the third microsecond. RW of about 1 kohm brings the time constant to 100 ns and costs a few percent of LO swing at the well. The settling time of the testbenches is five times the larger of RG with CIN and RW with the coupling capacitor (498 ns), written by `finebias emit` to build/emit/timing.spice.

### 4.3 Reference mirror

IREF is the drain of the reference diode, so the pin sits at VDD minus VSG and a real current sink needs headroom above VSS. The kit's standard pfet_01v8 would put the pin below ground in the cold, so the mirror uses pfet_01v8_lvt (section 1 of doc/design_review.rst).

### 4.4 Well junction in the testbenches

Magic does not extract the p-well to deep n-well junction, so each testbench adds it from the drawn well (168.6 um^2 and 52.0 um a well, from build/layout/wells.spice). The kit's diode model carries a series resistance of 9e-10 scaled by area, which gives a conductance near 2e11 S. ngspice then rejects time points at the LO peaks and leaves a numerical floor of 1e-5 to 5e-5 V on the IF bins, as large as the lower-level IM3, and its DC current comes out in whole powers of two of microamperes. The testbenches therefore use benches/pw2dn.spice, the same model card without that resistance. tests/pw2dn.test holds its capacitance to the kit model's within 0.01 % from -1.4 to +0.3 V at tt 27 C, ss -40 C and ff 85 C.

### 4.5 RF pin

The RF pin reaches only the bottom plate of CIN, so it has no DC path on chip. The testbenches hold it with a 1 Gohm resistor to ground for the operating point.
