# MTJ model, bit cell and bench array

MTJ_OSDI := build/models/mtj.osdi
MTJ_CHECK_LOG := build/mtj/mtj_check.log
MTJ_SELFTEST_DIR := build/mtj/selftest
MTJ_FACTS := meter_op meter_tran rp_flat tmr_27 tmr_105 rolloff_05 \
  good_switch_40u good_hold_30u weak_switch_22u weak_hold_16u \
  init_op init_tran init_uic
BITCELL_SPICE := build/xschem/bitcell.spice
BITCELL_PARAMS := mode=0 state=0 rfixed=5k

.PHONY: mtj mtj-check mtj-check-selftest bitcell-netlist

mtj: $(MTJ_OSDI)

$(MTJ_OSDI): models/mtj.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@

# pass only with exactly one PASS line a fact, no FAIL, no error and no empty figure
define mtj_verdict
status=0; \
test -s $(1) || { echo "mtj-check: $(1) is empty or missing"; status=1; }; \
for fact in $(MTJ_FACTS); do \
  count=$$(grep -cE "^fact [0-9a-z]+ $$fact: PASS$$" $(1)); \
  [ "$$count" = 1 ] || { echo "mtj-check: $$fact did not pass"; status=1; }; \
done; \
if grep -qE 'FAIL|^Error' $(1); then echo "mtj-check: failure or error in $(1)"; status=1; fi; \
if grep -qE '^[a-z0-9_]+ = *(ohm|ns|%)?$$' $(1); then echo "mtj-check: missing figure in $(1)"; status=1; fi; \
exit $$status
endef

mtj-check: $(MTJ_OSDI) mtj-check-selftest
	@mkdir -p $(dir $(MTJ_CHECK_LOG))
	@echo "mtj-check: running benches/mtj_check.sp"
	ngspice -b benches/mtj_check.sp > $(MTJ_CHECK_LOG) 2>&1 || { cat $(MTJ_CHECK_LOG); exit 1; }
	@grep -E '^[a-z0-9_]+ = [^ ]+ [a-z%]*$$|^[a-z0-9_]+ = [^ ]+$$|^fact ' $(MTJ_CHECK_LOG)
	@($(call mtj_verdict,$(MTJ_CHECK_LOG)))
	@echo "mtj-check: all facts pass"

# verdict against good, short, failing, doubled and empty logs
mtj-check-selftest:
	@mkdir -p $(MTJ_SELFTEST_DIR)
	@echo "mtj-check-selftest: checking the verdict"
	@cd $(MTJ_SELFTEST_DIR) && rm -f *.log && \
	for fact in $(MTJ_FACTS); do echo "fact 0 $$fact: PASS"; done > good.log && \
	grep -v ' tmr_105: ' good.log > short.log && \
	sed 's/ weak_hold_16u: PASS/ weak_hold_16u: FAIL/' good.log > failing.log && \
	{ cat good.log; echo "fact 0 rp_flat: PASS"; } > doubled.log && \
	{ cat good.log; echo "rp_m40 =  ohm"; } > blank.log && \
	{ cat good.log; echo "Error: measure t_good_p2ap failed"; } > error.log && \
	: > empty.log
	@($(call mtj_verdict,$(MTJ_SELFTEST_DIR)/good.log)) > /dev/null || { echo "mtj-check-selftest: good log refused"; exit 1; }
	@for bad in short failing doubled blank error empty; do \
	  if ($(call mtj_verdict,$(MTJ_SELFTEST_DIR)/$$bad.log)) > /dev/null; then \
	    echo "mtj-check-selftest: $$bad log accepted"; exit 1; \
	  fi; \
	done
	@echo "mtj-check-selftest: pass"

# xschem writes no parameters on a top-level .subckt line, so the defaults
# of bitcell.sym are appended here and checked
bitcell-netlist: $(BITCELL_SPICE)

$(BITCELL_SPICE): xschem/bitcell.sch xschem/bitcell.sym xschem/mtj.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x \
	  --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	  --tcl 'set top_is_subckt 1' -o $(CURDIR)/$(@D) bitcell.sch
	@! grep -q 'IS MISSING' $@ || { echo "bitcell: symbol missing"; rm -f $@; exit 1; }
	sed -i 's/^\.subckt bitcell BL SL WL VSS$$/& $(BITCELL_PARAMS)/' $@
	@grep -q '^\.subckt bitcell BL SL WL VSS $(BITCELL_PARAMS)$$' $@ || { echo "bitcell: no .subckt line"; rm -f $@; exit 1; }
