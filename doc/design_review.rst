Design review
=============

The plan of fusret was reviewed before design work, and reviewed again later from the
specification and the plan alone. Every finding below was worked through against the kit's
figures, and the design was changed where it failed. No limit was eased. The last column
names the bench, row or recorded run of this project that covers the case, and says where
that coverage is still open. Open items are also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The retention header closed only on a third clock edge. A system that stops its
       clock once ready falls leaves vdda floating, and at ff, 85 C it decays below 0.6 V
       in about 1.4 us, so every word is lost.
     - serious
     - The handover is self-timed from the sampling edge. One registered request drives
       all three header gates through kit delay cells (rtl/fusret_ctrl.sv), and reset puts
       the request into retention.
     - macro bench: the clock stops for 200 ns in retention and the array is read back.
       tests/ctrl_tb.sv checks the gate order in Icarus. Recorded run
       benches/recorded/reset_dwell.sp at tt and ff, 85 C: rst_n low for 5 us with the
       clock stopped, no error after the wake (doc/runs.rst).
   * - 2
     - Wake-up counted from the sampling edge hides a whole period when ret falls just
       after an edge.
     - moderate
     - ret falls 1 ns after an edge in the macro bench, and wake_ns counts from that fall.
     - wake_up row, every corner.
   * - 3
     - The wake started with vddp and the bitlines still charged, so the inrush and the
       precharge from 0 V were never simulated.
     - serious
     - The macro bench starts from uic: cells holding the pattern on vret, vddp and every
       periphery node at 0 V, headers in the retention state, reset low.
     - function_tt, function and wake_up rows.
   * - 4
     - After a wake, dout showed the power-up state of the sense latches.
     - moderate
     - iso resets the SR latch in sense_amp and gates dout in fusret_ctrl.
     - macro bench counts any dout bit at 1 before the first read after each wake as an
       error. The Icarus reset test of the model is not built yet (pending key logic_bench).
   * - 5
     - vret applied before vdd lifts the always-on rail through both headers.
     - moderate
     - Supply order in the datasheet: vdd before vret, vret removed first.
     - Recorded power-up run benches/recorded/supply_order.sp at ss, 0 C and ff, 85 C:
       55 uA from vret and a 5.5 mV lift of vdd through 100 ohm at ff, 85 C with vret
       first (doc/runs.rst).
   * - 6
     - One column on wl, se, pre_n and wr_en, 1/16 of the load, moves se by about 0.2 ns
       at ss.
     - serious
     - The bitline bench hangs 15 load columns on those nets, and the sense_offset bench
       clocks the amplifier from the timing block's se driver with 16 amplifiers on it.
     - bitline and sense_offset benches; the macro bench prints bl_diff_mv for bit 0.
   * - 7
     - A 56-cycle macro run takes 20 to 45 minutes, and CI 45 to 70.
     - serious
     - About 18 edges with four addresses, the clock stopped in the dwell, dout loaded by a
       buffer input.
     - Timed tt run of the macro bench, recorded in doc/runs.rst, with its points a cycle.
   * - 8
     - A read that resolves the wrong way can still give a short access time.
     - moderate
     - scripts/macro_check.py prints read_access_ns only when every read was correct.
     - read_access row at ss, 0 C and 85 C.
   * - 9
     - A 5% droop over the whole cycle priced the bitline restore after writes.
     - moderate
     - Droop is judged from wl_en rising to q valid, and vddp must be back within 10 mV by
       the next edge.
     - macro bench prints vddp_droop_pct and vddp_edge_deficit_mv.
   * - 10
     - se proven on the worst of 30 samples is about 2 sigma, not the weakest of 256 cells.
     - serious
     - bl_margin is (mean - 4.5 sigma of the differential) over the offset sigma, at least
       6, with the offset sigma from 50 samples.
     - bl_margin goal in CI. The recorded 300-sample bitline run at sf and ss, 0 C is not
       run yet (pending key recorded_bitline_300).
   * - 11
     - The active power table did not add up.
     - moderate
     - Corrected budget of about 2.8 pJ a cycle. Idle cycles gate the register clocks.
     - active_power row; the macro bench prints the average current of vdd and vret.
   * - 12
     - A retention header with its n-well on vret forward-biases its drain junction in
       active mode.
     - moderate
     - The retention header's n-well is on vdda (spice/power_switch.sp).
     - macro bench prints ivret_active_ua: 0.55 nA into vret at ff, 85 C (doc/runs.rst).
   * - 13
     - With the default sparse solver the macro cannot finish inside the run limit.
     - serious
     - The macro bench runs with option klu and a bench minutes setting.
     - Timed tt macro run, and the same run with the default solver, whose figures
       agreed to the last digit (doc/runs.rst).
   * - 14
     - Reads that return the same word leave dout with no edge to time.
     - moderate
     - Consecutive reads return complementary words, including a read right after a write
       to the same word.
     - read_access row.
   * - 15
     - ready rose one edge after the wake edge, so a user waiting for ready lost a period
       and a bench issuing ce early passed. A write sampled with ret = 1 was accepted on
       paper but lost.
     - moderate
     - ready rises on the edge that samples ret = 0, so the next edge accepts an access,
       and iso falls on that edge. An access sampled with ret = 1 is ignored, as the
       datasheet states.
     - macro bench: the first read follows ready, and the write sampled with ret = 1 on
       entry must leave its word unchanged. tests/ctrl_tb.sv checks both edges.
   * - 16
     - Bitline wire estimates placed above the column never reached bl and blb, and would
       stay when the extracted view replaces the column.
     - moderate
     - The bl and blb wire estimates sit inside the column's simulation schematic
       (spice/column.sp), to be dropped for LVS and replaced by the extraction.
     - bitline bench. The margin on the extracted column waits for the layout (pending key
       column_layout).
   * - 17
     - Twelve of the sixteen word lines were never selected, so a miswired row decoder
       passed every row.
     - moderate
     - A transistor bench of row_decoder steps through all 16 addresses.
     - decoder bench and decoder_function row, every corner: exactly the addressed word
       line rises, and none with wl_en low or iso high.
