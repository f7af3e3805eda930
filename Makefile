# ============================================================================
# Makefile    finebias build, tests and sign-off
# ============================================================================

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export OMP_NUM_THREADS := 1

.PHONY: all build emit layout test check signoff clean

all: build signoff

build: emit layout

# ----------------------------------------------------------------------------
# Netlists and layouts
# ----------------------------------------------------------------------------
emit:
	tclsh bin/finebias emit

layout:
	mkdir -p build/gds build/mag build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl </dev/null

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
