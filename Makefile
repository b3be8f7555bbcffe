PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF_JOBS ?= 2
SIGNOFF_FULL_JOBS ?= 4

LIB := $(wildcard lib/framematch/*.tcl lib/framematch/primitives/*.tcl lib/framematch/blocks/*.tcl)
CELL_SCRIPTS := $(wildcard cells/*.tcl)

.PHONY: all layout netlist sizing bias-schematic array-schematic mloff-schematic figures test unit sim signoff signoff-full clean

all: layout netlist sizing bias-schematic array-schematic mloff-schematic sense-schematics

# LAYOUT
layout: build/mag/.stamp

# Magic ends with status 0 even when cells/build.tcl stops on an error, so
# every cell's layout is looked for before the stamp.
LAYOUT_CELLS := fm_tap_strip fm_tcam_cell fm_half_tile fm_stack_tile fm_ring_tile fm_mirror_tile fm_ml_sense \
    fm_tcam_tile fm_tcam_dummy fm_test_array fm_word fm_bias fm_mloff_gate \
    fm_tcam_replica fm_replica_sense fm_replica_word fm_line_sense fm_mloff_line fm_mloff_delay fm_sl_driver fm_sl_column

build/mag/.stamp: $(LIB) $(CELL_SCRIPTS)
	mkdir -p build/mag
	$(MAGIC) cells/build.tcl </dev/null
	for cell in $(LAYOUT_CELLS); do \
	  test -s build/mag/$$cell.mag || { echo "cells/build.tcl wrote no layout of $$cell"; exit 1; }; \
	done
	touch $@

# SCHEMATIC NETLISTS
include xschem/netlist.mk

# BIAS SCHEMATIC
# xschem/fm_bias.sch is written from the finger rows that the layout draws;
# make builds it into build/xschem, and signoff's rebuilt check compares the
# two. tclsh tools/bias_schematic.tcl xschem/fm_bias.sch renews it.
bias-schematic: build/xschem/fm_bias.sch

build/xschem/fm_bias.sch: tools/bias_schematic.tcl lib/framematch/sizes.tcl lib/framematch/sense_sizes.tcl \
    lib/framematch/blocks/bias.tcl
	mkdir -p build/xschem
	tclsh tools/bias_schematic.tcl $@

# ARRAY SCHEMATICS
# written the same way, from the rows and columns of the tiled test array and
# of the search-line column
array-schematic: build/xschem/fm_test_array.sch build/xschem/fm_sl_column.sch

build/xschem/fm_test_array.sch build/xschem/fm_sl_column.sch: build/xschem/%.sch: tools/array_schematic.tcl
	mkdir -p build/xschem
	tclsh tools/array_schematic.tcl $* $@

# MLOFF LINE SCHEMATIC
# written the same way, with the delay line's cell count from sense_sizes.tcl
mloff-schematic: build/xschem/fm_mloff_line.sch

build/xschem/fm_mloff_line.sch: tools/mloff_schematic.tcl lib/framematch/sense_sizes.tcl
	mkdir -p build/xschem
	tclsh tools/mloff_schematic.tcl $@

# SENSE SCHEMATICS OF THE MLOFF CHAIN
# the replica's and the delay line's amplifiers, written from the word's
# xschem/fm_ml_sense.sch with the sense node out as a port
sense-schematics: build/xschem/fm_replica_sense.sch build/xschem/fm_line_sense.sch

build/xschem/fm_%_sense.sch: tools/sense_schematic.tcl xschem/fm_ml_sense.sch
	mkdir -p build/xschem
	tclsh tools/sense_schematic.tcl $* $@

# SIZING
# make builds the generated files into build/sizing, and signoff's rebuilt
# check compares them with the committed ones; tclsh tools/size_ml.tcl
# renews the committed files.
SIZING_INPUTS := tools/size_ml.tcl tools/sizing.tcl tools/figures.tcl doc/figures/devices.tsv signoff/fm_tcam16x16.limits.toml \
    signoff/fm_crossings.toml

sizing: build/sizing/.stamp

build/sizing/.stamp: $(SIZING_INPUTS)
	mkdir -p build/sizing
	tclsh tools/size_ml.tcl -sizes build/sizing/sense_sizes.tcl -tables build/sizing/sizing_tables.rst \
	    -v1mm build/sizing/fm_v1mm.toml > build/sizing/size_ml.txt
	touch $@

# Device figures at every corner; about 40 s on 8 cores and 140 s on 2.
# Not part of make test: doc/figures/devices.tsv is committed.
figures: build/extracted/fm_tcam_tile.spice build/extracted/fm_ml_sense.spice
	tclsh tools/figures.tcl

# signoff's own extraction of the tile, the netlist that figures and the
# second simulation characterise
build/extracted/fm_tcam_tile.spice: build/mag/.stamp $(SCHEMATIC_NETLISTS)
	signoff extract signoff/fm_cells.toml fm_tcam_tile

# and of the sense amplifier, whose source paths the ramp deck biases, and
# of the reference, which the second simulation of the current after the
# kick takes
build/extracted/fm_ml_sense.spice: build/mag/.stamp $(SCHEMATIC_NETLISTS)
	signoff extract signoff/fm_cells.toml fm_ml_sense

build/extracted/fm_bias.spice: build/mag/.stamp $(SCHEMATIC_NETLISTS)
	signoff extract signoff/fm_cells.toml fm_bias

# TESTS
unit:
	tclsh tests/all.tcl
	$(MAGIC) tests/magic_all.tcl </dev/null

# second simulation of the sizing predictions at tt_nom
sim: all build/extracted/fm_tcam_tile.spice build/extracted/fm_ml_sense.spice build/extracted/fm_bias.spice
	tclsh tests/sim_all.tcl

# TAPS AND GUARD RINGS
# every block that make builds with tap strips or guard rings, each against
# the floorplan that its generator wrote; every block is checked even when
# one fails
TAP_CELLS := fm_half_tile fm_stack_tile fm_tcam_tile fm_ml_sense fm_word fm_mirror_tile fm_ring_tile fm_test_array fm_bias fm_mloff_gate fm_replica_sense fm_replica_word fm_line_sense fm_mloff_line fm_mloff_delay fm_sl_driver fm_sl_column

.PHONY: check-taps
check-taps: layout
	status=0; \
	for cell in $(TAP_CELLS); do \
	  CHECK_TAPS_CELL=build/mag/$$cell.mag CHECK_TAPS_FLOORPLAN=build/mag/$$cell.floorplan \
	    $(MAGIC) tools/check_taps.tcl </dev/null || status=1; \
	done; \
	exit $$status

# both configurations run even when the first fails, so that CI shows both
signoff: all
	status=0; \
	signoff run signoff/fm_cells.toml -j $(SIGNOFF_JOBS) || status=1; \
	signoff run signoff/fm_tcam16x16_ci.toml -j $(SIGNOFF_JOBS) || status=1; \
	exit $$status

test: unit sim check-taps signoff

signoff-full: all
	signoff run signoff/fm_tcam16x16.toml -j $(SIGNOFF_FULL_JOBS)

# CORNER SWEEP
# The benches of fm_word_corners at the 21 corners and the eight crossings,
# outside make test. Only the spec check runs, on the extracted cells,
# because fm_cells judges their DRC and LVS.
WORD_CORNERS_JOBS ?= 4

.PHONY: word-corners
word-corners: all
	signoff run signoff/fm_word_corners.toml --only spec -j $(WORD_CORNERS_JOBS)

# The replica's lead over 20 mismatch samples at tt_nom and two extremes,
# outside make test (60 word runs).
.PHONY: replica-spread
replica-spread: all
	signoff sim signoff/fm_word_corners.toml word --corner tt_nom,ss_1v62_m40c,ff_1v98_125c --samples 20 \
	    -j $(WORD_CORNERS_JOBS) --out build/signoff/replica_spread

clean:
	rm -rf build
