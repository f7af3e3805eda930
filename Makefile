# ============================================================================
# Makefile    finebias build, tests and sign-off
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export OMP_NUM_THREADS := 1
comma := ,

.PHONY: all build emit layout lef lef-route rc rc-compare coeffs coeffs-all size test check signoff datasheet balance clean mc studies views osdi \
        noise characterise crossings \
        study-pair-length study-well-settling study-iref-diode study-well-junction study-window-steps \
        study-rc-groups study-model-speed study-iip3-vgs study-bias

# Each target names every target whose files it reads, so that it works
# from a clean checkout.  The names are phony, so one make run makes each
# of them once, and every run makes them again.
all: build signoff

build: emit layout lef rc coeffs views noise

# ----------------------------------------------------------------------------
# Netlists and layouts
# ----------------------------------------------------------------------------
emit:
	tclsh bin/finebias emit

# layout/build.tcl draws both cells from design/; a failed build leaves no
# layout behind, so that no check judges an old one.
LAYOUTS := build/gds/mixer_bias.gds build/gds/mixer.gds build/layout/wells.spice

layout:
	mkdir -p build/gds build/mag build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl </dev/null
	for file in $(LAYOUTS); do test -s $$file || { echo "layout: no $$file" >&2; exit 1; }; done

# LEF abstracts of both cells, written by Magic from build/mag.
LEFS := build/lef/mixer_bias.lef build/lef/mixer.lef

