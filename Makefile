# unasense build, benches and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEM_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: schematics-check all netlists column test signoff vectors cell-list cosim trim unit
all: mtj netlists rtl cosim vectors cell-list

include $(sort $(wildcard mk/*.mk))

netlists: sense-netlists write-netlists bitcell-netlist

# netlist one leaf schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@" >&2; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$*: symbol missing" >&2; rm -f $@; exit 1; }

vectors: tests/cases/column.vec tests/cases/read.vec tests/cases/orders.vec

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

# unit tests of the measurement scripts
unit:
	python3 -m unittest -v tests/test_decode.py

# the generated schematics must equal what their generators write now
GENERATED_SCH := strobe comparator ref_column
schematics-check:
	@mkdir -p build/gen
	@for n in $(GENERATED_SCH); do \
	  python3 xschem/$$n.py $$( [ $$n = ref_column ] && echo --out ) build/gen/$$n.sch || exit 1; \
	  cmp -s build/gen/$$n.sch xschem/$$n.sch || { echo "xschem/$$n.sch differs from xschem/$$n.py"; exit 1; }; \
	done; echo "generated schematics match their generators"

# everything CI runs
test: all unit schematics-check mtj-check rtl-test
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# control logic co-simulated from its RTL in the power-up bench, its flops forced to a write
cosim: build/rtl/column_control_powerup.vvp
build/rtl/column_control_powerup.vvp: rtl/column_control_cosim.sv rtl/column_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DPOWERUP_WRITE -o $@ $^

# trim sweep at 27 C and typical supply for every process corner
trim: all
	signoff sim signoff/unasense.toml trim --at temp=27 --at vdd=1.2 --at vddh=3.3
	python3 trim/collect.py
