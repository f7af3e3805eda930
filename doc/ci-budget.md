# CI budget

## 1. Measured runs

CI must end within 60 minutes on a 2-core machine. The times below were taken on this machine with the sign-off's own decks, one ngspice thread per run. The rows above the rule line were taken on the netlists that Magic extracts with wiring capacitance only (parasitics "c"), those below it on the RC netlists (parasitics "rc") that the sign-off has used since the cross-quad layout.

| run | netlist | time |
|-----|---------|------|
| twotone at tt, both RF levels (3.0 us of transient at a 30.5 ps maximum step) | extracted | 43.0 s of ngspice and 1.7 s of post script |
| twotone post script with the pumped Volterra prediction (`taskset -c 3 tclsh benches/fft.tcl` on the run folder of tt) | extracted | 3.9 s |
| twotone at tt, the same deck | schematic | 6.1 s |
| supply at tt | extracted | 12.7 s |
| mismatch, one sample at tt 27 C (`taskset -c 7 ngspice -b run.sp` in a copy of its run folder) | extracted | 11.1 s |
| drc, lvs and pex of both cells | layout | 16 s |
| coefficient tables, 11 corners (`taskset -c 0,1 make coeffs JOBS=2`), with the design's passives and nine capacitances | one kit finger | 108 s |
| unit tests (`taskset -c 0,1 tclsh tests/all.tcl`), 87 cases, at commit 1758e21 | | 109 s |
| unit tests (`taskset -c 6,7 tclsh tests/all.tcl`), 174 cases, at commit 752a732 | | 124 s |
| twotone at tt, 1.0 V only (`signoff sim signoff/mixer.toml twotone -D mixer_netlist= -D bias_netlist= --corner tt --at vdd=1.0`) | full RC, 5205 resistors | 18.5 min |
| twotone at tt, 1.0 V only, ngspice alone (`taskset -c 0 ngspice -b run.sp` in a copy of that run folder) | reduced RC of commit 5616521 (269 resistors, 67 devices) | 71 s |
| the same | reduced RC with quick nodes lumped, commit e14128a | 57 s |
| the same | reduced RC with fingers merged (18 devices), commit d2053c7 | 27 s |
| `make rc`: layout, `signoff extract` of both cells and the reduction | | 12 s |
| `$PYTHON_EXE layout/check_rules.py` on both cells | layout | 0.8 s |
| `make lef`: layout and both LEF views (`taskset -c 0 make lef`) | layout | 2.5 s |
| `signoff run signoff/mixer.toml -j 4` on a clean clone of commit d9dd079, `taskset -c 4-7` (spec 260 s, faults 256 s) | reduced RC | 518 s |
| noise at 11 corners, 4.5 us of transient each with a 4 us record (`signoff sim signoff/mixer.toml noise --at vdd=1.0 -j 2`, commit 22c3aee) | reduced RC | 196 s wall, 356 s of CPU, 32 s a corner with the post script |
| noise_check at tt, two 4.5 us records and 17 .noise runs (`signoff sim signoff/mixer.toml noise_check --corner tt --at vdd=1.0`, commit 22c3aee) | reduced RC | 74 s |
| the noise deck cut to 0.75 us at tt with TRRANDOM current sources, against the same sources read from files (`ngspice -b run.sp` in a copy of its run folder) | reduced RC | 22.8 s (54785 time points) against 6.0 s (12265) |
| noise with a 20 us record at tt, one thread (`signoff sim signoff/mixer.toml noise --corner tt --at vdd=1.0 --at noise_records=5`) | reduced RC | 147 s |
| `finebias noise tt` (probe, engine, densities) | one kit element at a time | 15.5 s |
| `make noise JOBS=2` (11 corners and the include) | | 67 s to 91 s (two runs) |
| `tclsh tests/noise.test`, 18 cases | | 13 s |

The extracted two-tone time is the deck of `signoff run signoff/mixer.toml` rerun alone with `taskset -c 5 ngspice -b run.sp` from its run folder (build/signoff/mixer/spec/twotone/tt).

## 2. Runs per CI pass

The table below counts the simulations of one CI pass, with the CPU time of each item in the sign-off of `.ci/run` on a clean clone of commit 4772e10 on two cores (section 3), summed from the times of the run folders' files.