lef: layout
	mkdir -p build/lef
	rm -f $(LEFS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl </dev/null
	for file in $(LEFS); do test -s $$file || { echo "lef: no $$file" >&2; exit 1; }; done

# OpenROAD places the mixer's view in a small floorplan and routes a net
# from the die edge to each signal pin, round the block; the script fails on
# a router violation or a routed shape inside the block's outline.  It
# writes build/lef_route.
lef-route: lef
	rm -rf build/lef_route
	openroad -no_init -exit layout/lef_route.tcl

# Both cells are signed off on reduced RC netlists: the sign-off's own full
# resistance extraction (signoff extract), with nodes under RC_TAU removed,
# parallel fingers joined and quick nodes' capacitors lumped.  signoff
# extract writes nothing for a layout that does not match its schematic, so
# such a layout (a planted layout fault) is extracted by Magic directly with
# layout/extract_rc.tcl; the sign-off's pex and lvs checks fail it anyway.
# rc-compare holds the mixer's netlist against the full one at tt and at the
# lowest gain corner.  Every twotone run includes the model card of
# build/views and predicts from the coefficient tables.
RC_TAU := 1e-12

# The gate probe of the twotone deck reads v(xdut.g), and the engine takes
# that node to be the CIN end of the gate rail, so the reduced netlist
# gives the name g to the node at CIN's terminal, wherever the label sits.
GATE_ANCHOR := g=sky130_fd_pr__cap_mim_m3_1

rc: layout
	rm -rf build/rc build/extracted
	mkdir -p build/rc
	if signoff extract signoff/mixer.toml -D mixer_netlist= -D bias_netlist= mixer_bias mixer; then \
	    source=build/extracted; \
	else \
	    echo "rc: the layout does not match its schematic, so Magic extracts it directly" >&2; \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract_rc.tcl </dev/null || exit 1; \
	    source=build/rc/raw; \
	fi; \
	tclsh bin/finebias reduce $$source/mixer_bias.spice build/rc/mixer_bias.spice --tau $(RC_TAU) --subckt mixer_bias --merge 1 && \
	tclsh bin/finebias reduce $$source/mixer.spice build/rc/mixer.spice --tau $(RC_TAU) --subckt mixer --merge 1 \
	    --anchor $(GATE_ANCHOR)

RC_CORNERS := tt ss_hot

rc-compare: emit rc coeffs views
	rm -rf build/rc/full build/rc/reduced build/rc/full.txt build/rc/reduced.txt
	for corner in $(RC_CORNERS); do \
	    signoff sim signoff/mixer.toml twotone --corner $$corner --at vdd=1.0 --out build/rc/reduced/$$corner >> build/rc/reduced.txt; \
	    signoff sim signoff/mixer.toml twotone -D mixer_netlist= -D bias_netlist= --corner $$corner --at vdd=1.0 --out build/rc/full/$$corner >> build/rc/full.txt; \
	done; true
	tclsh studies/rc_compare.tcl build/rc/full.txt build/rc/reduced.txt $(RC_CORNERS)

# ----------------------------------------------------------------------------
# Coefficient tables
# ----------------------------------------------------------------------------
# One table a corner at each pair length, extracted in parallel with one
# ngspice thread each, in build/coeffs/LENGTH/CORNER.tsv (the path that
# ::finebias::table::path gives).  coeffs extracts the committed length only;
# size extracts every length of design/ranges.tcl.  The corners come from
# the limits and the lengths from the design through the tool's own readers.
TOOL     := echo 'foreach p {design limits table} { source finebias/$$p.tcl };
CORNERS  := $(shell $(TOOL) puts [::finebias::limits::corners]' | tclsh)
LENGTH   := $(shell $(TOOL) puts [format %g [dict get [::finebias::design::sizes] pair_length]]' | tclsh)
LENGTHS  := $(shell $(TOOL) puts [lmap l [dict get [::finebias::design::ranges] pair_lengths] {format %g $$l}]' | tclsh)
COEFFS   := $(CORNERS:%=build/coeffs/$(LENGTH)/%.tsv)
MODEL_CORNERS := $(shell $(TOOL) puts [::finebias::limits::model_corners]' | tclsh)
MODEL_COEFFS  := $(MODEL_CORNERS:%=build/coeffs/$(LENGTH)/%.tsv)
ALL_COEFFS := $(foreach length,$(LENGTHS),$(CORNERS:%=build/coeffs/$(length)/%.tsv))
EXTRACT  := bin/finebias finebias/design.tcl finebias/limits.tcl finebias/fit.tcl finebias/table.tcl \
            finebias/extract.tcl design/ranges.tcl design/mixer.tcl signoff/mixer.limits.toml
JOBS     ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

coeffs:
	@test -n "$(CORNERS)" || { echo "coeffs: no corners in signoff/mixer.limits.toml" >&2; exit 1; }
	@test -n "$(LENGTH)" || { echo "coeffs: no pair_length in design/mixer.tcl" >&2; exit 1; }
	@$(MAKE) --no-print-directory -j $(JOBS) $(COEFFS)

# The sizer's sweep, outside CI: every table of every pair length, then the
# grid.  It rewrites design/mixer.tcl and doc/sizing.md.
size: coeffs-all
	tclsh bin/finebias size --jobs $(JOBS)

coeffs-all:
	@test -n "$(LENGTHS)" || { echo "coeffs: no pair_lengths in design/ranges.tcl" >&2; exit 1; }
	@$(MAKE) --no-print-directory -j $(JOBS) $(ALL_COEFFS)

# build/coeffs/LENGTH/CORNER.tsv: the stem's folder is the length.
build/coeffs/%.tsv: $(EXTRACT)
	@tclsh bin/finebias extract $(*F) --length $(*D) --out $@

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------
# OpenVAF compiles views/mixer.va for ngspice, and each corner's parameters
# come from the engine on the probes of the reduced RC netlist.  The model
# card holds every corner and follows the deck's kit corner and temperature.
# The probe deck includes build/emit/params.spice and build/layout/wells.spice
# beside the netlist, and the engine reads the corner's coefficient table.
# The card interpolates each process over temperature, so views also
# extracts the tables of the processes at 27 C that the specification has
# no corner for (MODEL_CORNERS, named in finebias/limits.tcl).
VIEW_PARAMS := $(CORNERS:%=build/views/%.params) $(MODEL_CORNERS:%=build/views/%.params)

osdi:
	mkdir -p build/views
	rm -f build/views/mixer.osdi
	openvaf views/mixer.va -o build/views/mixer.osdi
	test -s build/views/mixer.osdi

views: osdi emit rc coeffs
	@test -n "$(MODEL_CORNERS)" || { echo "views: no model corners in finebias/limits.tcl" >&2; exit 1; }
	rm -f $(VIEW_PARAMS) build/views/mixer.spice
	@$(MAKE) --no-print-directory -j $(JOBS) $(MODEL_COEFFS)
	@$(MAKE) --no-print-directory -j $(JOBS) $(VIEW_PARAMS)
	tclsh bin/finebias model-card

build/views/%.params:
	@tclsh bin/finebias model $* --out $@

# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------
# Each corner's densities come from .noise of every element of the reduced
# RC netlist alone, at the engine's bias on its probes.  One include places
# a source beside every noisy element and follows the deck's corner.  The
# bias comes from the same probes and tables as the model's.
NOISE_PARAMS := $(CORNERS:%=build/noise/%.params)

noise: emit rc coeffs
	rm -f $(NOISE_PARAMS) build/noise/sources.spice
	@$(MAKE) --no-print-directory -j $(JOBS) $(NOISE_PARAMS)
	tclsh bin/finebias noise-sources

build/noise/%.params:
	@tclsh bin/finebias noise $* --out $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

# Both parts always run, so one report does not hide the other.
check: build
	status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/mixer.toml || status=1; \
	exit $$status

signoff: build
	signoff run signoff/mixer.toml

# doc/datasheet.md and doc/figures from the run that build/signoff/mixer
# holds; a run older than the checkout needs DATASHEET_FLAGS="--commit HASH".
# Without a run, the build and the sign-off are made first.
SIGNOFF_REPORT := build/signoff/mixer/report.json

datasheet: $(SIGNOFF_REPORT)
	tclsh bin/finebias datasheet $(DATASHEET_FLAGS)

$(SIGNOFF_REPORT):
	$(MAKE) --no-print-directory signoff

# Ground capacitance of IFP against IFN and LOP against LON, outside CI,
# on the sign-off's full RC extraction that make rc leaves in
# build/extracted.  The target fails when either pair is more than 5 % apart.
balance: rc
	tclsh bin/finebias balance build/extracted/mixer.spice

# ----------------------------------------------------------------------------
# Monte Carlo outside CI
# ----------------------------------------------------------------------------
# 300 samples at each temperature of the mismatch rows.  signoff sim exits 1
# when a row misses, so the report, which needs every sample's figures,
# decides whether the run is whole.
mc: build
	git describe --always --dirty > build/mc.commit
	signoff sim signoff/mixer.toml mismatch --samples 300 -j $(JOBS) --out build/mc > build/mc.txt || true
	mv build/mc.commit build/mc/commit
	tclsh studies/mismatch_report.tcl build/mc doc/mismatch.md

# ----------------------------------------------------------------------------
# Characterisation outside CI
# ----------------------------------------------------------------------------
# The noise bench at every corner with the CI's record, then five records
# (20 us) at tt and at the corner of the highest noise figure.
characterise: build
	rm -rf build/characterise
	mkdir -p build/characterise
	signoff sim signoff/mixer.toml noise --at vdd=1.0 -j $(JOBS) --out build/characterise/short > build/characterise/short.txt || true
	worst=$$(awk 'match($$0, /^noise [a-z_]+ vdd=1.0: nf_dsb_db=[-0-9.e]+/) { split(substr($$0, 1, RLENGTH), f, /[ =]/); \
	    if (best == "" || f[6] + 0 > value) { best = f[2]; value = f[6] + 0 } } END { print best }' build/characterise/short.txt); \
	test -n "$$worst" || { cat build/characterise/short.txt; echo "characterise: no corner printed a noise figure" >&2; exit 1; }; \
	for corner in $$(echo tt $$worst | tr ' ' '\n' | sort -u); do \
	    signoff sim signoff/mixer.toml noise --corner $$corner --at vdd=1.0 --at noise_records=5 \
	        --out build/characterise/long_$$corner >> build/characterise/long.txt || true; \
	done
	test "$$(grep -c '^noise [a-z_]* noise_records=5.0 vdd=1.0: nf_dsb_db=' build/characterise/long.txt)" -ge 1 || { cat build/characterise/long.txt; exit 1; }
	cat build/characterise/short.txt build/characterise/long.txt

# ----------------------------------------------------------------------------
# Resistor and capacitor crossings outside CI
# ----------------------------------------------------------------------------
# The sign-off's own configuration with every transistor corner crossed
# with the resistors and capacitors low and high (build/crossings/
# crossings.toml): twotone and supply at each of the 44 crossings at 1.0 V,
# supply at 0.9 and 1.1 V at each extreme corner, and mismatch at tt with
# the resistors high at each temperature of its rows, one signoff sim each,
# JOBS at a time.  Each prints its bench lines as it ends.  signoff sim
# exits 1 when a row misses, so the table, which needs every figure,
# decides whether the sweep is whole.
CROSSING_SIM  := signoff sim build/crossings/crossings.toml
CROSSING_RUNS  = $(foreach part,passives supply mismatch, \
                   $(patsubst %,build/crossings/$(part)/%/spec/values.csv,$(shell tclsh bin/finebias crossings-runs $(part))))

crossings: emit layout rc coeffs views
	rm -rf build/crossings
	tclsh bin/finebias crossings-config
	git describe --always --dirty > build/crossings/commit
	@$(MAKE) --no-print-directory -j $(JOBS) $(CROSSING_RUNS)
	tclsh bin/finebias crossings-table build/crossings

# $(call crossing_run,BENCHES AND OPTIONS,FOLDER)
define crossing_run
@mkdir -p $(2)
$(CROSSING_SIM) $(1) --out $(2) > $(2).txt 2>&1 || true
@grep -E '^(twotone|supply|mismatch) ' $(2).txt || { cat $(2).txt; echo "crossings: $(2) printed no run" >&2; }
endef

build/crossings/passives/%/spec/values.csv:
	$(call crossing_run,twotone supply --corner $* --at vdd=1.0,build/crossings/passives/$*)

build/crossings/supply/%/spec/values.csv:
	$(call crossing_run,supply --corner $* --at vdd=0.9$(comma)1.1,build/crossings/supply/$*)

# a mismatch run is named CORNER@TEMP
build/crossings/mismatch/%/spec/values.csv:
	$(call crossing_run,mismatch --corner $(word 1,$(subst @, ,$*)) --at temp=$(word 2,$(subst @, ,$*)),build/crossings/mismatch/$*)

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------
# Each study simulates schematic variants of the committed design, written
# by studies/variant.tcl, and keeps what it printed in build/studies/NAME.txt.
# The twotone deck includes the model card, so its studies need views and
# the coefficient tables as well as the layout's wells.
# signoff sim exits 1 while any row of the bench is unmeasured, so a run
# counts as good when every corner printed its bench line.
VARIANT   := tclsh studies/variant.tcl
STUDY_SIM := signoff sim studies/variant.toml --schematic --at vdd=1.0 -j $(JOBS)

# $(call study_sim,ARGUMENTS,REPORT,BENCH,CORNERS)
define study_sim
$(STUDY_SIM) $(1) > $(2).part || true
test "$$(grep -c '^$(3) [a-z_]* vdd=1.0: ' $(2).part)" -eq $(4) || { cat $(2).part; echo "study: $(3) printed no line at some of $(4) corners" >&2; exit 1; }
cat $(2).part >> $(2)
rm $(2).part
endef

studies: study-pair-length study-well-settling study-iref-diode study-well-junction study-window-steps \
         study-rc-groups study-model-speed

study-pair-length: emit layout coeffs views
	$(VARIANT) committed
	$(VARIANT) pair_0p15 pair_length 0.15
	rm -f build/studies/pair_length.txt
	$(call study_sim,twotone --out build/studies/runs/pair_0p35,build/studies/pair_length.txt,twotone,11)
	$(call study_sim,twotone -D variant=pair_0p15 --out build/studies/runs/pair_0p15,build/studies/pair_length.txt,twotone,11)
	cat build/studies/pair_length.txt

study-well-settling: emit layout
	$(VARIANT) committed
	$(VARIANT) well_20k well_res_length 41.4
	rm -f build/studies/well_settling.txt
	$(call study_sim,well_settling --out build/studies/runs/well_1k,build/studies/well_settling.txt,well_settling,11)
	$(call study_sim,well_settling -D variant=well_20k --out build/studies/runs/well_20k,build/studies/well_settling.txt,well_settling,11)
	cat build/studies/well_settling.txt

study-iref-diode: emit
	$(VARIANT) committed
	rm -f build/studies/iref_diode.txt
	$(call study_sim,iref_diode --out build/studies/runs/iref_diode,build/studies/iref_diode.txt,iref_diode,11)
	cat build/studies/iref_diode.txt

# The kit's junction card replaces benches/pw2dn.spice in a copy of the
# twotone deck.
study-well-junction: emit layout coeffs views
	$(VARIANT) committed
	sed 's|$$ROOT/benches/pw2dn.spice|$$ROOT/studies/kit_junction.spice|' benches/twotone.sp > build/studies/twotone_kit_junction.sp
	grep -q kit_junction.spice build/studies/twotone_kit_junction.sp
	rm -f build/studies/well_junction.txt
	$(call study_sim,twotone --out build/studies/runs/pw2dn,build/studies/well_junction.txt,twotone,11)
	$(call study_sim,twotone_kit_junction --out build/studies/runs/kit_junction,build/studies/well_junction.txt,twotone_kit_junction,11)
	cat build/studies/well_junction.txt

study-window-steps:
	tclsh studies/window_steps.tcl

# The reduced RC netlist with one group of nets' wiring shorted at a time,
# twotone at tt.
RC_GROUPS := vss_vdd:VSS,VDD lo:LOP,LON gate:g

study-rc-groups: emit rc coeffs views
	rm -rf build/studies/rc_groups build/studies/rc_groups.txt
	mkdir -p build/studies/rc_groups
	signoff sim signoff/mixer.toml twotone --corner tt --at vdd=1.0 --out build/studies/rc_groups/none \
	    | grep '^twotone ' | sed 's/^/none: /' >> build/studies/rc_groups.txt || true
	for group in $(RC_GROUPS); do \
	    name=$${group%%:*}; nets=$$(echo $${group#*:} | tr , ' '); \
	    tclsh studies/rc_groups.tcl build/rc/mixer.spice build/studies/rc_groups/$$name.spice $$nets || exit 1; \
	    signoff sim signoff/mixer.toml twotone -D mixer_netlist=build/studies/rc_groups/$$name.spice \
	        --corner tt --at vdd=1.0 --out build/studies/rc_groups/$$name \
	        | grep '^twotone ' | sed "s/^/$$name: /" >> build/studies/rc_groups.txt || true; \
	done
	test "$$(grep -c ': twotone tt' build/studies/rc_groups.txt)" -eq 4 || { echo "study: a group printed no twotone line" >&2; exit 1; }
	cat build/studies/rc_groups.txt

# The model's twotone time against the reduced RC block's, both cut out of
# one twotone run at tt and run one after the other on one core.
study-model-speed: emit rc coeffs views
	rm -rf build/studies/model_speed
	mkdir -p build/studies
	signoff sim signoff/mixer.toml twotone --corner tt --at vdd=1.0 --out build/studies/model_speed > build/studies/model_speed.txt || true
	tclsh studies/model_speed.tcl build/studies/model_speed/spec/twotone/tt_vdd_1.0 | tee -a build/studies/model_speed.txt

# IIP3 against gate voltage at every corner.  The block's own twotone runs
# give the mirror's VGS and the probe fit of the engine's sweep, and a
# variant of the reduced RC netlist with the gate held by VGATE checks the
# sweep at a few points a corner.  Each step's jobs are single ngspice or
# engine runs, JOBS at once.
IIP3_VGS := tclsh studies/iip3_vgs.tcl

study-iip3-vgs: emit layout rc coeffs views
	rm -rf build/studies/iip3_vgs build/studies/iip3_vgs.txt
	mkdir -p build/studies/iip3_vgs
	signoff sim signoff/mixer.toml twotone --at vdd=1.0 -j $(JOBS) --out build/studies/iip3_vgs/block > build/studies/iip3_vgs/block.txt || true
	test "$$(grep -c '^twotone [a-z_]* vdd=1.0: ' build/studies/iip3_vgs/block.txt)" -eq 11 || { cat build/studies/iip3_vgs/block.txt; echo "study: the block printed no twotone line at some of 11 corners" >&2; exit 1; }
	$(IIP3_VGS) sweep --jobs $(JOBS)
	$(IIP3_VGS) plan
	$(IIP3_VGS) transients --jobs $(JOBS)
	$(IIP3_VGS) report > build/studies/iip3_vgs.txt
	cat build/studies/iip3_vgs.txt

# The block against its gate held at one fixed voltage and at a divider
# from VDD, at every corner, at 0.9 V and 1.1 V at the extreme corners and
# at the crossings.  All three run as schematics of the reduced RC netlist
# in the sign-off's decks, each deck printing the gate's DC.  The tt step
# writes both variants from the block's own tt run and stops unless the
# fixed bias and the block are one operating point there.
BIAS := tclsh studies/voltage_bias.tcl

study-bias: emit layout rc coeffs views
	rm -rf build/studies/voltage_bias build/studies/voltage_bias.txt
	$(BIAS) setup
	$(BIAS) tt --jobs $(JOBS)
	$(BIAS) runs --jobs $(JOBS)
	$(BIAS) report > build/studies/voltage_bias.txt
	cat build/studies/voltage_bias.txt

clean:
	rm -rf build
