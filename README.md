# fusret

fusret is a 16-word by 16-bit SRAM hard macro on IHP SG13G2. It keeps the configuration and frame statistics of an image-sensor companion chip through sleep: in retention the array is held on a 0.7 V rail with its periphery switched off, and it wakes to full-speed reads within a bounded time. The cell is a hybrid 6T with thick-oxide sg13_hv_pmos pull-ups and thin-oxide sg13_lv_nmos pull-downs and access devices. Each row holds one word, so there is no column mux. A synthesised SystemVerilog sequencer, fusret_ctrl, runs the power states and the access timing. A read's sense enable comes from a replica bitline: a 17th decoder row selects the 16 replica cells of a column beside bit 15, and se fires when their bitline has fallen a PMOS threshold, so the read window follows the cell's own discharge at every corner. The column, the row decoder with its replica row, the replica column and the timing block are drawn; the power switch and the top level are not yet.

```
            vdd ──┬──────────────[power_switch]──── vdda (array rail)
                  │                   │  └──────── vddp (periphery rail)
 vret ─1 kOhm─────┼───────────────────┘
                  │
 clk ce we ret ─► fusret_ctrl (always on, sg13g2 cells)
 addr din rst_n     │ a[3:0] d[15:0] clk_acc wr  ha_n hr_n hp_n hp2_n iso ready
                    ▼
       rbl ──► timing* ── pre_n wl_en se wr_en ────────────┐
        ▲           │                                      │
        │     row_decoder* ─ wl[15:0] ─► 16 x column*:     │
        │           │                      16 bitcell      │
 replica_column* ◄─ rwl                    precharge ◄─────┤
 (16 cells on rwl)                         write_driver ◄──┤
                                           sense_amp ◄─────┘ ── q ─► fusret_ctrl ─► dout[15:0]

 * drawn: simulated from its extraction (bit 0 of the columns; bits 1 to 15 are
   schematic load copies that carry the drawn column's extracted wiring)
```

## Results

