PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATIC_CELLS := fm_storage_half fm_compare_stack fm_tcam_cell fm_half_tile fm_stack_tile fm_tcam_tile \
  fm_ml_sense fm_word fm_ring_tile fm_mirror_tile fm_bias fm_test_array fm_mloff_gate fm_tcam_replica \
  fm_replica_sense fm_replica_word fm_line_sense fm_mloff_line fm_mloff_delay fm_sl_driver fm_sl_column
SCHEMATIC_NETLISTS := $(SCHEMATIC_CELLS:%=build/spice/%.spice)

# Sizes come from sizes.tcl and sense_sizes.tcl, sourced before netlisting, and reach
# the devices through tcleval() attributes. The top level is written as a .subckt
# because LVS compares it.
XSCHEM_SETUP := set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; source $(CURDIR)/lib/framematch/sizes.tcl; \
  source $(CURDIR)/lib/framematch/sense_sizes.tcl

.PHONY: netlist
netlist: $(SCHEMATIC_NETLISTS)

# One xschem at a time, so the cells share a single recipe that make -j cannot split.
$(SCHEMATIC_NETLISTS) &: $(wildcard xschem/*.sch xschem/*.sym) lib/framematch/sizes.tcl \
    lib/framematch/sense_sizes.tcl xschem/netlist.mk
	mkdir -p build/spice "$$HOME/.xschem"
	for cell in $(SCHEMATIC_CELLS); do \
	  rm -f build/spice/$$cell.spice; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_SETUP)' -o build/spice xschem/$$cell.sch \
	    > build/spice/$$cell.log 2>&1 || { cat build/spice/$$cell.log; exit 1; }; \
	  test -s build/spice/$$cell.spice || { echo "xschem wrote no netlist for $$cell"; exit 1; }; \
	done

	@# A size that the size files lack comes out as W=?, L=? or mult=?, and xschem does not fail on it.
	@if grep -En '(^|[ +])([WL]|mult)=[^0-9. ]' $(SCHEMATIC_NETLISTS); then echo "netlist: a device size did not resolve"; rm -f $(SCHEMATIC_NETLISTS); exit 1; fi
