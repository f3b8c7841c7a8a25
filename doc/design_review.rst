Design review
=============

The plan of fusret was reviewed before design work, and reviewed again later from the
specification and the plan alone. The landed first cut was then read block by block with
its tt macro waveforms (rows 18 to 24), and the plan for the drawn column was read from
the specification, the plan, the kit notes and the tree (rows 25 to 29). Building the model, the logic bench and the
flow, and plotting the wake, showed three more cases (rows 30 to 32). The landed macro was
then run on a fresh clone, its bitline bench rerun at ss, 1.08 V, 85 C, and the plans for
a replica-bitline sense enable and for drawing the periphery read from the specification,
the plan, the kit notes and the tree (rows 33 to 40). The landed replica was run once more
on a fresh clone, and the plans for the measured energy, the drawn periphery, the top
level and the views read again (rows 41 to 49). Every finding below was worked through against the kit's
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
       clock stopped, no error after the wake (Recorded runs).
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
       error. In Icarus, benches/logic_tb.sv checks that dout stays 0 from each entry to
       the first read after the wake, and benches/logic_reset_tb.sv counts unknown
       outputs after reset (rows logic_bench and logic_reset).
   * - 5
     - vret applied before vdd lifts the always-on rail through both headers.
     - moderate
     - Supply order in the datasheet: vdd before vret, vret removed first.
     - Recorded power-up run benches/recorded/supply_order.sp at ss, 0 C and ff, 85 C:
       55 uA from vret and a 5.5 mV lift of vdd through 100 ohm at ff, 85 C with vret
       first (Recorded runs).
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
     - Timed tt run of the macro bench, recorded in Recorded runs, with its points a cycle.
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
     - macro bench prints ivret_active_ua: 0.55 nA into vret at ff, 85 C (Recorded runs).
   * - 13
     - With the default sparse solver the macro cannot finish inside the run limit.
     - serious
     - The macro bench runs with option klu and a bench minutes setting.
     - Timed tt macro run, and the same run with the default solver, whose figures
       agreed to the last digit (Recorded runs).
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
     - The bl and blb wire estimates sat inside the column's simulation schematic until
       the column was drawn. They now sit in the load copy only (row 28), and bit 0 is
       simulated from its extraction.
     - bitline bench and bl_margin goal on the extracted bit 0.
   * - 17
     - Twelve of the sixteen word lines were never selected, so a miswired row decoder
       passed every row.
     - moderate
     - A transistor bench of row_decoder steps through all 16 addresses.
     - decoder bench and decoder_function row, every corner: exactly the addressed word
       line rises, and none with wl_en low or iso high.
   * - 18
     - `make macro`, the first command of the README, ran 16 minutes on a fresh clone and
       ended in a make error without its word report, because `signoff sim` exits non-zero
       when a row misses.
     - serious
     - The target prints the report and exits 0 whenever the bench ran, and says how
       signoff sim exited. Only `make test` judges rows.
     - `make macro` on a fresh clone, timed in Recorded runs.
   * - 19
     - The read ran at nearly full swing: the low bitline was near 0.1 V when se fired
       (bit-0 differential 799 mV at tt, 999 mV at ff, 403 mV at ss), so read energy,
       vddp droop and access time paid for margin that nothing used.
     - serious
     - The read word line ends when se rises (spice/timing.sp). se follows the word line
       by one delay pair of 0.45 um channel, placed for the bitline margin on the
       extracted column (differential at se at tt about 500 mV against 799 mV before).
     - bitline and macro benches: differential at se, read energy and access time at every
       corner in Recorded runs; bl_margin goal.
   * - 20
     - The sense amplifier's offset sigma was 23.8 mV against its 10 mV budget, set by the
       latch devices, and the high bitline was kicked down by about 0.38 V when se fired.
       Both eat the margin once the swing is small.
     - serious
     - The StrongARM was resized (spice/sense_amp.sp): a 12 um by 0.13 um input pair
       in 8 fingers, 3 um by 0.25 um latch NMOS, a 2.5 um tail, and o1 and o2 held at
       vddp for one inverter pair after se, so that the input pair's difference builds
       before the latch can act. The kickback after the decision is still 0.3 to 0.4 V
       on a floating bitline and stands open in signoff/pending.
     - sa_offset_sigma row (50 samples, every corner), kick_mv of the sense_offset bench,
       bl_margin goal.
   * - 21
     - vddp drooped 6.8% at ff against the project's 5% row.
     - moderate
     - The smaller swing moved little of the charge in the sense window, because a read
       discharges the bitlines into vss, and the resized amplifier draws more. The droop
       is mostly the drop across the periphery header while se fires, so its main
       fingers grew from 400 um to 1400 um at the minimum hv length (Design failures).
     - vddp_droop row, every corner.
   * - 22
     - The cell ratio of 2.75 left 48 mV of read SNM margin, paid in area and retention
       leakage.
     - moderate
     - Pull-down 0.45 um (cell ratio 2.25), set from read SNM at ff and fs under mismatch
       with 27 mV of margin (Bitcell sizing). It buys 0.12 nA a bit of retention leakage
       and 2% of cell area.
     - read_snm and retention_leakage rows.
   * - 23
     - CI took 1,829 s before the drawn column, the model and the flow existed. Every macro
       run used reltol 1e-4 after one ss run stopped on the vret node, and one cost 16.4
       minutes.
     - serious
     - The ss stop was traced to se firing onto a nearly full-swing bitline pair, which the
       smaller swing removed. The macro runs at the default tolerance with a 1 ns step
       limit (read access within 24 ps and droop within 0.25 points of reltol 1e-4 at tt),
       and the offset search was made cheaper (it replays the real driver's recorded se edge; 7.1 s a sample in the clean-clone CI against the 5 s budget, which stands open).
     - CPU time of each configuration in Recorded runs, and the time that .ci/run prints.
   * - 24
     - scripts/macro_check.py skipped a dout bit whose expected edge it did not find, so
       read access could leave bits out unseen.
     - moderate
     - Every bit whose value changes between reads must show its edge inside the cycle,
       or it counts as an error and read access is withheld.
     - tests/test_macro_check.py (an edge before the clock, at two reads).
   * - 25
     - column.toml listing the column alone cannot build LVS or column_read, because
       spice/column.sp instantiates leaves that it does not define and a bench gets its
       cells from the configuration.
     - serious
     - column.toml lists the column's leaves and the macro's other blocks as cells with no
       layout, so they are only noted.
     - Superseded by row 33: listing the leaves with no layout made the read_access row of
       column.toml "met on the schematic", which fails it.
   * - 26
     - se placed on the schematic with a grounded wire estimate loses margin on the
       extraction, because the twin bitlines couple and a floating blb counts the coupled
       part twice.
     - serious
     - The load copy and the sense_offset bench carry 5 fF of bl-to-blb coupling. The
       drawn column runs vdda between bl and blb and vss shields at both edges, so the
       extraction shows 0.11 fF of coupling and 14.0 fF of wiring a bitline.
     - bitline bench and bl_margin goal on the extracted bit 0.
   * - 27
     - A layout fault cannot be caught in fusret.toml, and a circuit fault inside the
       column never reaches the extracted bit 0.
     - moderate
     - The layout fault (mirrored cells without their row offset) sits in column.toml and
       fails drc. The circuit fault (access devices given the pull-down width) aims at the
       read_snm leaf bench.
     - faults check of each configuration.
   * - 28
     - column_load is typed from column.sp, so removing the wire estimates from column.sp
       would silently drop 315 fF from the 15 load columns.
     - moderate
     - scripts/gen_netlists.py adds the bitline estimates to column_load from its own
       constants and refuses a column.sp that holds a capacitor.
     - tests/test_gen_netlists.py.
   * - 29
     - column_read cannot start powered and idle, because reset always enters retention,
       and an unknown first dout could drop bits from read access unseen.
     - moderate
     - column_read starts as the macro does and wakes on its first edge with no dwell.
       Every expected edge must be found (row 24).
     - column_read in CI.
   * - 30
     - The macro bench started from uic, so fusret_ctrl's reset had not settled in its
       first 0.1 ns and the headers conducted: the first wake began with vddp at 0.28 V and
       vdda below vret, not from the state of a long sleep.
     - moderate
     - The macro, column_read and model_read decks start from an operating point that holds
       the cells, vdda and vddp by .ic and solves fusret_ctrl in reset.
     - macro bench at every corner in CI (its initial solution holds vddp at 0 V); the
       wake-up plot of the datasheet.
   * - 31
     - The model ignored hp2_n, so a sequencer that never closed the main periphery header
       still read correctly around it.
     - moderate
     - An access with hp2_n off is early in the model and reads as unknown.
     - logic bench (the model's early-access counter must stay 0).
   * - 32
     - A logic slip that moves hr_n and ha_n together inside one time step is invisible to
       the logic bench, because the kit cells carry no delay in Icarus.
     - moderate
     - None in the model bench. The header edge order is checked by event count in
       tests/ctrl_tb.sv on the RTL and its netlist.
     - tests/test_ctrl_rtl.py.
   * - 33
     - Row 25's fix was wrong. A cell listed in a configuration of kind analog with no
       layout makes every row whose bench runs it "met on the schematic", which fails the
       row, so column.toml's read access could never pass.
     - serious
     - column.toml lists the drawn column alone. spice/column.sp includes its four leaf
       files for LVS, and column_read includes the undrawn blocks itself as the column's
       surroundings. The load copy drops the includes, so no subcircuit is defined twice.
     - column.toml SIGNOFF PASS in CI, read access on the extraction at ss, 0 C and 85 C.
   * - 34
     - At ss, 1.08 V, 85 C the differential at se was 163 to 368 mV, mean 233 and sigma
       56 mV over 30 samples, so mean - 4.5 sigma was negative. The word-line-to-se time
       spread 0.178 to 0.350 ns, because the window was one delay pair that mismatches
       apart from the decoder path. At ff and fs the same pair gave 600 to 755 mV.
     - serious
     - se comes from a replica bitline that the word-line path drives
       (spice/replica_column.sp, the NOR se stage of spice/timing.sp), so the window
       follows the cell's discharge.
     - The project's rows bl_diff_mean_ss_hot and bl_diff_sigma_ss_hot and the goal
       bl_margin_ss_hot in CI; the lock's bl_margin goal; a recorded 300-sample bitline
       run at ss, 1.08 V, 85 C (Recorded runs).
   * - 35
     - Replica targets of 200 to 350 mV mean and a sigma under 15% of the mean cannot
       meet the margin goal, which pairs the lowest mean with the largest sigma over the
       corners.
     - serious
     - Targets from the goal: mean 200 to 300 mV and sigma at most 30 mV at every corner
       and at ss, 85 C, so (200 - 4.5 x 30) / 7.7 = 8.4.
     - The project's rows bl_swing_mean and bl_swing_sigma at the five corners, and the
       two ss, 85 C rows.
   * - 36
     - A replica word line from a copy of the last NAND and driver skips the decoder's
       enable gate, and a replica cell with its node tied to vss pulls more than a cell,
       so rbl trips early and the differential comes from the se buffer's delay.
     - serious
     - rwl is a 17th decoder row on the decoder's own enable net with its address inputs
       tied high, loaded like a word line. Each replica cell holds its rbl-side node low
       through its own pull-down. k = 11 was chosen from the simulated word-line-to-se time.
     - decoder bench: rwl judged in every step and rwl_skew_ns printed (0.7 to 1.5 ps from
       the word line at the crossings, with every row on the macro's 12.1 fF wire
       estimate). bitline bench: wl_to_se_ns and the differential at every corner.
   * - 37
     - The top level cannot pass LVS against spice/fusret.sp, which holds ideal wire
       capacitors, defines none of its blocks and uses the Yosys netlist of the sequencer
       rather than the stock flow's routed one.
     - serious
     - An LVS netlist of the top level typed from the same tables, with the sequencer from
       the flow's final netlist. Not built yet: the top level is not drawn.
     - Open in signoff/pending (review_top_level_lvs).
   * - 38
     - Extraction is capacitance only, so the resistance of the vddp rails never reaches a
       bench, while two narrow rails across 16 columns come to an estimated 7 to 11 Ohm
       against about 2 Ohm that the droop leaves.
     - serious
     - vddp strapped from an upper metal, its resistance measured from the drawn geometry
       by the project's own script, held to 1 Ohm and carried into the schematic. Not
       built yet: the periphery is not drawn.
     - Open in signoff/pending (review_rail_resistance).
   * - 39
     - Every further drawn block, the replica in every bench and the ss, 85 C samples add
       CPU time, which would put CI past 30 minutes.
     - moderate
     - The CPU table is rebuilt with every configuration's runs. The decoder bench loads
       its word lines with the 32 access gates of each row instead of 256 whole cells.
       Each drawn block's own configuration runs one row with its cheapest bench at the
       fewest corners that it needs (the bitline bench at ss, 85 C for the replica column
       and the timing block).
     - CPU time of each bench and each configuration in Recorded runs, with the CI
       time and CPU-minutes.
   * - 40
     - The latch's kickback dips the high bitline while the read word line is still up
       after se, and no bench checked that the read cell keeps its data.
     - moderate
     - A dynamic read-stability row. Its margin needs no change to the kickback.
     - read_stability row at every corner, 30 samples, from the bitline bench.
   * - 41
     - The replica was expected to cut active power by halving the swing at se, yet the
       read energy rose, and nothing measured where the energy goes.
     - serious
     - The macro's netlist feeds each block through a zero-volt source of its own: the
       timing block, the decoder, the replica column, bit 0's column, the vddp and vdda
       outputs of the power switch, and the precharge, write driver and sense amplifier of
       every load column. The sequencer and the headers' loss follow from Kirchhoff's law
       at vdd, and the dout loads' charge from ammeters in the bench. The macro sequence
       ends with a clocked idle cycle.
     - macro bench at tt: energy a read, write and idle cycle by block (datasheet,
       "Energy by block").
   * - 42
     - At ss, 85 C the read word line falls 0.77 ns after se, while the low bitline runs
       on towards 0 V.
     - moderate
     - Decided from the energy table: the precharge and bitlines take a small share of a
       read and the sense amplifiers the largest, so the word line is not cut nearer se,
       and the amplifiers' share is named as the next cut.
     - macro bench: wl_after_se_ns and the energy table at every run.
   * - 43
     - The sense amplifier's offset sigma rose when se came from the NOR stage, and the
       cause was not traced.
     - serious
     - Traced with the replayed edge stretched: the faster edge is the cause (Design
       failures, "Offset rise with the replica's se edge"). se now carries its real wire,
       which slows it, and the edge was not slowed further because that widens the
       differential's spread.
     - sense_offset bench at tt and ff with edge_stretch 1, 2 and 4, 50 samples; the
       sa_offset_sigma row at every corner.
   * - 44
     - The periphery plan carried the replica's finished criteria a second time.
     - moderate
     - The work was planned again with one set of criteria.
     - None needed: no design file is affected.
   * - 45
     - CI took 1,709 s on 8 cores and 167 CPU-minutes, and the configurations ran one
       after another, so four more drawn blocks would put it past 30 minutes.
     - serious
     - The bitline bench's fifteen load columns and sense_offset's fifteen load
       amplifiers run as one copy with m=15 on every device (a nominal run at tt 22.8 to
       13.1 s and 15.2 to 9.2 s; the differential moved under 0.002 mV at a 10 ps step),
       and the bitline bench keeps its 20 ps step limit. ``make signoff`` runs
       fusret.toml on every core and the block configurations one after another beside
       it as one more process (scripts/signoff_all.sh), printing each verdict.
     - CI time and CPU-minutes with the CPU table in Recorded runs (1,229, 1,211 and
       1,264 s, 137, 135 and 138 CPU-minutes on 8 cores, in the last three clean-clone
       runs).
   * - 46
     - A wire-load table from the whole macro's extraction would count the drawn blocks'
       own wiring twice, rbl's above all.
     - serious
     - Not built: the top level is not drawn. rbl's top-level estimate was removed where the
       replica column is drawn (its extraction holds rbl's wire), and a run with the
       replica's schematic sets it through the rbl_wire parameter. The load columns now
       carry the drawn column's own extracted wiring of every row-wide net, which showed
       that se carries 293 fF rather than 12.1 fF.
     - Unit tests of the generated netlists; bl_swing_mean on the drawn blocks. The table
       itself stays open in signoff/pending.
   * - 47
     - A configuration that lists one drawn block alone simulates bit 0 from spice/column.sp
       without its wire, so a differential row there reads high.
     - serious
     - The replica column's and the timing block's own row is the word line to se time at
       ss, 1.08 V, 85 C; the decoder's is its function over all 16 addresses and the
       replica row. The differential on the drawn blocks is judged in fusret.toml, where
       the column is extracted too.
     - wl_to_se rows of signoff/replica_column.toml and signoff/timing.toml,
       decoder_function of signoff/row_decoder.toml, fusret.toml's bitline rows.
   * - 48
     - The views would disagree on names (addr0 against addr[0], fusret_model against
       fusret).
     - serious
     - One set of names in every view. Not built yet: the top level, the LEF and the CDL
       come with the drawn macro.
     - Open in signoff/pending (review_view_names).
   * - 49
     - Every configuration must include locked limits of its own name, and a Liberty had
       no configuration that could judge it.
     - serious
     - The lock holds limits for row_decoder, replica_column, timing, power_switch and
       macro, copied into signoff/, and each new configuration includes its own. The
       Liberty and its configuration of kind models are not built yet.
     - Lock check of every configuration; the Liberty stays open in signoff/pending
       (review_liberty).
   * - 50
     - rst_n falling within a period after an edge that accepts a write moves the decoded
       row under the write pulse and overwrites word 0.
     - serious
     - The datasheet forbids it (Pins, Power states); the logic is unchanged.
     - None in this project.
