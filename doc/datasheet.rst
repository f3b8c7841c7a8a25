fusret datasheet
================

fusret is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2. It keeps the
configuration and frame statistics of an image-sensor companion chip through sleep. In
retention the array is held on the vret rail (0.67 to 0.73 V) through a thick-oxide header
while the periphery is switched off, and the macro wakes to full-speed reads in two clock
periods and one access. The cell is a hybrid 6T with thick-oxide (sg13_hv_pmos) pull-ups
and thin-oxide (sg13_lv_nmos) pull-downs and access devices. Each row holds one word, so
there is no column mux. The sequencer, fusret_ctrl, is always on and turns one registered
power request into the three header gates through kit delay cells, so you can stop the
clock as soon as the retention command has been sampled.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - clk
     - in
     - clock, 50 MHz nominal, rising edge active
   * - rst_n
     - in
     - asynchronous reset of fusret_ctrl into retention, active low
   * - ce, we
     - in
     - access request and write select, sampled at the rising edge
   * - addr[3:0], din[15:0]
     - in
     - word address and write data, sampled at the rising edge
   * - ret
     - in
     - 1 requests retention, sampled at the rising edge
   * - dout[15:0]
     - out
     - read data, held until the next read, 0 in retention and until the first read after it
   * - ready
     - out
     - 1 when the next rising edge accepts an access
   * - vdd, vret, vss
     - supply
     - 1.08 to 1.32 V, 0.67 to 0.73 V, ground

Timing
------

Every input is sampled at the rising edge of clk. The sequencer was closed in the stock
flow with inputs that settle within 4 ns after the previous edge and hold for 1 ns after
the sampling edge, and the transistor benches change their inputs 1 ns after an edge, so
keep your inputs inside that window. Read data appears on dout within the read access time
after the edge that accepted the read and stays until the next read. The clock's low phase
is not used, and 20 ns (50 MHz) is the period at which every figure below was taken.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - clock period
     - 20 ns
   * - input settled after the previous edge
     - 4 ns at most
   * - input hold after the sampling edge
     - 1 ns
   * - read access, clock edge to dout
     - 5 ns at most (3.06 ns worst, below)
   * - wake-up, ret falling 1 ns after an edge to the first correct dout
     - 50 ns at most (41.9 ns worst, below)

Operation
---------

An access is accepted at a rising edge that samples ce = 1 and ret = 0 while ready is 1.
The address and data registers load at that edge and the access runs self-timed from it.
Precharge is released, the word line rises once the address is decoded, the sense
amplifiers fire one delay pair later, the read word line falls at sense enable, and
precharge returns once the latches have resolved. A write leaves dout unchanged.

Accesses sampled while ready is 0, and every access sampled with ret = 1, are ignored.
This includes the edge that enters retention, so a write presented together with ret = 1
is not performed.

Power states
------------

.. list-table::
   :header-rows: 1

   * - state
     - vdda
     - vddp
     - word lines
     - bitlines
     - dout
     - ready
   * - active
     - vdd
     - vdd
     - decoded
     - precharged when idle
     - last read
     - 1
   * - retention
     - vret
     - off
     - clamped low
     - floating
     - 0
     - 0

Entry: the rising edge that samples ret = 1 raises iso (word-line clamps on, sense latches
reset, dout forced to 0), turns off the array and periphery headers at once, and turns on
the retention header after the non-overlap delay. ready falls at that edge. You can stop
the clock right after it.

Exit: the rising edge that samples ret = 0 turns off the retention header at once, turns
on the array header after the delay and the periphery header in two steps (a 20 um finger,
then the remaining 1400 um) to limit the inrush, and raises ready. The next rising edge
lowers iso and already accepts an access. With ret falling 1 ns after an edge, the first
read therefore starts two edges later.

rst_n puts the power request into retention. A reset never floats vdda, never turns both
array-rail headers on and never loses data. After reset the macro wakes on the first edge
that samples ret = 0. The array content at power-up is undefined.

Supply order
------------

vdd must be up before vret is applied, and vret must be removed before vdd falls. With
vdd at 0 V both array-rail headers conduct, vret lifts the always-on vdd rail, and
fusret_ctrl starts in an unknown state.

Results at each corner
----------------------

The figures below come from the whole sign-off run ``signoff run signoff/fusret.toml`` of
RUN_DATE on a fresh clone, made by CI's command. The macro, retention and model benches
simulate bit 0 from the drawn column's extraction and every other block as a schematic
with estimated wire loads. The SNM benches run the bitcell schematic. The corners are tt
(1.2 V, 25 C), ss and sf (1.08 V, 0 C), ff and fs (1.32 V, 85 C), with vret at 0.70, 0.67
and 0.73 V respectively. The README's results tables list every row of the same run.

RESULTS_TABLE

The bitline margin, (mean - 4.5 sigma of the differential at se) over the sense
amplifier's offset sigma, is MARGIN against a minimum of 6.

Real-number model
-----------------

