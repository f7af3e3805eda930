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

The table below counts the simulations of one CI pass as the plan lays them out, with the items that exist now and those still to come.

| item | runs per CI pass | state |
|------|------------------|-------|
| twotone, both levels in one run, 11 corners | 11 | built |
| gain_0v6, 11 corners (twotone at 0.6 V) | 11 | built |
| supply, 11 corners | 11 | built |
| iref_compliance_0v6, 11 corners (supply at 0.6 V) | 11 | built |
| mismatch, 30 samples at 3 temperatures, 0.6 us transient | 90 | built |
| noise, 4 us record, 11 corners | 11 | built |
| noise_check at tt, two 4 us records | 1 | built |
| fault mirror_half_width: gain (twotone) and bias_current (supply) | 22 | built |
| fault lo_bulk_open: gain (twotone, refused by the sign-off, a 'tool:' row) and lvs | 11 and 1 | built |
| faults well_spacing (drc), guard_ring_removed and dnw_floating (rules), each with a layout build | 3 builds, 1 drc, 22 rules runs | built |
| rules, 11 corners | 11 | built |
| fault dropped 1/2: gain_prediction (twotone) | 11 | built |

## 3. Whole run

`.ci/run` on a clean clone with an empty HOME, limited to two cores with `taskset -c 0,1`, passed in 1152 s (19.2 minutes). The sign-off's spec check took 646 s and its faults check 432 s, and the build, unit tests, drc, lvs and pex took the rest. The coefficient tables were added to the build after that run. At commit abd18fa, with the tables in the build, the same run passed in 1307 s (21.8 minutes), of which the spec check took 632 s and the faults check 466 s. At commit 1758e21 it passed in 1394 s (23.2 minutes), with 682 s in the spec check and 442 s in the faults check. At commit dc4cb79, with 109 unit test cases and one listed miss, it passed in 829 s (13.8 minutes), with 402 s in the spec check and 276 s in the faults check. At commit 7680db2, with the Volterra prediction in every twotone run and the fault volterra_half, it passed in 1241 s (20.7 minutes), with 517 s in the spec check and 461 s in the faults check. At commit 3a48e01, with the 90 mismatch runs and 196 unit test cases, it passed in 1524 s (25.4 minutes), with 838 s in the spec check and 464 s in the faults check.

At commit 7147342, with both cells on the reduced RC netlists, the rule check and its three rows, the four layout faults and 267 unit test cases, it passed in 995 s (16.6 minutes), with 441 s in the spec check and 296 s in the faults check. The merged fingers (section 1) took each two-tone run well under the time of the wiring-capacitance netlists, which paid for the RC extraction and the new faults. At commit 9be12e8, with the replica moved beside the quad, it passed in 1028 s (17.1 minutes), with 458 s in the spec check and 308 s in the faults check.

The noise bench and its check add about 430 s of CPU (356 s for the 11 corners and 74 s for the check), which is about 3.6 minutes on two cores, and `make noise` adds 67 to 91 s to the build. No `.ci/run` has been timed with them yet.
