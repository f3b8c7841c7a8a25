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
     - asynchronous reset of fusret_ctrl into retention, active low; never within the clock
       period after an edge that accepts a write (Power states)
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
     - 5 ns at most (3.19 ns worst, below)
   * - wake-up, ret falling 1 ns after an edge to the first correct dout
     - 50 ns at most (42.15 ns worst, below)

Operation
---------

An access is accepted at a rising edge that samples ce = 1 and ret = 0 while ready is 1.
The address and data registers load at that edge and the access runs self-timed from it.
Precharge is released and the word line rises once the address is decoded. Together with
it, a 17th decoder row raises the replica word line, on which 16 replica cells discharge a
replica bitline as a column's cell discharges its bitline. Sense enable rises once the
replica bitline has fallen about 0.4 V, through a single NOR stage, so the read window
follows the cell's own current at every corner. The read word line falls at sense enable,
and precharge returns once the latches have resolved. Writes keep the delay chain's
pulse, and a write leaves dout unchanged.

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

rst_n puts the power request into retention. A reset never floats vdda and never turns both
array-rail headers on. A reset that falls while a write is running can overwrite word 0 and
corrupt the word being written, so keep rst_n high from a rising edge that accepts a write
until the next rising edge. After reset the macro wakes on the first edge
that samples ret = 0. The array content at power-up is undefined.

Supply order
------------

vdd must be up before vret is applied, and vret must be removed before vdd falls. With
vdd at 0 V both array-rail headers conduct, vret lifts the always-on vdd rail, and
fusret_ctrl starts in an unknown state.

Results at each corner
----------------------

The figures below come from the whole sign-off run ``signoff run signoff/fusret.toml`` of
2026-12-25 that ended at 12:22 UTC on a fresh clone, made by CI's command on the commit
"Runs record: the one-copy loads and the step limit ...", whose verdict was SIGNOFF OPEN:
its one failed row, bl_swing_mean (the mean differential above 300 mV at fs and ff), is an
open item of signoff/pending. The drawn blocks' own runs of the same CI ended with SIGNOFF
PASS: column at 12:13 UTC (read access 2.92 ns at 0 C and 2.98 ns at 85 C at ss),
row_decoder at 12:17, replica_column and timing at 12:18 UTC. Two later clean-clone runs,
on commits whose drawings compare equal, ended at 13:06 and 13:33 UTC with the same
verdicts and the same value in every row. The macro, bitline and
retention benches simulate bit 0's column, the row decoder, the replica column and the
timing block from their extractions (retention only the column), and the power switch,
the load columns and the sequencer as schematics with estimated wires between blocks. The
SNM benches run the bitcell schematic, and sense_offset the amplifier's schematic with the
recorded se edge of the drawn blocks. The corners are tt (1.2 V, 25 C), ss and sf (1.08 V,
0 C), ff and fs (1.32 V, 85 C), with vret at 0.70, 0.67 and 0.73 V respectively. The
README's results tables list every row of the same run.