<!-- results:begin -->
From `signoff run signoff/fusret.toml` of 2026-12-25 23:00 UTC, whose verdict was SIGNOFF OPEN: every failure is an open item of signoff/pending. Netlist says where each figure comes from, and Where gives the corner, temperature and mismatch samples of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| bits read wrong by the whole macro (write, read, retention, wake-up, read-back), typical corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| bits read wrong by the whole macro (write, read, retention, wake-up, read-back), every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| clock edge to latched output data, slow corner, 1.08 V, 0 C, with the column extracted | at most 5 | 3.1244 | ns | ss | 3.1244 | 3.1244 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| clock edge to latched output data, slow corner, 1.08 V, 85 C, with the column extracted | at most 5 | 3.1916 | ns | ss temp=85 | 3.1916 | 3.1916 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| retention exit command to the first correct read, stored pattern intact, every corner | at most 50 | 42.151 | ns | ss | 40.478 | 42.151 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| typical, 1.2 V, 50 MHz, alternating read and write | at most 0.3 | 0.23878 | mW | tt | 0.23878 | 0.23878 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| read SNM at 1.32 V, fast corners, mean - 3 sigma under mismatch | at least 80 | 106.79 | mV | ff temp=85, 3sigma of 30 samples | 106.79 | 213.58 | met on the schematic | schematic |
| hold SNM on the retention rail at 0.67 V, every corner, mean - 3 sigma under mismatch | at least 60 | 158.66 | mV | fs temp=0 vret=0.67, 3sigma of 30 samples | 158.66 | 277.58 | met on the schematic | schematic |
| array-rail current / 256 in retention at 0.73 V, fast corner, 85 C, worst stored pattern | at most 2 | 0.69927 | nA | ff vret=0.73 | 0.69927 | 0.69927 | met on the schematic | extracted column (bit 0); the rest schematic |
| real-number model read access against the transistors, typical corner | at most 15 | 1.937 | % | tt | 1.937 | 1.937 | met on the schematic | model, from block runs with the drawn blocks extracted; its transistor read as macro |
| bitline differential at sense enable, mean under mismatch (budget 150 mV; binding through bl_margin) | at least 150 | 241.69 | mV | sf, mean of 30 samples | 241.69 | 341.18 | met on the schematic (stretch) | extracted column (bit 0), row decoder, replica column, timing block; leaf cells schematic |
| bitline differential at sense enable, sigma under mismatch (budget 20 mV; binding through bl_margin) | at most 20 | 25.628 | mV | ss, sigma of 30 samples | 15.941 | 25.628 | missed on the schematic (stretch) | extracted column (bit 0), row decoder, replica column, timing block; leaf cells schematic |
| sense amplifier offset sigma (budget 10 mV; binding through bl_margin) | at most 10 | 8.7196 | mV | ff, sigma of 50 samples | 6.9003 | 8.7196 | met on the schematic (stretch) | extracted row decoder, replica column, timing block; leaf cells schematic |
| self-checking bench of the sequencer around the real-number model | at most 0 | 0 | failures | tt | 0 | 0 | met | RTL and model in Icarus |
| outputs unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL and model in Icarus |
| routing violations of the sequencer in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met | routed sequencer from the stock flow |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.4 | ns | tt | 0.4 | 0.4 | met | routed sequencer from the stock flow |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.241 | ns | tt | 0.241 | 0.241 | met | routed sequencer from the stock flow |
| stretch: retention leakage per bit at 0.73 V, fast corner, 85 C | at most 1 | 0.69927 | nA | ff vret=0.73 | 0.69927 | 0.69927 | met on the schematic (stretch) | extracted column (bit 0); the rest schematic |
| stretch: hold SNM at 0.6 V, every corner, mean - 3 sigma under mismatch | at least 40 | 125.77 | mV | fs temp=0 vret=0.6, 3sigma of 30 samples | 125.77 | 246.01 | met on the schematic (stretch) | schematic |
| word lines wrong over all 16 addresses, with wl_en low and with iso high, every corner | at most 0 | 0 | word lines | tt | 0 | 0 | met on the schematic | extracted row decoder; leaf cells schematic |
| lowest vddp from wl_en rising to q valid, below vdd, every read, every corner | at most 5 | 4.5582 | % | ff | 3.9798 | 4.5582 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| vddp below vdd at the clock edge after each access, every corner | at most 10 | 0.029684 | mV | ff | 0.0031419 | 0.029684 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; the rest schematic |
| bitline differential at sense enable from the replica bitline, mean of 30 samples, every corner | at least 200, at most 300 | 341.18 | mV | fs, mean of 30 samples | 241.69 | 341.18 | missed on the schematic | extracted column (bit 0), row decoder, replica column, timing block; leaf cells schematic |
| bitline differential at sense enable from the replica bitline, sigma of 30 samples, every corner | at most 30 | 25.628 | mV | ss, sigma of 30 samples | 15.941 | 25.628 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; leaf cells schematic |
| bitline differential at sense enable, mean of 30 samples, ss, 1.08 V, 85 C | at least 200, at most 300 | 263.09 | mV | ss temp=85, mean of 30 samples | 263.09 | 263.09 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; leaf cells schematic |
| bitline differential at sense enable, sigma of 30 samples, ss, 1.08 V, 85 C | at most 30 | 21.451 | mV | ss temp=85, sigma of 30 samples | 21.451 | 21.451 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; leaf cells schematic |
| lowest high node of the read cell while its word line is up, above the opposite inverter's trip point, every sample, every corner | at least 100 | 568.44 | mV | sf sample 16 | 568.44 | 852.27 | met on the schematic | extracted column (bit 0), row decoder, replica column, timing block; leaf cells schematic |
| retention leakage a bit from the model, fast corner, 85 C, 0.73 V | at most 2 | 0.71785 | nA | ff | 0.71785 | 0.71785 | met on the schematic | model, from block runs with the drawn blocks extracted; its transistor read as macro |
| wake-up from the model, ret falling 1 ns after an edge, every corner | at most 50 | 42.035 | ns | ss | 40.45 | 42.035 | met on the schematic | model, from block runs with the drawn blocks extracted; its transistor read as macro |

