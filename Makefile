# ============================================================================
# Makefile    finebias build, tests and sign-off
# ============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export OMP_NUM_THREADS := 1

.PHONY: all build emit layout coeffs test check signoff clean

all: build signoff

build: emit layout coeffs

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

# ----------------------------------------------------------------------------
# Coefficient tables
# ----------------------------------------------------------------------------
# One table a corner, extracted in parallel with one ngspice thread each.
# The corners come from the limits through the tool's own reader.
CORNERS := $(shell echo 'source finebias/limits.tcl; puts [::finebias::limits::corners]' | tclsh)
COEFFS  := $(CORNERS:%=build/coeffs/%.tsv)
EXTRACT := bin/finebias finebias/design.tcl finebias/limits.tcl finebias/fit.tcl \
           finebias/extract.tcl design/ranges.tcl design/mixer.tcl signoff/mixer.limits.toml
JOBS    ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

coeffs:
	@test -n "$(CORNERS)" || { echo "coeffs: no corners in signoff/mixer.limits.toml" >&2; exit 1; }
	@$(MAKE) --no-print-directory -j $(JOBS) $(COEFFS)

build/coeffs/%.tsv: $(EXTRACT)
	@tclsh bin/finebias extract $* --out $@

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

signoff:
	signoff run signoff/mixer.toml

clean:
	rm -rf build
