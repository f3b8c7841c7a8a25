# fusret column layout

PYTHON ?= python3
LAYOUT_DIR := build/layout

.PHONY: layout

layout: $(LAYOUT_DIR)/column.gds

# Draw the column
$(LAYOUT_DIR)/column.gds: layout/column.py layout/drawing.py spice/bitcell.sp spice/precharge.sp spice/write_driver.sp spice/sense_amp.sp
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/column.py -o $@
