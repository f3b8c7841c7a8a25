# fusret build and checks

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/fusret.toml

.PHONY: all setup netlists benches tables plots crossings test unit signoff macro logic flow clean

all: ctrl netlists benches layout

include mk/ctrl.mk
include mk/layout.mk

# Install the packages the build and tests use
setup:
	bash scripts/setup.sh

# Type out the regular netlists and the generated benches
netlists: spice/column_load.sp spice/fusret.sp spice/sense_amp_loads.sp

spice/column_load.sp spice/fusret.sp spice/sense_amp_loads.sp &: spice/column.sp spice/sense_amp.sp scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py

benches: benches/macro.sp benches/column_read.sp benches/model_read.sp benches/bitline.sp benches/retention.sp

benches/macro.sp benches/column_read.sp benches/model_read.sp &: scripts/gen_macro_bench.py scripts/macro_sequence.py
	$(PYTHON) scripts/gen_macro_bench.py

benches/bitline.sp benches/retention.sp: scripts/gen_benches.py scripts/gen_netlists.py spice/bitcell.sp spice/precharge.sp spice/write_driver.sp spice/sense_amp.sp
	$(PYTHON) scripts/gen_benches.py

# Device tables for sizing
tables:
	$(PYTHON) scripts/sizing_tables.py

# Datasheet plots from fresh runs
PLOTS_OUT := build/plots

plots: setup all
	$(PYTHON) scripts/sizing_tables.py
	signoff sim $(SIGNOFF_CONFIG) read_snm --corner ff --at temp=85 --samples 0 --out $(PLOTS_OUT)/read_snm
	$(PYTHON) scripts/plot_sizing.py --butterfly $(PLOTS_OUT)/read_snm/spec/read_snm/ff_temp_85.0
	$(PYTHON) scripts/plot_layout.py build/layout/column.gds column doc/plots/column_layout.png
	signoff sim $(SIGNOFF_CONFIG) macro --corner ss --at temp=0 --samples 0 --out $(PLOTS_OUT)/macro || ls $(PLOTS_OUT)/macro/spec/macro/ss*/waves.txt
	signoff sim $(SIGNOFF_CONFIG) model --corner ff --out $(PLOTS_OUT)/model || test -f $(PLOTS_OUT)/model/spec/model/ff/leakage_sweep.csv
	signoff sim $(SIGNOFF_CONFIG) retention --corner ff --at temp=25,55,85 --at vret=0.67,0.7,0.73 -j 2 --out $(PLOTS_OUT)/retention || ls $(PLOTS_OUT)/retention/spec/retention/ff_temp_85.0_vret_0.73/run.log
	$(PYTHON) scripts/plot_datasheet.py --macro $$(ls -d $(PLOTS_OUT)/macro/spec/macro/ss* | head -n 1) \
	  --sweep $(PLOTS_OUT)/model/spec/model/ff/leakage_sweep.csv \
	  --retention $(PLOTS_OUT)/retention/spec/retention/ff_temp_*

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup all layout
	bash scripts/crossings.sh

# Unit tests of the scripts and the sequencer
unit: all
	$(PYTHON) -m pytest -q tests

# Whole sign-off runs of every configuration side by side, then the open items
# JOBS sets the cores they share (default: all).
signoff: all
	status=0; bash scripts/signoff_all.sh || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Everything CI runs
test: setup unit signoff

# Macro bench at the typical corner
# The report is printed whenever the bench ran; rows are judged by make test alone,
# so a missed row does not stop this target.
MACRO_OUT := build/macro

macro: setup all
	@status=0; signoff sim $(SIGNOFF_CONFIG) macro --corner tt --at temp=25 --samples 0 --out $(MACRO_OUT) || status=$$?; \
	log=$$(ls $(MACRO_OUT)/spec/macro/tt*/post.log 2>/dev/null | head -n 1); \
	if [ -z "$$log" ]; then echo "macro: the bench did not run (signoff sim exit $$status)" >&2; exit 1; fi; \
	echo "macro: report of $$log"; cat "$$log"; \
	echo "macro: signoff sim exited $$status; make test judges the rows"

# Logic bench and reset test of the sequencer around the model
# The script prints the figures, and signoff judges them.
logic:
	$(PYTHON) scripts/logic_bench.py

# Sequencer through the stock OpenROAD flow, slow and fast corners
flow:
	$(PYTHON) scripts/flow_ctrl.py

clean:
	rm -rf build
