# Write path netlists

WRITE_CELLS := write_driver wl_driver col_select read_return
WRITE_NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(WRITE_CELLS)))
XSCHEM_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: write-netlists
write-netlists: $(WRITE_NETLISTS)

# netlist one schematic as a subcircuit
$(WRITE_NETLISTS): build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@" >&2; exit 1; }
