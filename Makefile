# unasense build, benches and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all netlists column test signoff vectors cell-list cosim
all: mtj netlists rtl cosim vectors cell-list

include $(sort $(wildcard mk/*.mk))

netlists: sense-netlists write-netlists bitcell-netlist

vectors: tests/cases/column.vec

tests/cases/%.vec tests/cases/%.expect &: benches/vectors.py
	python3 benches/vectors.py $*

# check that every kit cell of the synthesised logic is listed in the configuration
cell-list: build/rtl/cells.txt signoff/unasense.toml
	@missing=0; for cell in $$(cat build/rtl/cells.txt); do \
	  grep -q "^name = \"$$cell\"" signoff/unasense.toml || { echo "cell $$cell missing from signoff/unasense.toml"; missing=1; }; \
	done; exit $$missing

# whole column at one corner (the main job)
column: all
	signoff sim signoff/unasense.toml column --corner $(CORNER)

# everything CI runs
test: all mtj-check rtl-test
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# control logic for the co-simulated column bench
cosim: build/rtl/column_control_cosim.vvp
build/rtl/column_control_cosim.vvp: rtl/column_control_cosim.sv rtl/column_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