.. list-table:: Whole sign-off run of 2026-12-25, 12:22 UTC
   :header-rows: 1

   * - figure
     - tt
     - ss
     - sf
     - ff
     - fs
     - limit
   * - read access, clock edge to dout (ns)
     - 1.98
     - 3.12 (3.19 at 85 C)
     - 2.47
     - 1.46
     - 1.75
     - 5
   * - wake-up, ret falling to the first correct read (ns)
     - 41.00
     - 42.15
     - 41.48
     - 40.48
     - 40.77
     - 50
   * - active power, 50 MHz, alternating read and write (mW)
     - 0.239
     - 0.187
     - 0.196
     - 0.315
     - 0.295
     - 0.3 at tt
   * - read energy a cycle (pJ)
     - 6.17
     - 4.85 (4.90 at 85 C)
     - 5.13
     - 8.06
     - 7.57
     -
   * - vddp droop in the sense window (%)
     - 4.2
     - 4.2 (4.1 at 85 C)
     - 4.0
     - 4.6
     - 4.5
     - 5
   * - clock edge to read word line (ns)
     - 1.31
     - 2.01 (2.08 at 85 C)
     - 1.60
     - 0.99
     - 1.17
     -
   * - read word line's fall after se (ns)
     - 0.47
     - 0.79 (0.78 at 85 C)
     - 0.61
     - 0.33
     - 0.40
     -
   * - retention leakage a bit at 0.73 V (nA)
     -
     -
     -
     - 0.70
     -
     - 2 at ff
   * - read SNM at 1.32 V, mean - 3 sigma, worst of 0 and 85 C (mV)
     -
     -
     -
     - 107
     - 118
     - 80
   * - hold SNM at 0.67 V, mean - 3 sigma, worst of 0 and 85 C (mV)
     - 196
     - 202
     - 238
     - 198
     - 159
     - 60
   * - bitline differential at se, mean and sigma of 30 samples (mV)
     - 295, 19.9
     - 276, 25.6 (263, 21.5 at 85 C)
     - 242, 20.6
     - 305, 15.9
     - 341, 18.6
     - 200 to 300, 30
   * - word line to se, mean of 30 samples (ns)
     - 0.180
     - 0.310 (0.302 at 85 C)
     - 0.232
     - 0.123
     - 0.155
     -
   * - read stability, lowest of 30 samples (mV)
     - 687
     - 594 (601 at 85 C)
     - 568
     - 780
     - 799
     - 100
   * - sense amplifier offset sigma, 50 samples (mV)
     - 7.4
     - 6.9
     - 7.0
     - 8.7
     - 8.5
     - 10 (budget)
   * - model read access (ns)
     - 1.941
     - 3.035
     - 2.434
     - 1.450
     - 1.731
     -
   * - model wake-up (ns)
     - 40.94
     - 42.04
     - 41.43
     - 40.45
     - 40.73
     - 50
   * - model retention leakage a bit at the corner's vret (nA)
     - 0.0074
     - 0.00011
     - 0.00047
     - 0.72
     - 0.28
     - 2 at ff

Read access, wake-up, power, read energy, droop and the word-line times come from the macro
bench at nominal devices, the leakage at ff from the retention bench, the SNM from the
bitcell schematic, the differential, the word-line-to-se time and the read stability from
the bitline bench, and the offset from the sense_offset bench with the real se driver. The
read energy is the supply energy of one 20 ns cycle averaged over the macro bench's reads.
Read stability is the lowest high node of the read cell while its word line is up, above
the trip point of the inverter it drives, taken from a DC run of that inverter at the same
corner. Read SNM is a row at the fast-NMOS corners only, where it is worst. The stretch rows
retention leakage (0.70 nA against 1 nA) and hold SNM at 0.6 V (126 mV at fs, 0 C, against
40 mV) are met. The stretch budget of 20 mV on the differential's sigma is missed at ss
(25.6 mV at 0 C, 21.5 mV at 85 C) and sf (20.6 mV) and stands in signoff/pending; the
project's row of 30 mV is met at every corner.

The bitline margin, (mean - 4.5 sigma of the differential at se) over the sense
amplifier's offset sigma, is 14.5 against a minimum of 6 in the same run: the lowest mean
is 242 mV (sf), the largest sigma 25.6 mV (ss), and the largest offset sigma 8.7 mV (ff).
At the corner crossing ss, 1.08 V, 85 C the project's own goal gives 19.1 from a mean of
263 mV, a sigma of 21.5 mV and the largest offset sigma.

Sense enable from the replica bitline
-------------------------------------

Beside the macro as it was with the delay-chain se (the README of the clean-clone run of
2026-12-24, 23:22 UTC, and ``signoff sim`` runs of that tree on 2026-12-24 and 25 for the read
energy and the word-line-to-se time, nominal devices), the replica bitline gives:

.. list-table:: Delay-chain se against replica-bitline se
   :header-rows: 1

   * - corner
     - differential at se, mean of 30 samples (mV)
     - word line to se (ns)
     - read energy a cycle (pJ)
     - read access (ns)
   * - tt
     - 510 / 255
     - 0.277 / 0.148
     - 4.65 / 5.02
     - 1.96 / 1.82
   * - ss, 0 C
     - 272 / 233
     - 0.278 / 0.246
     - 3.66 / 3.97
     - 2.89 / 2.84
   * - ss, 85 C
     - 233 / 225
     - 0.178 to 0.350 / 0.243
     - not run / 3.98
     - 3.06 / 2.89
   * - sf
     - 318 / 212
     - 0.274 / 0.192
     - 3.85 / 4.19
     - 2.36 / 2.27
   * - ff
     - 755 / 268
     - 0.286 / 0.105
     - 6.14 / 6.66
     - 1.55 / 1.35
   * - fs
     - 734 / 294
     - 0.304 / 0.128
     - 5.72 / 6.17
     - 1.80 / 1.61