From `signoff run signoff/column.toml` of 2026-12-25 22:50 UTC, whose verdict was SIGNOFF PASS: every check passed. Netlist says where each figure comes from, and Where gives the corner, temperature and mismatch samples of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| clock edge to latched output data, slow corner, 1.08 V, drawn column extracted inside the macro | at most 5 | 2.9805 | ns | ss temp=85 | 2.9197 | 2.9805 | met | extracted column (bit 0); the rest schematic |
| N+ areas in the substrate with any part farther than 20 um from a substrate tie (LU.b), own measurement on the flattened column | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |
| gaps narrower than the wide-line spacing on Metal1 to Metal5 and TopMetal2, own measurement on the flattened column | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |

From `signoff run signoff/row_decoder.toml` of 2026-12-25 22:54 UTC, whose verdict was SIGNOFF PASS: every check passed. Netlist says where each figure comes from, and Where gives the corner, temperature and mismatch samples of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| word lines and rwl wrong over all 16 addresses, with wl_en low and with iso high, drawn decoder extracted, every corner | at most 0 | 0 | word lines | tt | 0 | 0 | met | extracted row decoder; leaf cells schematic |
| N+ areas in the substrate with any part farther than 20 um from a substrate tie (LU.b), own measurement on the flattened decoder | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |
| gaps narrower than the wide-line spacing on Metal1 to Metal5 and TopMetal2, own measurement on the flattened decoder | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |

From `signoff run signoff/replica_column.toml` of 2026-12-25 22:54 UTC, whose verdict was SIGNOFF PASS: every check passed. Netlist says where each figure comes from, and Where gives the corner, temperature and mismatch samples of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| word line to se at ss, 1.08 V, 85 C, inside the window that holds the mean bitline differential at se to 200 to 300 mV (the schematics give 0.256 ns and 219 mV there, 200 mV at 0.240 ns, and the differential rises about 1.1 mV/ps) | at least 0.243, at most 0.32 | 0.31099 | ns | ss temp=85 | 0.31099 | 0.31099 | met | extracted replica column; the rest schematic |
| N+ areas in the substrate with any part farther than 20 um from a substrate tie (LU.b), own measurement on the flattened replica column | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |
| gaps narrower than the wide-line spacing on Metal1 to Metal5 and TopMetal2, own measurement on the flattened replica column | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |

From `signoff run signoff/timing.toml` of 2026-12-25 22:55 UTC, whose verdict was SIGNOFF PASS: every check passed. Netlist says where each figure comes from, and Where gives the corner, temperature and mismatch samples of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| word line to se at ss, 1.08 V, 85 C, inside the window that keeps the mean bitline differential at se within 200 to 300 mV (the schematics give 0.256 ns and 219 mV there, 200 mV at 0.240 ns, and the differential rises about 1.1 mV/ps) | at least 0.243, at most 0.32 | 0.24634 | ns | ss rbl_wire=15.5f temp=85 | 0.24634 | 0.24634 | met | extracted timing block; the rest schematic |
| N+ areas in the substrate with any part farther than 20 um from a substrate tie (LU.b), own measurement on the flattened timing block | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |
| gaps narrower than the wide-line spacing on Metal1 to Metal5 and TopMetal2, own measurement on the flattened timing block | at most 0 | 0 | violations | tt | 0 | 0 | met | drawn block (GDS) |

<!-- results:end -->

The goals of the same fusret run, computed by signoff from its rows: bl_margin 14.5 over the five corners and bl_margin_ss_hot 19.1 at ss, 1.08 V, 85 C, each at least 6. Its one failed row, bl_swing_mean, stands in signoff/pending: the mean bitline differential at se is 305 mV at ff and 341 mV at fs against the project's 300 mV top. The clean-clone CI run that made the tables took 1,264 s on this eight-core machine with nothing else of the project running, and 138 CPU-minutes (user and system time); the two runs before it, on earlier commits whose netlists and drawings were the same, gave the same figure in every row.

