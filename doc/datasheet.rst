fusret datasheet
================

fusret is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2 with a retention
mode. In retention the array is held on the vret rail (0.67 to 0.73 V) through a
thick-oxide header while the periphery is switched off. The sequencer, fusret_ctrl, is
always on and turns one registered power request into the three header gates through kit
delay cells, so the clock can stop as soon as the command has been sampled.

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
     - read data, held until the next read; 0 in retention and until the first read after it
   * - ready
     - out
     - 1 when the next rising edge accepts an access
   * - vdd, vret, vss
     - supply
     - 1.08 to 1.32 V, 0.67 to 0.73 V, ground

Operation
---------

An access is accepted at a rising edge that samples ce = 1 and ret = 0 while ready is 1.
The address and data registers load at that edge and the access runs self-timed from it:
precharge is released, the word line rises once the address is decoded, the sense
amplifiers fire after a delay chain, and the word line falls and precharge returns once
the latches have resolved. A read drives dout before the next edge. A write leaves dout
unchanged. The clock's low phase is not used.

Accesses sampled while ready is 0, and every access sampled with ret = 1, are ignored.
This includes the edge that enters retention: a write presented together with ret = 1 is
not performed.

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
the retention header after the non-overlap delay. ready falls at that edge.

Exit: the rising edge that samples ret = 0 turns off the retention header at once, turns
on the array header after the delay and the periphery header in two steps, and raises
ready. The next rising edge lowers iso and already accepts an access. With ret falling
1 ns after an edge, the first read therefore starts two edges later, about 40 ns at
50 MHz.

rst_n puts the power request into retention. A reset never floats vdda, never turns both
array-rail headers on and never loses data. After reset the macro wakes on the first edge
that samples ret = 0. The array content at power-up is undefined.

Supply order
------------

vdd must be up before vret is applied, and vret must be removed before vdd falls. With
vdd at 0 V both array-rail headers conduct, vret lifts the always-on vdd rail, and
fusret_ctrl starts in an unknown state.

Characteristics
---------------

The figures below come from the whole sign-off run ``signoff run signoff/fusret.toml`` of
2026-12-24 that ended at 19:28 UTC, on a fresh clone. The macro benches simulate bit 0 from
the drawn column's extraction and every other block as a schematic with estimated wire
loads. The SNM figures come from the bitcell schematic. The README's results tables list
every row from that run.

.. list-table::
   :header-rows: 1

   * - figure
     - worst corner
     - limit
   * - read access, clock edge to dout (ns)
     - 2.96 (ss, 1.08 V, 85 C)
     - 5
   * - wake-up, ret falling to the first correct read (ns)
     - 41.8 (ss, 1.08 V, 0 C)
     - 50
   * - active power at tt, 50 MHz, alternating read and write (mW)
     - 0.188
     - 0.3
   * - retention leakage a bit at vret = 0.73 V (nA)
     - 0.68 (ff, 85 C)
     - 2
   * - read SNM at 1.32 V, mean - 3 sigma (mV)
     - 107 (ff, 85 C)
     - 80
   * - hold SNM at 0.67 V, mean - 3 sigma (mV)
     - 159 (fs, 0 C)
     - 60
   * - vddp droop in the sense window (%)
     - 4.3 (ff, 85 C)
     - 5

The bitline margin, (mean - 4.5 sigma of the differential at se) over the sense
amplifier's offset sigma, is 14.4 against a minimum of 6: the differential's worst mean is
272 mV (ss) and its worst sigma 36 mV (fs), and the offset sigma is 7.7 mV (ff, 50
samples). At the crossing ss, 1.08 V, 85 C the margin is not shown; see signoff/pending.
