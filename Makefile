PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF_JOBS ?= 2
SIGNOFF_FULL_JOBS ?= 4

LIB := $(wildcard lib/framematch/*.tcl)
CELL_SCRIPTS := $(wildcard cells/*.tcl)

.PHONY: all layout netlist test unit signoff signoff-full clean

all: layout netlist

# LAYOUT
layout: build/mag/.stamp

build/mag/.stamp: $(LIB) $(CELL_SCRIPTS)
	mkdir -p build/mag
	$(MAGIC) cells/build.tcl </dev/null
	touch $@

# SCHEMATIC NETLISTS
include xschem/netlist.mk

# TESTS
unit: layout
	tclsh tests/all.tcl
	$(MAGIC) tests/magic_all.tcl </dev/null

# both configurations run even when the first fails, so that CI shows both
signoff: all
	status=0; \
	signoff run signoff/fm_cells.toml -j $(SIGNOFF_JOBS) || status=1; \
	signoff run signoff/fm_tcam16x16_ci.toml -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

test: unit signoff

signoff-full: all
	signoff run signoff/fm_tcam16x16.toml -j $(SIGNOFF_FULL_JOBS)

clean:
	rm -rf build
