# fusret build and checks

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/fusret.toml

.PHONY: all setup netlists benches tables test unit signoff macro clean

all: ctrl netlists benches

include mk/ctrl.mk

# Install the packages the build and tests use
setup:
	bash scripts/setup.sh

# Type out the regular netlists and the generated benches
netlists: spice/column_load.sp spice/fusret.sp

spice/column_load.sp spice/fusret.sp: spice/column.sp scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py

benches: benches/macro.sp benches/bitline.sp benches/retention.sp

benches/macro.sp: scripts/gen_macro_bench.py scripts/macro_sequence.py
	$(PYTHON) scripts/gen_macro_bench.py

benches/bitline.sp benches/retention.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

# Device tables for sizing
tables:
	$(PYTHON) scripts/sizing_tables.py

# Unit tests of the scripts and the sequencer
unit: all
	$(PYTHON) -m pytest -q tests

# Whole sign-off run, then the open items
signoff: all
	signoff run $(SIGNOFF_CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Everything CI runs
test: setup unit signoff

# Macro bench at the typical corner
macro: setup all
	signoff sim $(SIGNOFF_CONFIG) macro --corner tt --at temp=25 --samples 0
	cat build/signoff/fusret.sim.macro/spec/macro/tt*/post.log

clean:
	rm -rf build
