# Sense path netlists

SENSE_CELLS := bias sense_leg ref_column comparator strobe vbl_source
SENSE_NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(SENSE_CELLS)))

.PHONY: sense-netlists
sense-netlists: $(SENSE_NETLISTS)
