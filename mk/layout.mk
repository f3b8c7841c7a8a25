# fusret block layouts

PYTHON ?= python3
LAYOUT_DIR := build/layout

.PHONY: layout block-plots

layout: $(LAYOUT_DIR)/column.gds $(LAYOUT_DIR)/row_decoder.gds $(LAYOUT_DIR)/replica_column.gds $(LAYOUT_DIR)/timing.gds

# Draw the column
$(LAYOUT_DIR)/column.gds: layout/column.py layout/drawing.py spice/bitcell.sp spice/precharge.sp spice/write_driver.sp spice/sense_amp.sp
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/column.py -o $@

# Draw the replica column, its rails at the column's heights
$(LAYOUT_DIR)/replica_column.gds: layout/replica_column.py layout/drawing.py spice/bitcell.sp spice/replica_column.sp $(LAYOUT_DIR)/column.gds
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/replica_column.py -o $@

# Draw the timing block below the replica column
$(LAYOUT_DIR)/timing.gds: layout/timing.py layout/drawing.py spice/timing.sp spice/bitcell.sp
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/timing.py -o $@

# Draw the row decoder, pitch-matched to the cell rows
$(LAYOUT_DIR)/row_decoder.gds: layout/row_decoder.py layout/drawing.py spice/row_decoder.sp spice/bitcell.sp
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON) layout/row_decoder.py -o $@

# Pictures of the drawn blocks and the macro floorplan for doc/plots
BLOCKS := row_decoder replica_column timing

block-plots: setup layout
	for block in $(BLOCKS); do \
	  $(PYTHON) scripts/plot_block.py $(LAYOUT_DIR)/$$block.gds $$block doc/plots/$${block}_layout.png || exit 1; \
	done
	$(PYTHON) scripts/floorplan.py doc/plots/floorplan.png
