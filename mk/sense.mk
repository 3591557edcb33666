# Sense path netlists

SENSE_CELLS := bias sense_leg ref_column strongarm strobe
SENSE_NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(SENSE_CELLS)))

.PHONY: sense-netlists
sense-netlists: $(SENSE_NETLISTS)

$(SENSE_NETLISTS): build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$*: symbol missing" >&2; rm -f $@; exit 1; }