| item | runs per CI pass | CPU time |
|------|------------------|----------|
| twotone with the behavioural model beside the block, both levels in one run, 11 corners | 11 | 659 s for the 24 twotone runs of the spec check |
| gain_0v6, 11 corners (twotone at 0.6 V) | 11 | (in the 24) |
| model rows at tt with the LO 3 dB weaker and the RF 10 dB stronger | 2 | (in the 24) |
| supply, 11 corners, and iref_compliance_0v6 at 0.6 V | 22 | 94 s |
| mismatch, 30 samples at 3 temperatures, 0.6 us transient | 90 | 420 s |
| noise, 4 us record, 11 corners | 11 | 351 s |
| noise_check at tt, two 4 us records and the .noise runs | 1 | 73 s |
| rules, once | 1 | 1 s |
| fault mirror_half_width: gain (twotone) and bias_current (supply), each with an emit and `make rc` | 22 | 554 s and 91 s, builds 38 s each |
| fault lo_bulk_open: gain (twotone on the cut layout's reduced RC netlist) and lvs, each with a build | 11 and 1 | 566 s, builds 58 s and 64 s |
| fault volterra_half: gain_prediction (twotone) | 11 | 555 s |
| fault model_third_half: model_iip3_engine (twotone), with an OpenVAF build | 11 | 568 s |
| faults well_spacing (drc), guard_ring_removed and dnw_floating (rules), each with a layout build | 3 builds, 1 drc, 2 rules runs | builds 50, 49 and 58 s |

## 3. Whole run

`.ci/run` on a clean clone of commit 4772e10 with an empty HOME, limited to two cores with `taskset -c 0,1` and with nothing else running on the machine, took 2211 s (36.8 minutes) of the 60 minutes allowed. The sign-off's spec check took 844 s and its faults check 837 s, drc, lvs, pex and lef 40 s, and the build (netlists, layouts and LEF, RC netlists, 11 coefficient tables, the behavioural model and the noise densities of 11 corners) the unit tests (372 cases, two files at a time) and the datasheet check about 490 s. Its only failure was the datasheet check, because the committed datasheet then came from another run (section 4), and the commit after it changes only the datasheet, the pending list's run names, a test fixture and this file.

The earlier whole runs on two cores are listed below.

| commit | what it added | total | spec check | faults check |
|--------|---------------|-------|------------|--------------|
| 9be12e8 | replica beside the quad | 1028 s | 458 s | 308 s |
| 9ad6b8f | the sized block, 20 pair fingers (the run of the review, with other work on the machine) | 2409 s | 950 s | 833 s |
| 8568527 | prediction mended, LEF, datasheet, behavioural model with its rows and fault; the LO bulk gain entry on the sign-off's own extraction (`taskset -c 6,7`, with the noise bench being built on other cores) | 2848 s | 728 s | 1599 s |
| 4772e10 | noise bench and its check, LO bulk gain entry on the reduced netlist, unit tests two files at a time | 2211 s | 844 s | 837 s |
| d315582 | reduced netlists named after their network (section 4); two runs at once, `taskset -c 0,1` and `taskset -c 2,3`, each on its own clean clone | 1938 s, 1937 s | 764 s, 765 s | 723 s, 726 s |

The growth since 9be12e8 has five causes. The sized pair has 20 fingers a device against 14, so every run of the block is slower (a twotone run takes about 28 s of CPU). The behavioural model runs beside the block in every twotone run and adds about 1.5 s to each, with two more runs at tt for its rows. The fault entries model_third_half and volterra_half each take 11 twotone runs (about 560 s of CPU each). The noise bench adds 11 records and its check (424 s of CPU), and the build adds the model (`make views`, about 90 s on two cores) and the noise densities (`make noise`, about 80 s). The LO bulk fault's gain entry first ran on the sign-off's own extraction of the cut layout with wiring capacitance only, whose 109 separate fingers took 178 s a run, 1954 s for the entry. On the reduced RC netlist of the cut layout it takes 566 s, which brought the faults check from 1599 s down to 837 s. The unit tests now run two files at a time, which about halves their time (3.7 minutes for 353 cases with `tclsh tests/all.tcl` on this machine).

## 4. Repeatability

The datasheet check compares the committed figures with the run's to one unit in the last printed digit, so the sign-off must give the same figures on every clean clone. It did not at first. `.ci/run` on clean clones of commits 4772e10 and f117e91, which differ only in documents and test fixtures, gave different figures at ff_hot and sf_cold (IIP3 2.958 against 2.942 dBm at ff_hot, model_iip3_engine -0.104 against -0.065 dB) and in the last digits of every noise figure, and an earlier run on eight cores at 90e91b9 had differed at tt, tt_cold, tt_hot and ss_cold.

The cause is the extraction. Magic numbers the subnodes of a net afresh at each run and writes the resistors and capacitors in another order: `make build` in a fresh clone of 2fff37a and the build of the f117e91 run gave extracted netlists (build/extracted/mixer.spice) whose diff runs to 1394 lines, with the same devices in the same order and the same elements once each node is named by its net, and two runs of layout/extract_rc.tcl in one clone differed in the same way. The reducer kept the names and the order, and ngspice follows both. ngspice itself repeats: the ff_hot twotone deck of the f117e91 run, run twice more with the sign-off's start-up file, wrote byte-identical windows.

Since d315582 the reducer names every inner node of the reduced netlist after its place in the network and writes the lines in that order, takes the elements in rising value and lumps in rising time constant (Mixer block design notes, section 4.11, step 6). The two differing extractions of the sign-off, and the two of Magic's direct extraction, now reduce to byte-identical netlists; so does the sign-off's extraction with its resistor and capacitor lines shuffled and the subnodes of each net renamed at random (seed 7). The same shuffle of Magic's direct extraction, which only a planted layout fault uses, still reduces to another network (274 resistors against 278), so that path depends on the order of its lines, though not on the differences that Magic made between two runs. Two `.ci/run` at d315582 on their own clean clones at the same time (section 3) gave identical report.json files apart from the times.

The new order moved the figures once. Against the run at 4772e10, IIP3 at sf_hot reads 3.37 against 3.27 dBm and im3_slope 3.125 against 3.091, because lumping in another order leaves femtofarads on other nodes. Every noise figure reads about 0.47 dB higher (19.55 dB at ss_hot), because each noise source now sits beside another element of the same kind and draws another sequence; that is inside the 0.81 dB spread of one record (Mixer block design notes, section 4.16.4).