model/fusret_model.sv models the array, the periphery and the rails behind fusret_ctrl, and
its module fusret_model has the macro's own pins. Its read access is the sum of the
clock-to-clk_acc delay, the delay from clk_acc to sense enable, the latch delay at the
bitline differential and the isolation gate into the dout load. The differential is the
cell's read current times the time from the word line's half swing to sense enable, over
the bitline capacitance. The latch delay is t_latch + tau_latch ln(v_latch / differential).
Retention leakage a bit is i_leak exp((T - temp) / t_leak + (V - vret) / v_leak) at the
corner's temperature and rail. The periphery rail after a wake charges through the 20 um
finger and then through the whole header into the periphery's capacitance, and an access
before it has settled to 98% reads as unknown.

The bench ``model`` (scripts/model_bench.py) characterises these parameters at the
corner it runs at, from the netlists that signoff supplies. Nothing is typed in from an
earlier run.

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
     - at tt
   MODEL_PARAMETERS

At tt the same bench times one transistor read of the whole macro (a wake and two
complementary reads, bit 0 the drawn column's extraction) and compares the model with it.
MODEL_AGREEMENT

The model's leakage follows one exponential in temperature, fitted over 30 C from the
corner toward the middle of the range. It therefore meets the transistors at the corner
and the step, and lies above them farther away (see the plot below), so a model figure
at another temperature is an upper estimate.

Sequencer and its stock flow
----------------------------

``make flow`` runs scripts/flow_ctrl.py, which takes fusret_ctrl through the stock
OpenROAD flow of the ihp-sg13g2 platform, from Yosys synthesis with the slang frontend to
detailed routing, and writes everything under build/flow. scripts/flow_ctrl.sdc sets a
20 ns clock on clk, a 5% derate (0.95 early, 1.05 late) and the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty as the two corners that the flow repairs and times. The
kit has no slow Liberty inside the specification's 0 to 85 C range, so the slow corner is
hotter than the macro's. The 69 kit cells that the RTL instantiates by name (delay chains,
clock gates, header drivers, dout gates) are kept dont_touch, and the script fails if one
of them is missing from the routed netlist or has another cell.

FLOW_RESULTS

The transistor benches do not run the routed netlist. They run build/ctrl/fusret_ctrl.sp,
which mk/ctrl.mk synthesises with scripts/synth_ctrl.tcl at the typical Liberty (1.2 V,
25 C) and scripts/verilog_to_spice.py types into SPICE from Yosys's JSON netlist. That
netlist has no wires, no clock tree and no resizing or buffering. It and the flow's own
synthesis both have 99 cells and differ in two small gates. The routed netlist has 152
cells besides 1,221 fillers, because the flow adds 24 input buffers, 3 buffers on the reset
net, 23 clock-tree buffers, 2 clock-tree dummy loads and 1 hold buffer. Note that the tree
holds clk_acc back to 1.60 ns after clk at the slow corner, with the address at 1.21 ns,
whereas in the bench netlist both follow their clock gate directly, so a macro built from
the routed netlist reads about 1 ns later than the figures above. The inverter behind the
isolation register drives the 16 dout gates and the iso driver, so the flow sizes it up to
sg13g2_inv_2 and leaves a fanout of 17 against the Liberty limit of 8.

The logic bench (benches/logic_tb.sv, ``make logic``) runs fusret_ctrl around the model in
Icarus. It writes and reads back every word and its complement, enters and leaves
retention with the clock stopped, asserts reset in retention, presents accesses together
with ret = 1, and checks the edges of ready and iso. The reset test
(benches/logic_reset_tb.sv) counts every unknown output after reset.

Plots
-----

The plots are made by ``make plots`` from fresh runs, and the figures in their titles
name the netlist.

.. figure:: plots/read_ss.png

   A read of word 0xA at ss, 1.08 V, 0 C from the macro bench (``signoff sim
   signoff/fusret.toml macro --corner ss --at temp=0``), bit 0 the drawn column's
   extraction.

.. figure:: plots/wake_ss.png

   A wake-up from retention at ss, 1.08 V, 0 C from the same run: ret falls 1 ns after
   an edge, the headers hand the array rail from vret to vdd, the periphery rail charges
   in two steps, and the first read returns word 0xA.

.. figure:: plots/retention_leakage.png

   Retention leakage a bit against temperature at the ff corner, from the model (lines,
   ``signoff sim signoff/fusret.toml model --corner ff``) and from the transistor
   retention bench (points, ``signoff sim signoff/fusret.toml retention --corner ff --at
   temp=25,55,85 --at vret=0.67,0.7,0.73``).

.. figure:: plots/butterfly_read_ff_85c.png

   Read butterfly of the nominal cell at ff, 1.32 V, 85 C, the worst read SNM corner
   (bitcell schematic).

.. figure:: plots/column_layout.png

   The drawn column: 16 mirrored cells, precharge, write driver and sense amplifier.

What was not run
----------------

NOT_RUN
