# column control logic

LOGIC_BUILD   := build/rtl
LOGIC_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_RTL     := rtl/column_control.sv
LOGIC_TB      := tb/column_control_tb.sv
LOGIC_SEEDS   := 1 2 3 4
LOGIC_PORTS   := clk ra[3:0] ca[3:0] re w0 w1 ww trim[3:0] cmp[3:0] wl_go \
                 wl_en[15:0] cs_en[15:0] iso_en ret_en sense_en wr0_on wr1_on \
                 wr_weak wr_dis trim_q[3:0] dout fl fu fh
LOGIC_PYTHON  ?= python3

.PHONY: rtl rtl-test rtl-unit

rtl: $(LOGIC_BUILD)/column_control.spice $(LOGIC_BUILD)/column_control.xspice

# the same gate netlist on XSPICE digital gates, for the co-simulated column bench
$(LOGIC_BUILD)/column_control.xspice: $(LOGIC_BUILD)/column_control.v rtl/netlist_xspice.py rtl/netlist_spice.py
	$(LOGIC_PYTHON) rtl/netlist_xspice.py $< --top column_control --out $@

$(LOGIC_BUILD)/cell_stubs.v: rtl/netlist_spice.py
	@mkdir -p $(LOGIC_BUILD)
	$(LOGIC_PYTHON) rtl/netlist_spice.py stubs $(LOGIC_KIT)/spice/sg13g2_stdcell.spice \
	  $(LOGIC_KIT)/verilog/sg13g2_stdcell.v $@

$(LOGIC_BUILD)/column_control.v $(LOGIC_BUILD)/column_control.raw.spice &: \
    $(LOGIC_RTL) rtl/synth.tcl $(LOGIC_BUILD)/cell_stubs.v
	LOGIC_RTL=$(LOGIC_RTL) LOGIC_OUT=$(LOGIC_BUILD) TMPDIR=/tmp \
	  yosys -q -l $(LOGIC_BUILD)/synth.log -c rtl/synth.tcl

$(LOGIC_BUILD)/column_control.spice $(LOGIC_BUILD)/cells.txt &: \
    $(LOGIC_BUILD)/column_control.raw.spice $(LOGIC_BUILD)/column_control.v rtl/netlist_spice.py
	$(LOGIC_PYTHON) rtl/netlist_spice.py finish $(LOGIC_BUILD)/column_control.raw.spice \
	  $(LOGIC_BUILD)/column_control.v $(LOGIC_KIT)/spice/sg13g2_stdcell.spice \
	  --top column_control --ports "$(LOGIC_PORTS)" \
	  --out $(LOGIC_BUILD)/column_control.spice --cells $(LOGIC_BUILD)/cells.txt

rtl-unit:
	PYTHONDONTWRITEBYTECODE=1 $(LOGIC_PYTHON) -m unittest discover -s rtl -p 'test_*.py'

$(LOGIC_BUILD)/column_control.sdf: $(LOGIC_BUILD)/column_control.v rtl/sdf.tcl rtl/netlist_spice.py
	LOGIC_OUT=$(LOGIC_BUILD) sta -no_init -no_splash -exit rtl/sdf.tcl > $(LOGIC_BUILD)/sdf.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/sdf.log; exit 1; }
	$(LOGIC_PYTHON) rtl/netlist_spice.py sdf $(LOGIC_BUILD)/column_control.sta.sdf $@

$(LOGIC_BUILD)/tb_rtl.vvp: $(LOGIC_TB) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	@rm -f $@
	iverilog -g2012 -o $@ $(LOGIC_TB) $(LOGIC_RTL) > $(LOGIC_BUILD)/tb_rtl.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/tb_rtl.log; exit 1; }
	@test -s $@

$(LOGIC_BUILD)/tb_gate.vvp: $(LOGIC_TB) $(LOGIC_BUILD)/column_control.v $(LOGIC_BUILD)/column_control.sdf
	@rm -f $@
	iverilog -g2012 -gspecify -DGATE -DSDF='"$(LOGIC_BUILD)/column_control.sdf"' -o $@ \
	  $(LOGIC_TB) $(LOGIC_BUILD)/column_control.v \
	  $(LOGIC_KIT)/verilog/sg13g2_stdcell.v $(LOGIC_KIT)/verilog/sg13g2_udp.v > $(LOGIC_BUILD)/tb_gate.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/tb_gate.log; exit 1; }
	@test -s $@

# Pass only on a PASS line and no FAIL or SDF error in every run
rtl-test: rtl-unit $(LOGIC_BUILD)/tb_rtl.vvp $(LOGIC_BUILD)/tb_gate.vvp $(LOGIC_BUILD)/column_control.spice
	@status=0; \
	for bench in rtl gate; do \
	  for seed in $(LOGIC_SEEDS); do \
	    log=$(LOGIC_BUILD)/tb_$${bench}_$$seed.log; \
	    vvp -n $(LOGIC_BUILD)/tb_$$bench.vvp +seed=$$seed > $$log 2>&1; \
	    if grep -q '^PASS$$' $$log && ! grep -q 'FAIL\|SDF ERROR' $$log; then \
	      echo "$$bench seed $$seed: PASS ($$(grep -o '[0-9][0-9]* cycles,' $$log | tr -d ,))"; \
	    else \
	      echo "$$bench seed $$seed: FAILED, see $$log"; grep 'FAIL\|SDF ERROR' $$log | head -5; status=1; \
	    fi; \
	  done; \
	done; \
	exit $$status
