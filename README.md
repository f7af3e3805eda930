# finebias

finebias sizes a low-power bulk-driven single-balanced downconversion mixer and the current-mirror bias that sets its gate voltage, on the SKY130 PDK, and carries the block through layout and sign-off. The mixer takes a 1.4 GHz RF input on the shared gate of two nfets (sky130_fd_pr__nfet_01v8), each in an isolated p-well inside its own deep n-well, and a 1.39 GHz LO on the two p-wells, giving a 10 MHz differential IF from a 1.0 V supply. The tool is written in Tcl and drives ngspice in batch. Layouts are drawn by Magic Tcl scripts.

## 1. Quick start

On a fresh machine, from the repository root:

| command | what it does |
|---------|--------------|
| `make` | emits the netlists from design/mixer.tcl, draws the layouts and their LEF views, writes the reduced RC netlists, extracts the coefficient tables, builds the behavioural model and the noise sources and runs the sign-off |
| `make build` | makes every view without the sign-off: netlists, layouts, LEF, reduced RC netlists, coefficient tables, model and noise sources (section 4 gives its time) |
| `make lef` | draws the layouts and writes the LEF views of both cells into build/lef with Magic |
| `make lef-route` | places build/lef/mixer.lef in a small floorplan in OpenROAD, routes a net from the die edge to each signal pin round the block, and fails on a router violation or a routed shape inside the block's outline (about 5 s with the layout and LEF; .ci/run runs it) |
| `make check` | builds the same, runs the unit tests (tests/all.tcl) and then the sign-off |
| `make coeffs` | extracts the coefficient table of every corner at the committed pair length into build/coeffs/LENGTH, in parallel |
| `make size` | extracts the tables of every pair length at every corner, then runs `finebias size`, which rewrites design/mixer.tcl and doc/sizing.md, outside CI (doc/sizing.md gives its measured time) |
| `tclsh bin/finebias predict tt` | predicts gain, IM3 and IIP3 of the committed design at a corner from its table, with each coefficient's share |
| `tclsh bin/finebias probe tt` | runs the small-signal probes of the twotone deck on build/rc/mixer.spice in build/probe/tt and predicts gain, IM3 and IIP3 with the wiring they find |
| `$PYTHON_EXE layout/check_rules.py` | checks the guard rings, deep n-wells, pair centroids and p-well figures of the built cells, which RC extraction cannot see. The sign-off runs it as the bench rules |
| `make views` | compiles the behavioural model views/mixer.va with OpenVAF into build/views/mixer.osdi, extracts the tables of ss, ff, sf and fs at 27 C (the model corners ss_room, ff_room, sf_room and fs_room), and writes each corner's parameters (build/views/CORNER.params) and the model card of every corner (build/views/mixer.spice) |
| `make noise` | takes each element's noise density at every corner from .noise at the engine's bias on the reduced RC netlist (build/noise/CORNER.params) and writes the include that places a noise source beside every noisy element (build/noise/sources.spice), part of `make build` |
| `make characterise` | runs the noise bench at every corner, then with a 20 us record at tt and at the corner of the highest noise figure, outside CI |
| `make study-model-speed` | times the model's twotone run against the reduced RC block's at tt, outside CI |
| `make study-iip3-vgs` | sweeps the engine's gain, IM3 and IIP3 over the gate voltage at every corner and checks the sweep with twotone transients of a variant whose gate is held by a source (design notes, section 5.1), outside CI and outside `make studies` (21 min with JOBS=3 on three cores, the rebuild of its prerequisites included) |
| `make study-bias` | runs the committed block and two variants whose gate is held at one fixed voltage or by a res_high_po divider from VDD, at every corner, at the crossings and at 0.9 V and 1.1 V at the extreme corners, and writes the spread table and plot (design notes, section 5.2), outside CI and outside `make studies` (66 min with JOBS=2 on two cores that other work shared, the rebuild of its prerequisites not included) |
| `make rc` | extracts both cells with wire resistance through `signoff extract` and reduces the netlists into build/rc, on which the sign-off simulates |
| `make rc-compare` | holds the reduced mixer netlist against the full extraction at tt and ss_hot (gain within 0.1 dB, IM3 within 0.5 dB), about 40 minutes, outside CI |
| `make balance` | compares the extracted ground capacitance of IFP with IFN and of LOP with LON in the full RC netlist of mixer, which must be within 5 % of each other |
| `signoff sim signoff/lowv.toml lowv --at vdd=0.6 -j 3` | runs benches/lowv.sp at every corner at the given supply and prints the IREF pin, the replica's current and VGS beside their 1.0 V values, the drains' mean and least level over the LO cycle and the mechanism that limits the block (design notes, section 6); signoff/lowv.toml also runs twotone and supply once a corner |
| `make studies` | runs the studies that the design notes quote, outside CI |
| `make mc` | runs 300 mismatch samples at each temperature and writes doc/mismatch.md, outside CI |
| `make crossings` | runs twotone and supply at every corner crossed with the resistors and capacitors low and high (44 crossings), supply at 0.9 and 1.1 V at the ten extreme corners and mismatch at tt with the resistors high, on the sign-off's own decks, and writes the table of each row's worst crossing to build/crossings/table.md, outside CI (1481 s with `make crossings JOBS=3` on three cores, build included; design notes, section 4.17) |
| `tclsh bin/finebias datasheet` | writes doc/datasheet.md and doc/figures/*.svg from the sign-off run in build/signoff/mixer (`make datasheet`) |
| `tclsh bin/finebias datasheet --check` | regenerates the datasheet in a temporary folder and lists every figure of the committed one that differs from the run, as CI does after `make check` |

The datasheet is generated, never edited by hand. After a sign-off run that changes a figure, or after an edit of signoff/pending, run `tclsh bin/finebias datasheet` and commit doc/datasheet.md with doc/figures. The datasheet names the run's commit. Without `--commit HASH` the commit is taken from git, and the generator stops when a file that the run read differs from the checkout's copy. A run made at an older commit with the same inputs cannot be told apart, so such a run must be named with `--commit HASH`. In CI the check fails when a figure differs from the run by more than one unit in its last printed digit, or when any other text or the shape of a table has changed (the line that names the commit aside).

The unit tests end with a line `N passed, N failed`. A case listed in tests/misses is a known miss: it stays in, is reported by name, and counts as neither, and each one is a row finebias:miss:NAME on the pending list. The sign-off is `signoff run signoff/mixer.toml`, and its last line is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which states what is still unmet and why.

## 2. Tools

The flow needs the tools below on PATH. The PDK is found through $PDK_ROOT (sky130A).

| tool | used for |
|------|----------|
| tclsh 8.6 with tcllib | the finebias tool, bench post-processing and unit tests |
| ngspice 45 | every simulation, one thread per run |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Magic 8.3 | layout scripts, extraction and DRC |
| netgen | LVS, run by the sign-off |
| OpenROAD | `make lef-route`, the routing test of the LEF view |
| KLayout | the PDK's DRC deck, run by the sign-off |
| Python 3 with the klayout module, named by $PYTHON_EXE rather than found on PATH | layout/check_rules.py and the layout tests |
| signoff | the project's sign-off command (drc, lvs, pex and the specification over corners) |
| GNU make | the build |

## 3. Layout of the repository

The table below lists where each part lives.

| path | contents |
|------|----------|
| bin/finebias | command line (`finebias emit`, `finebias extract CORNER [--length L]`, `finebias size`, `finebias predict CORNER`, `finebias probe CORNER`, `finebias model CORNER`, `finebias model-card`, `finebias noise CORNER`, `finebias noise-sources`, `finebias crossings-config`, `finebias crossings-runs PART`, `finebias crossings-table RUNS`, `finebias reduce NETLIST OUT`, `finebias balance NETLIST`, `finebias datasheet [--check] [--commit HASH]`) |
| finebias/ | Tcl sources of the tool |
| design/ | ranges.tcl (fixed choices and the sizer's grid) and mixer.tcl (the sizes that `finebias size` chose) |
| cells/ | emitted SPICE netlists of mixer and mixer_bias |
| layout/ | Magic Tcl scripts that draw both cells and write their LEF views, and the KLayout rule check check_rules.py |
| benches/ | ngspice testbenches and their Tcl post-processing |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| studies/ | design variants and decks of the studies outside CI |
| doc/ | design notes (design.md), sizing report (sizing.md), generated datasheet (datasheet.md with its plots in figures/), review table (design_review.rst) and CI budget (ci-budget.md) |
| views/ | Verilog-A source of the behavioural model |
| tests/ | tcltest files, cases, fixtures, planted faults and the list of known misses (misses) |

## 4. Hand-over

A chip team takes the files below after `make build`, which makes every view without the sign-off. From an empty build folder it took 2 min 26 s on an 8-core machine with `make build JOBS=6` (9 min 46 s of CPU time). `JOBS` sets how many corners are extracted and modelled at once, and defaults to the machine's core count; each ngspice run takes one thread. doc/datasheet.md gives the figures of the same views from the last sign-off run, with the testbench conditions (its section 3.1), the port impedances and the model against the block (its section 7).

| view | file | use |
|------|------|-----|
| GDS | build/gds/mixer.gds | the layout of the cell mixer; mixer_bias is placed inside it, so a P&R user takes the cell mixer alone |
| LEF | build/lef/mixer.lef | the abstract of mixer for place and route, a hard macro: the whole outline is blocked on every layer from li1 to met5, the signal pins lie on its edges, and VDD and VSS are two plates of met5 that reach the outline, VDD over the upper part of the block as far right as CIN and VSS over the lower part (design notes, section 4.14.1). build/lef/mixer_bias.lef describes the bias cell alone and is not needed with mixer |
| extracted netlist | build/rc/mixer.spice | the reduced RC netlist of the whole block, bias included, as `.subckt mixer VDD VSS RF LOP LON IFP IFN IREF`; it calls the kit's devices, so the deck needs the kit's library |
| model | build/views/mixer.osdi and build/views/mixer.spice | the behavioural model compiled by OpenVAF from views/mixer.va, and its model card mixer_view |

### 4.1 The extracted netlist in a user's deck

Magic does not extract the junctions between the isolated p-wells and the deep n-wells, so build/rc/mixer.spice lacks them. Every sign-off testbench adds them beside the block, and a user's deck must do the same to repeat the sign-off's figures:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include build/rc/mixer.spice
    .include build/layout/wells.spice
    .include benches/pw2dn.spice
    xdut VDD VSS RF LOP LON IFP IFN IREF mixer
    XWELLP LOP VDD pw2dn_junction area={lop_well_area} perim={lop_well_perim}
    XWELLN LON VDD pw2dn_junction area={lon_well_area} perim={lon_well_perim}

build/layout/wells.spice gives the drawn area (um^2) and perimeter (um) of each net's p-wells (302.0052 um^2 and 98.920 um for each of LOP and LON in the committed design). benches/pw2dn.spice holds pw2dn_junction, the kit's pw2dn diode card without its series resistance (its header says why); its parameters follow the kit's corner. The sign-off's testbenches also couple RF and LO through 100 pF from 50 ohm sources, hold the RF pin at DC through 1 Gohm, load each IF pin with 1 pF, and take a transient step and maximum step of 30.52 ps with ngspice's default tolerances; the datasheet's section 3.1 lists these from the testbench itself.

### 4.2 The model

The model is a compiled Verilog-A module and a model card. ngspice loads the module before it reads the netlist, either from a `.control` block with `pre_osdi` or from a line `osdi build/views/mixer.osdi` in .spiceinit, which is how the sign-off loads it:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include build/views/mixer.spice
    NVIEW VDD VSS RF LOP LON IFP IFN IREF mixer_view
    .control
    pre_osdi build/views/mixer.osdi
    .endc

The pins are in the order of the block's subcircuit: VDD, VSS, RF, LOP, LON, IFP, IFN, IREF. RL, RG, RW and CIN are instance parameters (rl, rg, rw and cin, in ohm and farad). Left unset, each takes the card's typical value at the deck's process and temperature. At a resistor or capacitor corner the deck must set them to the kit's values there, as the sign-off's testbenches do: they measure the kit's own elements of the design's sizes (benches/passives.spice) at 1 MHz and set the instance with `alter @nview[rl] = ...`. ngspice cannot evaluate the kit's parameters on the model's own line, because they call agauss. The card needs the parameter sw_vth0_sky130_fd_pr__nfet_01v8, which the kit's combined library (libs.tech/combined/sky130.lib.spice) sets for each process corner; the library of libs.tech/ngspice does not set it, and with that library ngspice stops at the card's model line with "Undefined parameter [sw_vth0_sky130_fd_pr__nfet_01v8]". The card holds each process (tt, ss, ff, sf and fs) at -40, 27 and 85 C and follows the deck's temperature between them (the design notes' section 4.15.1 gives how). Outside -40 to 85 C the model stops before the first analysis with "mixer_view: the model card covers -40 to 85 C, not T C". Its RF and LO input impedances follow the block's and its IREF pin sits one source-gate voltage below VDD at the reference current, as the block's does. The datasheet's section 7 gives its gain, IIP3, current and port impedances against the block at the sign-off's eleven corners.