The word-line-to-se times of the delay chain are single nominal runs (at ss, 85 C the
range of its 30 samples); those of the replica are means of 30 samples, whose sigma is 3 to
7 ps. The differential now lies within 212 to 294 mV at every corner, so the fast corners
develop 35 to 40% of the differential they did at se, and every read is 0.05 to 0.2 ns faster. The
read energy rose by 8 to 9% at every corner: the word line falls 0.51 ns after se at tt,
and in that time the low bitline falls on to near 0 V, as it did before, while the replica
bitline, its row and the se stage are new loads (Design failures, "Read energy that did
not fall"). The sense amplifier's offset sigma rose from 5.3 to 7.7 mV to 6.6 to 9.5 mV
with the replayed se edge of the NOR stage, whose faster rise was then traced as the
cause (Design failures, "Offset rise with the replica's se edge").

That comparison ran the replica's schematic of eleven cells with se on a 12.1 fF estimate.
The drawn column's extraction then showed 18.3 fF of se wire in every column, and with
the decoder, the replica column and the timing block drawn the replica row tracks the
word line. The macro now has sixteen replica cells and a se stage of twice the width
(48 and 64 um), its load columns carry the drawn column's extracted wiring, and the
differential at se lies within 242 to 341 mV over the corners (means of 30 samples, Results
at each corner), above the project's 300 mV top at fs (341 mV) and ff (305 mV) (Design
failures, "Row-wide nets lighter than the drawn column's"). Its sigma rose to 15.9 to
25.6 mV: the drawn se stage's timing explains about a tenth of its variance (correlation
0.28 to 0.39 with the word-line-to-se time over the 30 samples of each corner), and the
read cell's own current the rest.

Real-number model
-----------------

model/fusret_model.sv models the array, the periphery and the rails behind fusret_ctrl, and
its module fusret_model has the macro's own pins. Its read access is the sum of the
clock-to-clk_acc delay, the delay from clk_acc to sense enable, the latch delay at the
bitline differential and the isolation gate into the dout load. Sense enable follows the
replica bitline: from the replica word line's half swing, the replica cells draw
c_replica (vdd - v_trip) from it, with a current that rises in a straight ramp to
replica_cells i_cell over the rest of the word line's rise, and the se stage then adds its
own delay. The differential is the cell's read current times the time from the word
line's half swing to sense enable, over the bitline capacitance. The latch delay is t_latch + tau_latch ln(v_latch / differential).
Retention leakage a bit is i_leak exp((T - temp) / t_leak + (V - vret) / v_leak) at the
corner's temperature and rail. The periphery rail after a wake charges through the 20 um
finger and then through the whole header into the periphery's capacitance, and an access
before it has settled to 98% reads as unknown.

