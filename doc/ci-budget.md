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

The tables below count the simulations of one CI pass and what they cost. Their columns count different things, and only the CPU columns add up to core-seconds.

- runs: ngspice runs of the item in one pass.
- CPU of one run: user and system time of one run at tt, taken alone on one core with `/usr/bin/time ngspice -b run.sp` in a copy of its run folder from the sign-off of commit 3ab661d, plus the post script where the bench has one (twotone 22.3 s and 5.7 s, supply 5.0 s, noise 31.5 s and about 0.8 s, mismatch 4.7 s, ports 0.2 s). The noise check's figure is that of section 1.
- CPU per pass: runs times the CPU of one run.
- The run folders give only spans: the wall-clock time from each command file (run.log.cmd, build.log.cmd) to the log it names. A span includes the time that a run waits for a core while other runs share the two, so spans of runs that overlap add up to more than the core-seconds of the check. The fault rows of earlier versions of this section were such spans, which is why they added up to 2334 s against the 1674 core-seconds of an 837 s faults check. In the run of commit 3ab661d on seven jobs, for example, the volterra_half entry's own run spans 413 s while the spans of its eleven twotone runs and post scripts add up to 800 s.

| spec item | runs | CPU of one run | CPU per pass |
|-----------|------|----------------|--------------|
| twotone with the model beside the block, 11 corners at 1.0 V | 11 | 28.0 s | 308 s |
| twotone at 0.6 V for gain_0v6, 11 corners | 11 | 28.0 s | 308 s |
| twotone for the model rows at tt: LO 3 dB weaker, RF 10 dB stronger, 0 C and 60 C | 4 | 28.0 s | 112 s |
| supply at 1.0 V and 0.6 V, 11 corners | 22 | 5.0 s | 110 s |
| mismatch, 30 samples at 3 temperatures | 90 | 4.7 s | 423 s |
| noise, 4 us record, 11 corners | 11 | 32.3 s | 355 s |
| noise_check at tt | 1 | 74 s | 74 s |
| ports, 11 corners | 11 | 0.3 s | 3 s |
| total | 161 | | 1693 s |

On two cores the spec items need at least 847 s. The spec check of the clean run at d315582, which had 24 twotone runs and no ports, took 765 s against the 817 s that this count gives for it, so a run alone on one core of this machine reads about 7 % slower than it does inside the sign-off.

| fault entry | simulations | CPU per pass |
|-------------|-------------|--------------|
| mirror_half_width_gain (twotone, with emit and `make rc`) | 11 | 308 s |
| mirror_half_width_bias (supply, with emit and `make rc`) | 11 | 55 s |
| volterra_half (twotone) | 11 | 308 s |
| model_third_half (twotone, with an OpenVAF build) | 11 | 308 s |
| lo_bulk_open_gain (twotone on the cut layout, with a build) | 11 | 308 s |
| lo_bulk_open_lvs, well_spacing, guard_ring_removed, dnw_floating (lvs, drc and rules, each with a layout build) | 4 checks | under 60 s |

The fault entries' simulations need about 1300 s of CPU. Their builds (emit, `make rc`, layout, OpenVAF) were not timed alone, and their spans in the run of 3ab661d were 25 to 73 s each, 380 s in all.

### 2.1 Cost of one corner

A corner added to the sign-off, as a corner of the project's own at 1.0 V, runs twotone at 1.0 V and at 0.6 V, supply at 1.0 V and at 0.6 V, a noise record, ports, the four twotone fault entries (mirror_half_width_gain, lo_bulk_open_gain, volterra_half, model_third_half) and the supply fault entry. That is 2 x 28.0 + 2 x 5.0 + 32.3 + 0.3 + 4 x 28.0 + 5.0 = 216 s of CPU, 108 s or about 1.8 minutes on two cores. A row of its own with `at` at one corner costs one run of its bench, 28 s of CPU for twotone.

### 2.2 Reserve for the second block

The stacked switching pair (signoff/pending, finebias:cell:stacked_pair) is a second block of about the mixer's size, with its own benches and fault entries. At the mixer's cost its sign-off needs about 30 minutes on two cores (the spec and faults checks of section 3) and its build and tests about 14 minutes more. With the 45 minutes or more that CI takes now (section 3), the two would need well over the 60 minutes, so the runs must be made faster before the second block is signed off, without dropping a corner, sample, row, fault entry or level of extraction. The crossings therefore run outside CI (`make crossings`), and only a mended crossing enters the sign-off.

## 3. Whole run

`.ci/run` on a clean clone of commit 4772e10 with an empty HOME, limited to two cores with `taskset -c 0,1` and with nothing else running on the machine, took 2211 s (36.8 minutes) of the 60 minutes allowed. The sign-off's spec check took 844 s and its faults check 837 s, drc, lvs, pex and lef 40 s, and the build (netlists, layouts and LEF, RC netlists, 11 coefficient tables, the behavioural model and the noise densities of 11 corners) the unit tests (372 cases, two files at a time) and the datasheet check about 490 s. Its only failure was the datasheet check, because the committed datasheet then came from another run (section 4), and the commit after it changes only the datasheet, the pending list's run names, a test fixture and this file.

`.ci/run` on a clean clone of commit 5d54024 (hard macro with supply plates, interpolated model with its port and mid-temperature rows, crossings in the decks), with an empty HOME and `taskset -c 0,1`, ran its build and 528 unit tests in about 14 minutes and the sign-off's spec check in 1009 s, against 765 s at d315582: the ports runs, the two mid-temperature model rows and the passives' probe in every twotone run add to it. The faults check was still running when this was written, so the whole run's time is not given here; at about the faults check of d315582 (725 s) it would be about 46 minutes of the 60.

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
