# Write path netlists

WRITE_CELLS := write_driver wl_driver col_select col_keeper read_return line_keeper
WRITE_NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(WRITE_CELLS)))

.PHONY: write-netlists
write-netlists: $(WRITE_NETLISTS)
