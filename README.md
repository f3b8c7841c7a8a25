# fusret

fusret is a 16-word by 16-bit SRAM hard macro on IHP SG13G2. It keeps the configuration and frame statistics of an image-sensor companion chip through sleep: in retention the array is held on a 0.7 V rail with its periphery switched off, and it wakes to full-speed reads within a bounded time. The cell is a hybrid 6T with thick-oxide sg13_hv_pmos pull-ups and thin-oxide sg13_lv_nmos pull-downs and access devices. Each row holds one word, so there is no column mux. A synthesised SystemVerilog sequencer, fusret_ctrl, runs the power states and the access timing.

```
            vdd ──┬──────────────[power_switch]──── vdda (array rail)
                  │                   │  └──────── vddp (periphery rail)
 vret ─1 kOhm─────┼───────────────────┘
                  │
 clk ce we ret ─► fusret_ctrl (always on, sg13g2 cells)
 addr din rst_n     │ a[3:0] d[15:0] clk_acc wr  ha_n hr_n hp_n hp2_n iso ready
                    ▼
              timing ── pre_n wl_en se wr_en ──────────────┐
                    │                                      │
              row_decoder ── wl[15:0] ──► 16 x column:     │
                                           16 bitcell      │
                                           precharge ◄─────┤
                                           write_driver ◄──┤
                                           sense_amp ◄─────┘ ── q ─► fusret_ctrl ─► dout[15:0]
```

## Results

<!-- results:begin -->
No sign-off run has been recorded yet.
<!-- results:end -->

The table is written by `python3 scripts/results_table.py` from the last `signoff run`. Every figure in it comes from the schematic (transistors with estimated wire loads); no block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

## Getting started

fusret needs the machine's EDA image: ngspice, Yosys (with read_slang), Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in signoff/pending.

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make macro` | Installs the Python packages, builds the sequencer netlist and the generated netlists, and runs the macro bench at the typical corner. It prints every word read back against what was written, the wake-up time, the access time and the power. |
| `make test` | Installs, builds, runs the unit tests and the whole `signoff run signoff/fusret.toml`, then prints signoff/pending. CI runs this command through `.ci/run`. |

`signoff sim signoff/fusret.toml BENCH --corner CORNER --samples 0` runs one bench at one corner while you work.

## Contents

| path | contents |
|---|---|
| spice/ | one subcircuit a block: bitcell, precharge, write_driver, sense_amp, row_decoder, timing, power_switch, and the hierarchy column, column_load and fusret |
| rtl/ | fusret_ctrl.sv, the sequencer |
| benches/ | ngspice decks: macro, read_snm, hold_snm, sense_offset, bitline, decoder, retention |
| scripts/ | sizing tables, netlist and bench generators, the sequencer's synthesis and SPICE typing, measurement scripts |
| tests/ | unit tests of the scripts and the sequencer's Icarus testbench; test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet, design review, sizing notes, design failures, recorded runs |

Generated files are committed beside their generators and say so in their first lines: spice/column_load.sp and spice/fusret.sp (scripts/gen_netlists.py), spice/row_decoder.sp (scripts/gen_row_decoder.py), benches/macro.sp (scripts/gen_macro_bench.py), benches/bitline.sp and benches/retention.sp (scripts/gen_benches.py). The sequencer netlist is built by `make ctrl` into build/ctrl/ and is not committed.