The bench ``model`` (scripts/model_bench.py) characterises these parameters at the
corner it runs at, from the netlists that signoff supplies. Nothing is typed in from an
earlier run. The tt column is from ``signoff sim signoff/fusret.toml model --corner tt
--samples 0`` of 2026-12-25, bit 0 the drawn column's extraction.

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
     - at tt
   * - cell read current, bl and wl at vdd (uA)
     - bitcell, operating point
     - 62.6
   * - bitline capacitance seen by the differential, blb floating (fF)
     - drawn column, 10 uA drawn from bl for 0.5 ns
     - 30.5
   * - clk to clk_acc (ns)
     - read-path deck: fusret_ctrl, timing, decoder, replica column and headers, the column
       as bit 0 and 15 sense fixtures
     - 0.299
   * - clk_acc to the word line at half swing (ns)
     - read-path deck
     - 0.877
   * - clk_acc to the replica word line at half swing (ns)
     - read-path deck
     - 0.876
   * - replica word line from half to full swing, as a straight line (ns)
     - read-path deck, from its half and 90% points
     - 0.068
   * - replica cells on the replica word line
     - counted in the replica column's netlist
     - 11
   * - replica bitline level at which se crosses half swing (V)
     - timing block, DC sweep of rbl with the read window open
     - 0.766
   * - replica bitline capacitance down to that level (fF)
     - replica column and timing block, the replica cells' current drawn from rbl
     - 50.7
   * - replica bitline at the trip level to se at half swing (ns)
     - read-path deck
     - 0.089
   * - latch delay, se to q, at v_latch (ns)
     - read-path deck, bit 0 (the drawn column)
     - 0.294 at 260 mV
   * - latch time constant (ps)
     - 15 sense amplifiers on a ladder of bitline loads
     - 15.8
   * - q to dout with 20 fF and a buffer input (ns)
     - read-path deck, slowest bit
     - 0.151
   * - leakage a bit at the corner (nA), its temperature and rail constants (C, V)
     - one column built from its leaves, periphery rail at 0 V, operating points
     - 0.0074, 20.6, 0.80
   * - wake edge to hp_n and hp2_n at half swing (ns)
     - read-path deck, wake edge
     - 3.86, 7.43
   * - header resistance, 20 um finger and whole periphery header (Ohm)
     - power_switch, operating points at 50 uA and 5 mA
     - 879, 10.8
   * - periphery rail capacitance (pF)
     - decoupling, timing, decoder, replica column and 16 columns, 1 MHz small signal
     - 8.48

