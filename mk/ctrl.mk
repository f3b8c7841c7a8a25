# fusret_ctrl build

PYTHON ?= python3
CTRL_DIR := build/ctrl
CTRL_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY := $(CTRL_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_KIT_SPICE := $(CTRL_KIT)/spice/sg13g2_stdcell.spice

.PHONY: ctrl ctrl-test

ctrl: $(CTRL_DIR)/fusret_ctrl.v $(CTRL_DIR)/fusret_ctrl.json $(CTRL_DIR)/fusret_ctrl.sp

# Synthesise to kit cells
# One Yosys run writes both netlists, so they form a grouped target (GNU make 4.3 or later).
$(CTRL_DIR)/fusret_ctrl.v $(CTRL_DIR)/fusret_ctrl.json &: rtl/fusret_ctrl.sv scripts/synth_ctrl.tcl
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp CTRL_LIBERTY=$(CTRL_LIBERTY) CTRL_SOURCE=rtl/fusret_ctrl.sv \
	  CTRL_NETLIST=$(CTRL_DIR)/fusret_ctrl.v.tmp CTRL_JSON=$(CTRL_DIR)/fusret_ctrl.json.tmp \
	  yosys -q -l $(CTRL_DIR)/synth.log -c scripts/synth_ctrl.tcl
	mv $(CTRL_DIR)/fusret_ctrl.v.tmp $(CTRL_DIR)/fusret_ctrl.v
	mv $(CTRL_DIR)/fusret_ctrl.json.tmp $(CTRL_DIR)/fusret_ctrl.json

# Type out the SPICE subcircuit
$(CTRL_DIR)/fusret_ctrl.sp: $(CTRL_DIR)/fusret_ctrl.json scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< --kit $(CTRL_KIT_SPICE) -o $@.tmp
	mv $@.tmp $@

# Run the converter and Icarus tests
ctrl-test:
	$(PYTHON) -m pytest -q tests/test_verilog_to_spice.py tests/test_ctrl_rtl.py