The tables are written by `python3 scripts/results_table.py` from the last runs of the five configurations. signoff/fusret.toml holds every row of the specification and the project's macro rows. It lists the four drawn blocks with their layouts, so its macro, bitline and retention benches simulate bit 0's column, the row decoder, the replica column and the timing block from their extractions, and bits 1 to 15 as schematic load copies that carry the drawn column's extracted wiring on every row-wide net (in the bitline bench one copy whose every device carries m=15). The power switch, the decoupling and the wires between blocks are still estimates, and the sequencer comes from its Yosys netlist, so signoff reports a row as met on the schematic whenever any block of its netlist is undrawn; the Netlist column says which blocks were extracted for each figure. signoff/column.toml, signoff/row_decoder.toml, signoff/replica_column.toml and signoff/timing.toml each list one drawn block alone: DRC, LVS, the project's own LU.b and wide-metal check, and one row on that block's extraction that bit 0's bitline does not set. The model bench characterises the blocks at each corner, runs the real-number model in Icarus and, at tt, one transistor read of the whole macro. The logic bench runs the RTL around the model, and the flow bench routes the sequencer in the stock OpenROAD flow. signoff/pending lists every open item, including the budgets and corner crossings that gate no row and the blocks not drawn yet. The fusret datasheet gives the results at each corner and the energy by block.

## Getting started

fusret needs the machine's EDA image: ngspice, Yosys (with read_slang, which the stock flow uses), Icarus Verilog, OpenROAD and the stock OpenROAD flow scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make macro` | Installs the Python packages, builds the sequencer netlist and the generated netlists, and runs the macro bench at the typical corner. It prints every word read back against what was written, the wake-up time, the access time and the power. |
| `make test` | Installs, builds, runs the unit tests and `signoff run` of every configuration (the macro's fusret.toml and the drawn blocks' column, row_decoder, replica_column and timing), side by side under one job limit (`JOBS`, all cores by default), prints each verdict, then prints signoff/pending. CI runs this command through `.ci/run`. |

`signoff sim signoff/fusret.toml BENCH --corner CORNER --samples 0` runs one bench at one corner while you work. Other targets:

| command | what it does |
|---|---|
| `make logic` | Icarus logic bench and reset test of fusret_ctrl around the real-number model |
| `make flow` | fusret_ctrl through the kit's stock OpenROAD flow at a 20 ns clock, slow and fast corners, 5% derate |
| `make plots` | the datasheet's plots from fresh runs (macro at ss, model and retention at ff, read butterfly, column layout) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges |
| `make block-plots` | pictures of the drawn row decoder, replica column and timing block, and the macro floorplan, in doc/plots |

## Contents

| path | contents |
|---|---|
| spice/ | one subcircuit a block: bitcell, precharge, write_driver, sense_amp, row_decoder (with the replica row), timing, replica_column, power_switch, and the hierarchy column, column_load and fusret |
| rtl/ | fusret_ctrl.sv, the sequencer |
| model/ | fusret_model.sv, the real-number model of the array, periphery and rails behind fusret_ctrl |
| layout/ | gdstk scripts that draw the blocks: column.py, row_decoder.py, replica_column.py and timing.py, with the kit rules, drawing helpers and the bitcell they share in drawing.py |
| benches/ | ngspice decks: macro, column_read, model_read, read_snm, hold_snm, sense_offset, bitline, decoder, retention; the Icarus testbenches logic_tb, logic_reset_tb and model_tb |
| scripts/ | sizing tables, netlist and bench generators, the sequencer's synthesis and SPICE typing, the model's characterisation bench (model_bench.py), the stock-flow script (flow_ctrl.py), measurement and plot scripts, the block pictures (plot_block.py), the floorplan (floorplan.py) and the side-by-side sign-off (signoff_all.sh) |
| tests/ | unit tests of the scripts and the sequencer's Icarus testbench; test inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (fusret, column, row_decoder, replica_column, timing), the locked limits and the list of open items |
| doc/ | datasheet, design review, sizing notes, design failures, recorded runs |

Generated files are committed beside their generators and say so in their first lines: spice/column_load.sp, spice/fusret.sp and spice/sense_amp_loads.sp (scripts/gen_netlists.py), spice/row_decoder.sp (scripts/gen_row_decoder.py), benches/macro.sp, benches/column_read.sp and benches/model_read.sp (scripts/gen_macro_bench.py), benches/bitline.sp and benches/retention.sp (scripts/gen_benches.py). The sequencer netlist is built by `make ctrl` into build/ctrl/ (Yosys writes it as Verilog and JSON, and scripts/verilog_to_spice.py types the JSON into SPICE) and is not committed.