At tt the same bench times one transistor read of the whole macro (a wake and two
complementary reads, bit 0 the drawn column's extraction) and compares the model with it.
The model gives 1.771 ns against 1.819 ns, an error of 2.6% against the 15% of the row
model_agreement, and puts se 1.030 ns after clk_acc, as the read-path deck does. Its
differential at se, 315 mV at tt, lies above the bitline bench's 250 mV, because it takes
the cell's current at full word line and full bitline from the word line's half swing on.
The latch delay depends on the differential only through its logarithm, so the access time
is not moved much by it.

The model's leakage follows one exponential in temperature, fitted to its own block runs
at the corner and 30 C from it toward the middle of the range. At ff the transistor
retention bench lies 3% below the model at 85 C and 22% and 31% below it at 55 C and
25 C (``make plots`` of 2026-12-25, see the plot below), so a model figure is an upper
estimate of the leakage.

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

The flow bench of the same sign-off run routed the sequencer with no detailed-route or
antenna violation, and its worst setup slack was 0.400 ns (slow corner, at clk_acc) and its
worst hold slack 0.241 ns (fast corner), against a minimum of 0 for both.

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

``make plots`` makes every plot again from fresh runs. The captions name the runs that
made the plots here.

.. figure:: plots/read_ss.png

   A read of word 0xA at ss, 1.08 V, 0 C from ``make plots`` of 2026-12-25, 04:24 UTC,
   which ran ``signoff sim signoff/fusret.toml macro --corner ss --at temp=0``, bit 0 the
   drawn column's extraction, se from the replica bitline. The word line falls about
   0.7 ns after se, by which time blb is near 0 V, and the latch's kickback dips bl when
   se rises. The bench's 1 ns step limit rounds the edges.

.. figure:: plots/wake_ss.png

   The first wake-up of the same run, from the state of a long sleep (vddp at 0 V, vdda
   at vret): ret falls 1 ns after an edge, the headers hand the array rail from vret to
   vdd, the periphery rail charges in two steps, and the first read returns word 0x0.

.. figure:: plots/retention_leakage.png

   Retention leakage a bit against temperature at the ff corner, from the model (lines,
   the model bench at ff of the same ``make plots``) and from the transistor retention
   bench (points, ``signoff sim signoff/fusret.toml retention --corner ff --at
   temp=25,55,85 --at vret=0.67,0.7,0.73`` of the same ``make plots``, bit 0 the drawn
   column's extraction).

.. figure:: plots/butterfly_read_ff_85c.png

   Read butterfly of the nominal cell at ff, 1.32 V, 85 C, the worst read SNM corner
   (bitcell schematic, the same ``make plots``).

.. figure:: plots/column_layout.png

   The drawn column (build/layout/column.gds from layout/column.py, drawn by
   scripts/plot_layout.py), turned to read along the page: 16 mirrored cells, write
   driver and precharge, and the sense amplifier. Inset (a) shows rows 8 and 9 about their
   shared edge, inset (b) the sense amplifier's input pair in ABBA units with a dummy at
   each end.

Energy by block
---------------

The macro's netlist feeds every block through a zero-volt source of its own, an ammeter
that carries no signal: the timing block, the row decoder, the replica column, bit 0's
drawn column, the precharge, write driver and sense amplifier of each load column
(bits 1 to 15), and the power switch's vddp and vdda outputs. The sequencer's share is
the vdd pin's current less what enters the headers, and the headers' loss is what enters
the power switch less what leaves it on vddp and vdda. The dout loads' share is the
charge that the sequencer's output stages push into them from vdd, and the clock input's
is what the bench's clock buffer spends, which lies outside the macro's supply. Each figure
is a block's supply energy in one 20 ns cycle at tt, 1.2 V, 25 C: the mean of the three
back-to-back reads that end the macro bench, of its four accepted writes, and of its one
clocked idle cycle with ce low (``signoff run signoff/fusret.toml`` of the clean-clone CI that ended at 12:22 UTC on 2026-12-25,
macro bench at tt, the decoder, replica column, timing block and bit 0's column from their
extractions).

.. list-table:: Supply energy a cycle by block, tt (pJ)
   :header-rows: 1

   * - block
     - read
     - write
     - idle
   * - sequencer (fusret_ctrl, less its dout loads)
     - 0.735
     - 1.321
     - 0.087
   * - dout loads
     - 0.276
     - 0.000
     - 0.000
   * - row decoder with the replica row
     - 0.469
     - 0.472
     - 0.000
   * - timing block
     - 1.199
     - 0.563
     - 0.000
   * - replica column
     - 0.133
     - 0.108
     - 0.000
   * - precharge and bitlines, bits 1 to 15
     - 0.459
     - 0.690
     - -0.004
   * - sense amplifiers, bits 1 to 15
     - 2.536
     - 0.035
     - 0.007
   * - write drivers, bits 1 to 15
     - 0.000
     - 0.014
     - 0.000
   * - bit 0's drawn column (precharge, sense amplifier, write driver)
     - 0.262
     - 0.052
     - 0.001
   * - array cells (vdda)
     - 0.001
     - 0.035
     - 0.000
   * - headers' loss
     - 0.100
     - 0.015
     - 0.000
   * - decoupling and what the ammeters do not split
     - -0.006
     - 0.001
     - 0.006
   * - total from vdd and vret, measured
     - 6.164
     - 3.305
     - 0.097
   * - clock input (the bench's buffer, outside the macro)
     - 0.068
     - 0.069
     - 0.068

The last block row is what the periphery's ammeter measured less the blocks on vddp, so the
rows add up to the total; it stays under 0.01 pJ. A read costs 6.16 pJ at tt. The sense
amplifiers of bits 1 to 15 take 2.54 pJ of it (41%), about 0.17 pJ each, and bit 0's drawn
column another 0.26 pJ: in every read each latch's p nodes, which carry the 12 um input
pair's drains, and one of its o nodes fall, and the reset devices charge them again to
vddp while se is low. The timing block takes 1.20 pJ (19%), of which charging se's
370 fF (293 fF of wire and 16 latch tails) is about 0.53 pJ by C V squared, and the
sequencer 0.74 pJ with 0.28 pJ more into its dout loads. The precharge and bitlines of
bits 1 to 15 take only 0.46 pJ (7%): at tt the read word line falls 0.47 ns after se, and
the low bitline's further fall in that time is a small part of that share. Cutting the word
line nearer se (Design review, row 42) would save a part of those 7% and was not built;
the amplifiers' cycle is the largest share and is the next cut (signoff/pending,
energy_next_cut). A write costs 3.31 pJ, led by the sequencer (1.32 pJ) and the precharge
that restores the written bitlines (0.69 pJ), and a clocked idle cycle 0.097 pJ, almost
all of it the sequencer and its clock.

Drawn blocks and floorplan
--------------------------

Four blocks are drawn, each by a short gdstk script under layout/ that reads its device
sizes from the block's schematic, and each is signed off in a configuration of its own
that lists it alone: DRC with the kit's deck, LVS of Magic's extraction with netgen, the
project's own LU.b and wide-metal check, and one row on its extraction.

.. list-table:: Drawn blocks (outlines from their GDS)
   :header-rows: 1

   * - block
     - size (um)
     - own row on its extraction
   * - column (x16)
     - 5.06 pitch, 82.34 tall
     - read access at ss, 0 and 85 C, with the column as bit 0 of the macro
   * - row_decoder
     - 22.78 x 52.92
     - word lines wrong over all 16 addresses and the replica row, every corner
   * - replica_column
     - 5.06 pitch, 40.34 tall
     - word line to se at ss, 1.08 V, 85 C inside 0.243 to 0.320 ns
   * - timing
     - 31.47 x 22.12
     - word line to se at ss, 1.08 V, 85 C inside 0.243 to 0.320 ns

The decoder is pitch-matched to the cell rows, two word-line stages for every two rows,
and each word line leaves on Metal3 at its row's height. The replica column abuts bit 15
with its pre_n, vddp and vss rails at the column's heights, rwl on a Metal4 strap, and
rbl leaves at its bottom edge into the timing block, whose se stage (56 fingers) sits next
to rbl and sets the block's width. The timing block's logic rows fill half of that width.

.. figure:: plots/floorplan.png

   The macro's floorplan from the drawn blocks' GDS outlines (filled) and the blocks not
   drawn yet (hatched, sized from their schematics): the array and retention headers
   along the array rail, the periphery header row with the MOS decoupling under the sense
   amplifiers, and the sequencer's routed block from the stock flow, its 2,244 um2 of
   cells placed at the flow's 30% utilisation. Made by ``make block-plots``
   (scripts/floorplan.py).

The estimated outline is 135 x 191 um, 25,800 um2, or 101 um2 a bit. The kit's
RM_IHPSG13_1P_256x16_c2_bm_bist macro holds 4,096 bits in 28,127 um2 (its Liberty), 6.9 um2
a bit. fusret spends most of its area on what a 256-bit array cannot share: the sequencer
with its power states, the headers for the 1,400 um periphery switch, and a sense
amplifier and write driver on every bitline with no column mux.

.. figure:: plots/row_decoder_layout.png

   The drawn row decoder (build/layout/row_decoder.gds, ``make block-plots``), turned to
   read along the page: the word-line stages in pairs, the predecoders and the enable gate.

.. figure:: plots/replica_column_layout.png

   The drawn replica column, turned: sixteen replica cells on rwl, the precharge, the
   write driver's drain load and the sense amplifier's input load.

.. figure:: plots/timing_layout.png

   The drawn timing block: the se stage along the top beside rbl, the enables, and the
   long-channel delay chain with the precharge release.

What was not run
----------------

- The model's own transistor read runs at tt only. At the other corners the macro bench
  of the same run stands beside it.
- The routed netlist of the sequencer is not simulated at transistor level, and KLayout
  DRC and LVS are not run on the flow's GDS.
- The extraction of the column is capacitance only, so the resistance of the periphery
  rails reaches no bench. No noise is simulated in transient, because ngspice devices are
  silent there.
- The column, the decoder, the replica column and the timing block are drawn. The
  headers and the decoupling are schematics, the sequencer is simulated from its Yosys
  netlist, the wires between blocks are estimates, and the top level has no layout and no
  LVS netlist.
- Retention leakage on the transistors is a sign-off row at ff only. The other corners and
  the temperature sweep of the plot are recorded runs (Recorded runs).
- The macro bench was not run at the corner crossings with the replica bitline; the
  bitline, sense_offset and decoder benches were (Recorded runs, "Corner crossings").
- The project's row bl_swing_mean is missed at the top (341 mV at fs and 305 mV at ff
  against 300 mV) and stands in signoff/pending with its attempts.
- Items that are missed without failing a limit are listed in signoff/pending: the
  bitline differential's sigma at ss and sf (up to 25.6 mV against the 20 mV budget),
  clock to address at ss (0.67 ns against 0.4 ns), the kickback of the sense amplifier
  onto the bitline, the CPU time of an offset sample, the amplifiers' share of the read
  energy as the next cut, and the agreement of the bitline and macro benches within 5 mV.
