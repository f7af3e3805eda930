# Design review table

## 1. Findings and their cover

Each finding of the project's design review is listed below with the test, run or row that covers it in this release, or with the part that will cover it while it is open. Rows are judged by `signoff run signoff/mixer.toml`, and unit tests run with `tclsh tests/all.tcl`.

| finding | subject | cover | state |
|---------|---------|-------|-------|
| DR-1 | fourth-order series diverges at the specified LO | pumped mode of the Volterra engine, with a 0.3 V LO unit case against a transient | open (Volterra engine) |
| DR-2 | halved mirror output cannot fail the current row | row bias_current on `supply.ibias_error_pct` at all 11 corners; faults mirror_half_width_gain (spec:gain) and mirror_half_width_bias (spec:bias_current); test second-2 holds the supply bench's literal mirror ratio to the committed design | covered |
| DR-3 | offset outside the sizer's objective | sizer margin on pair and load offset, and the offset row on the mismatch bench | open (sizer, mismatch bench) |
| DR-4 | Monte Carlo at the typical corner only | rows mirror and offset carry `at = {temp = [-40, 27, 85]}` in the locked limits; the mismatch bench that feeds them is not built | open (mismatch bench) |
| DR-5 | extraction at unit width | `finebias extract` simulates one finger at finger_width of design/ranges.tcl with half a diffusion strip on each side (the AS, AD, PS and PD that Magic extracts); tests extract-10 (geometry in the table's comment line at 10 um and 1 um) and extract-11 (a 10 um finger carries over 15 % more current per micron than a 1 um finger at tt) | covered |
| DR-6 | LO on the shared gate in the half circuit | gate held at zero for odd-LO products, checked against an .ac run of the full circuit | open (Volterra engine) |
| DR-7 | design/mixer.tcl both input and output | design/ranges.tcl holds fixed choices and design/mixer.tcl the sizes; CI emits from the committed file and the fault build is `bin/finebias emit && make layout`; tests emit-1 to emit-8 | covered for the emitter; the sizer part is open |
| DR-8 | IM3 null between corners | rows if_slope and im3_slope at all 11 corners on the extracted netlist in the twotone bench | covered by the rows; docs/design.md section 4.1 gives the density that keeps every corner on one side of the null |
| DR-9 | sign-off time on 2 cores | maximum step equal to the 2^15-point grid, settling from the slowest bias time constant, both RF levels in one run; docs/ci-budget.md | covered |
| DR-10 | noise row filling the budget and memory | 4 us noise record with pooled bins, saving IFP and IFN only | open (noise bench) |
| DR-11 | coefficients extracted 33 times a pass | `make coeffs`, part of `make build`, extracts each corner once into build/coeffs, one ngspice run a corner and one folded pseudo-inverse for every point; tests extract-2 (the pseudo-inverse) and extract-6 (one table from one run) | covered for the extractor; reading the tables from benches and fault copies is open (Volterra engine) |
| DR-12 | non-coherent FFT aliasing the LO onto the IF | benches/fft.tcl takes single-bin DFTs on a whole window of 2^15 points and rejects any other window; tests fft-1, fft-2 (strong 1.39 GHz LO), fft-4 to fft-8 (bad windows) and second-1 (ngspice's own fft of the same run) | covered |
| DR-13 | slips in the printed Y matrix | matrix derived from the nodal equations, checked against .ac | open (Volterra engine) |
| DR-14 | signed figures against a lone maximum | the locked limits carry both bounds for offset, bias-current error and both prediction errors; `ibias_error_pct` is printed signed; tests iip3-8 and iip3-9 keep signs through the post script | covered |
