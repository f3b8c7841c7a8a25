Recorded runs
=============

These runs were made outside CI and are kept here with the command that made them. Each
says whether bit 0 was the drawn column's extraction or a schematic. CI's own figures are
in the README's results table.

Macro tolerance
---------------

The tt macro deck was run three times from the deck that ``signoff sim signoff/fusret.toml
macro --corner tt --at temp=25 --samples 0`` wrote, with only the options line and the
step limit changed, one ngspice process each on a machine busy with other runs. These runs
came before the column was drawn, with bit 0 a schematic without bitline wires, and before
the amplifier was resized.

.. list-table:: Macro bench at tt, schematic
   :header-rows: 1

   * - tolerance, step limit
     - time points
     - CPU time
     - read access (ns)
     - wake-up (ns)
     - active power (mW)
     - vddp droop (%)
     - bit-0 differential (mV)
   * - reltol 1e-4, 200 ps
     - 8,650
     - about 15 min
     - 1.856
     - 40.877
     - 0.1566
     - 6.78
     - 1144
   * - default, 200 ps
     - 4,676
     - 441 s
     - 1.880
     - 40.901
     - 0.1569
     - 6.53
     - 1074
   * - default, 1 ns
     - 2,901
     - 364 s
     - 1.880
     - 40.901
     - 0.1540
     - 6.53
     - 1078

The default tolerance moves read access by 24 ps and the droop by 0.25 points, far inside
the margins of both rows, and the 1 ns step limit changes only the power average by 2%
through the coarser sampling of the supply current. The macro and column_read benches run
at the default tolerance with a 1 ns step limit. The ss stop that had forced reltol 1e-4
is traced in Design failures.

CPU time of each configuration
------------------------------

Every figure below is from the clean-clone CI run of 2026-12-25 that ended at 12:22 UTC
(``/usr/bin/time -v bash .ci/run`` on this eight-core machine, nothing else of this
project running): 1,229 s of wall time and 8,070 s of user and 140 s of system time,
137 CPU-minutes, against 1,709 s and 167 CPU-minutes for the tree before the drawn
periphery. Two later clean-clone runs, on commits whose drawings compare equal, took
1,211 s and 135 CPU-minutes (7,956 s user, 136 s system) and 1,264 s and 138 CPU-minutes
(8,105 s user, 149 s system), and gave the same values. A fourth, on a commit that changed
only the datasheet and the design review, took 1,449 s and 160 CPU-minutes (9,456 s user,
149 s system) and gave the same value in every row of the results tables. A run's time is the span between the first and the last file of its folder
under build/signoff/. ``make signoff`` ran fusret.toml with eight jobs and the drawn
blocks' configurations one after another beside it, so up to ten runs shared the eight
cores and a run's span is about a fifth longer than its CPU time (the spans add up to
about 9,700 s against the 8,210 s of CPU that time measured, set-up, build and unit
tests included).

.. list-table:: Runs of each configuration in CI (span of a run: mean, and longest)
   :header-rows: 1

   * - configuration
     - bench or check
     - runs
     - span of a run
     - sum
   * - fusret
     - macro
     - 6
     - 475 s (489 s)
     - 2,848 s
   * -
     - bitline
     - 180
     - 10.1 s (15 s)
     - 1,821 s
   * -
     - sense_offset
     - 250
     - 7.1 s (10 s)
     - 1,770 s
   * -
     - model
     - 5
     - 161 s (310 s at tt, with the transistor read)
     - 804 s
   * -
     - hold_snm, read_snm
     - 600, 120
     - 0.6 s, 0.7 s
     - 418 s
   * -
     - decoder
     - 5
     - 36 s (39 s)
     - 179 s
   * -
     - flow, retention, logic
     - 1 each
     - 55 s, 18 s, under 1 s
     - 74 s
   * -
     - planted faults
     - 4
     -
     - 125 s of wall time on 8 cores
   * - column
     - column_read
     - 2
     - 642 s, side by side
     - 1,283 s
   * -
     - DRC, LVS, extraction, rules, planted fault
     -
     -
     - 34 s
   * - row_decoder
     - decoder
     - 5
     - 84 s (103 s)
     - 418 s
   * -
     - DRC, LVS, extraction, rules
     -
     -
     - 54 s
   * - replica_column
     - bitline at ss, 85 C
     - 1
     - 20 s
     - 20 s
   * -
     - DRC, LVS, extraction, rules
     -
     -
     - 35 s
   * - timing
     - bitline at ss, 85 C
     - 1
     - 17 s
     - 17 s
   * -
     - DRC, LVS, extraction, rules
     -
     -
     - 43 s

The critical path of fusret.toml is its throughput, not one chain: its spec check took
1,062 s of wall time on eight cores for about 7,900 s of run spans, and its longest run
(the macro at ss, 85 C, 489 s) ends well inside it; the planted faults then took 125 s.
The drawn blocks' lane took about 1,010 s of wall time (column 685 s, whose two
column_read runs of 642 s are its path, row_decoder 247 s, replica_column 36 s, timing
44 s) and ended at 12:18 UTC, four minutes before the macro's configuration. The macro,
bitline and sense_offset benches hold 81% of fusret's run time. The bitline bench's mean
of 10.1 s a run is the one-copy load columns' (Cheaper benches); with fifteen copies its
runs took 17 to 26 s.

Corner crossings
----------------

Each block's shortest bench was run once at the crossings of the specification's ranges
with ``make crossings`` (scripts/crossings.sh), nominal devices, bit 0 from the drawn
column's extraction. The design holds no kit resistor or capacitor (its capacitors are MOS
devices), so the crossing of passives against transistors has nothing to cross. hold_snm
and retention were run at vret = 0.67 V and 0.73 V. vdd does not reach the cell in
hold_snm, so only its temperature crossings are listed.

The bitline, sense_offset and decoder columns come from the same ``signoff sim`` commands
as scripts/crossings.sh, run on 2026-12-25 with se from the replica bitline. The read SNM,
hold SNM and retention columns are from the earlier run with the delay-chain se; the cell
and the retention path did not change, and these benches were not run again.

.. list-table:: Crossings, nominal devices
   :header-rows: 1

   * - crossing
     - read SNM (mV)
     - bit-0 differential at se (mV)
     - q after se (ns)
     - decoder errors
     - hold SNM at 0.67 / 0.73 V (mV)
     - retention leakage at 0.67 / 0.73 V (nA a bit)
   * - ff, 1.08 V, 85 C
     - 135
     - 224 (423 before)
     - 0.26
     - 0
     -
     - 0.66 / 0.70
   * - fs, 1.08 V, 85 C
     - 137 (0.44 before the fix below)
     - 248 (303 before)
     - 0.32
     - 0
     -
     - 0.22 / 0.23
   * - ss, 1.08 V, 85 C
     - 200
     - 222 (133 before)
     - 0.40
     - 0
     - 238 / 264
     - 0.008 / 0.008
   * - ss, 1.32 V, 0 C
     - 260
     - 270 (371 before)
     - 0.24
     - 0
     -
     - 0.0001 / 0.0002
   * - sf, 1.08 V, 85 C
     - 197
     - 203 (257 before)
     - 0.32
     - 0
     - 266 / 290
     - 0.034 / 0.035
   * - sf, 1.32 V, 0 C
     - 253
     - 252 (417 before)
     - 0.20
     - 0
     -
     - 0.0004 / 0.0005
   * - ff, 1.32 V, 0 C
     - 186
     - 277 (534 before)
     - 0.17
     - 0
     - 232 / 259
     - 0.014 / 0.015
   * - fs, 1.32 V, 0 C
     - 195
     - 301 (495 before)
     - 0.20
     - 0
     - 187 / 215
     - 0.005 / 0.005

With the replica bitline the nominal differential spans 203 to 301 mV over the eight
crossings, against 133 to 534 mV with the delay pair. The fs, 1.32 V, 0 C crossing lies
1 mV above the 300 mV top of the project's window, which is there for energy and kickback,
not for the read. The latch resolves faster than before at every crossing (0.17 to
0.40 ns against 0.19 to 0.44 ns), because the replayed se edge now comes from the NOR
stage. The kickback, kick_mv, is 302 to 421 mV, against 300 to 420 mV with the delay-chain se:
it is the gate charge of the latch's input pair, which the replica does not change. The
read cell keeps its data through it (row read_stability, 595 mV or more over 300
samples at ss, 1.08 V, 85 C), and the margin goals are met, so it was not reduced. The decoder bench, with its
word lines loaded by their access gates and the macro's 12.1 fF wire estimate, reads every
word line right at every crossing, with the replica word line 0.7 to 1.5 ps from the
selected one, and its word-line delay is 0.19 to 0.44 ns.

The read SNM of 0.44 mV at fs, 1.08 V, 85 C came from the SNM script, not the cell: the
curves touch near the metastable point there, and the script measured a sliver
(Design failures). After the fix, 30 samples at fs and ff, 1.08 V, 85 C give
101 mV (mean - 3 sigma), and the nominal fs cell 137 mV.

Two crossings were then run with mismatch. With the delay-chain se, at ss, 1.08 V, 85 C
the bitline bench gave a differential of 146 mV mean and 54 mV sigma over 30 samples
(77 mV lowest), so mean - 4.5 sigma was negative and the margin of six offset sigma was
not shown there, because the delay pair tracks the cell too loosely when it is slow and
hot. The replica bitline closed this case (section "Corner crossing ss, 1.08 V, 85 C with
the replica bitline" below), and it is now a row of the sign-off.

With the delay-chain se, the macro bench ran at both far crossings with every read correct
and every cell held. It was not run at the crossings again with the replica bitline:

.. list-table:: Macro bench at the crossings, extracted column as bit 0
   :header-rows: 1

   * - crossing
     - errors
     - read access (ns)
     - wake-up (ns)
     - active power (mW)
     - read cycle (pJ)
     - vddp droop (%)
     - bit-0 differential (mV)
   * - ff, 1.08 V, 85 C
     - 0
     - 2.03
     - 41.1
     - 0.163
     - 3.98
     - 4.23
     - 430
   * - ss, 1.32 V, 0 C
     - 0
     - 1.79
     - 40.8
     - 0.222
     - 5.45
     - 3.98
     - 360

Bitline bench with 300 samples
------------------------------

``signoff sim signoff/fusret.toml bitline --corner ss,sf --samples 300`` (0 C, extracted
column as bit 0, 600 runs, 190 CPU minutes) was compared with what a 30-sample row would
predict for the weakest cell. With 300 samples the weakest lies near 2.9 sigma below the
mean.

.. list-table:: Differential at se over 300 samples
   :header-rows: 1

   * - corner
     - mean (mV)
     - sigma (mV)
     - lowest (mV)
     - mean - 2.9 sigma (mV)
     - mean - 4.5 sigma (mV)
   * - ss, 0 C
     - 191.8
     - 25.9
     - 128.6
     - 116
     - 75
   * - sf, 0 C
     - 238.9
     - 24.4
     - 174.8
     - 168
     - 129

The lowest samples sit 7 to 13 mV above the Gaussian prediction, so the tail is no worse
than normal at either corner, and the goal's mean - 4.5 sigma is a fair bound. The
300-sample sigma is the figure to compare with the 30-sample rows of CI.

First-cut macro bench at every corner
-------------------------------------

These runs were made with three 10 um by 10 um decoupling caps on vddp and the default
tolerance. The sign-off figures with the blocks as committed are in the README and the
datasheet.

The macro bench was run once at each corner of the sign-off configuration, one ngspice
process each, from the deck that ``signoff sim signoff/fusret.toml macro --corner tt --at
temp=25 --samples 0`` wrote, with the corner's model sections, supply, retention rail and
temperature put in its header. scripts/macro_check.py then read each run folder.

.. list-table:: Macro bench, schematic
   :header-rows: 1

   * - corner
     - errors
     - read access (ns)
     - wake-up (ns)
     - active power (mW)
     - vddp droop (%)
     - bit-0 differential at se (mV)
     - CPU time (s)
   * - tt, 1.20 V, 25 C
     - 0
     - 1.92
     - 40.9
     - 0.163
     - 7.6
     - 747
     - about 560
   * - ss, 1.08 V, 0 C
     - 0
     - 2.87
     - 41.9
     - 0.129
     - 5.8
     - 403
     - 520
   * - ss, 1.08 V, 85 C
     - 0
     - 3.03
     - 42.1
     - 0.129
     - 6.4
     - 553
     - 506
   * - ff, 1.32 V, 85 C
     - 0
     - 1.53
     - 40.5
     - 0.216
     - 8.2
     - 999
     - 552
   * - sf, 1.08 V, 0 C
     - 0
     - 2.31
     - 41.3
     - 0.133
     - 7.7
     - 468
     - 533
   * - fs, 1.32 V, 85 C
     - 0
     - 1.77
     - 40.8
     - 0.203
     - 7.7
     - 984
     - 544

Every read returned its word and every cell held its bit through both wakes, including
the word whose write was sampled together with ret = 1 and had to be ignored. vddp at the
edge after each access was within 0.07 mV of vdd at every corner. The droop in the sense
window misses its 5% budget everywhere (see Design failures).

The tt run had 4,665 time points over 570 ns: 199 a cycle in the alternating read and
write cycles and 900 in the 180 ns of the clock-stopped dwell, where the 200 ps step limit
holds. An earlier tt run of the same bench with a 50 ps limit took about 16 CPU minutes
and gave the same pass (read access 2.52 ns with the earlier, slower timing chain).

Macro bench in the whole sign-off run
-------------------------------------

With reltol 1e-4 the tt macro run of the whole sign-off run started at 06:40 UTC had 8,632
time points over 570 ns, 425 a cycle in the alternating read and write cycles, and took
17.5 minutes of wall time on a machine whose eight cores were all busy with the other
runs. The whole run took 2,067 s.

KLU against the default solver
------------------------------

The tt macro deck was run a second time with ``option klu`` removed, so ngspice used its
default sparse solver. Every printed figure agreed to the last digit (read access
1.92269 ns, wake-up 40.9432 ns, active power 0.163253 mW, bit-0 differential 746.932 mV),
and the run took 640 s against about 560 s with KLU on the same loaded machine.

Retention current into vret in active mode
------------------------------------------

The ff, 85 C macro run prints the average current of the vret source over the alternating
read and write cycles: -0.55 nA, so 0.55 nA flows from vdda back into vret through the off
retention header, whose n-well sits on vdda. The tt figure is -0.09 nA.

Bitline bench against the macro
-------------------------------

With the delay-chain se, at tt the bitline bench gave a bit-0 differential at se of 825 mV
and the macro bench 747 mV, before the droop was brought within its budget, and later
504 mV against 489 mV. With se from the replica bitline, ``signoff sim
signoff/fusret.toml bitline --corner tt --samples 0`` gives 253 mV and ``signoff sim
signoff/fusret.toml macro --corner tt --at temp=25 --samples 0`` 260 mV (2026-12-25, bit 0
the drawn column's extraction). They differ by 7 mV, more than 5 mV, because the bitline
bench holds vddp on a source while the macro's vddp droops by 4.1% in the sense window,
and the cell, the replica cells and the se stage all run on vddp. The case stays open in
signoff/pending (recorded_bl_agreement).

Bitline bench loads
-------------------

The other 15 columns of the bitline bench were first full column_load copies, which took
31 s a run at tt. They are now reduced to what loads the shared nets: the real precharge,
write driver and sense amplifier, and each cell's two access devices with their storage
side tied to the rails. At tt the reduced load moved clk_acc to word line by 0.2 ps and
word line to se by 0.1 ps, and the run takes 20 s.

Reset in retention with the clock stopped
-----------------------------------------

The header handover of fusret_ctrl is self-timed from the sampling edge, and rst_n puts
the power request into retention, so a reset asserted in retention must leave the array
on vret with the clock stopped. The testbench benches/recorded/reset_dwell.sp checks this
on the full transistor macro.

It starts from the decayed state of the macro bench (cells holding the pattern on vret,
vddp and the periphery at 0 V, headers in retention, rst_n low) and runs this sequence:

.. list-table:: Reset dwell sequence
   :header-rows: 1

   * - time (ns)
     - event
   * - 3
     - rst_n released
   * - 10, 30
     - edges with ret = 1, then ret = 0 (ret falls at 11 ns)
   * - 50
     - read of word 0
   * - 70
     - edge that samples ret = 1, after which the clock stops
   * - 200 to 5200
     - rst_n low for 5 us, clock stopped
   * - 5300, 5320
     - clock restarts, ret falls at 5301 ns, wake
   * - 5340, 5360, 5380
     - reads of words 0, a and 5

Every cell node is compared with the pattern 0.5 ns before the first read of each wake,
and dout must be 0 at that moment. The wake-up time is taken from ret falling to the last
dout bit of the first read crossing vdd / 2, as in the macro bench.

You run it from a folder that holds the deck, copies of the blocks and the sequencer
netlist, and the kit's .spiceinit. The runs below used the blocks as committed with
five 100 um decoupling units on vddp:

.. code-block:: sh

   export PDK=ihp-sg13g2
   run=/tmp/fusret_recorded/r1_tt
   mkdir -p $run
   cp spice/*.sp build/ctrl/fusret_ctrl.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit \
      benches/recorded/reset_dwell.sp $run/
   (cd $run && ngspice -b reset_dwell.sp > log.txt)
   python3 scripts/recorded_figures.py reset $run

For ff, 85 C the deck is written with ``scripts/recorded_corner.sh
benches/recorded/reset_dwell.sp ff > $run/reset_dwell.sp``, which swaps in mos_ff,
res_bcs, cap_bcs, hbt_bcs and dio_ff, .temp 85, vdd = 1.32 V and vret = 0.73 V. Both runs
used KLU, Gear integration and a step limit of 2 ns.

.. list-table:: Reset dwell, schematic
   :header-rows: 1

   * - corner
     - read errors
     - cell errors
     - lowest vdda in the reset (V)
     - ha_n and hr_n both below vdd - 0.3 V
     - wake-up after the reset (ns)
     - time points
     - CPU time (s)
   * - tt, 1.20 V, 25 C
     - 0
     - 0
     - 0.7000
     - never
     - 40.95
     - 3,974
     - 353
   * - ff, 1.32 V, 85 C
     - 0
     - 0
     - 0.7294
     - never
     - 40.55
     - 4,017
     - 360

All four reads returned their words (a5c3, a5c3, 5a3c, a5c3) and all 256 cells held their
bits at both checks. Through the 5 us of reset ha_n, hp_n and hp2_n stayed at vdd and
hr_n at 0 V to within 5 uV, so vdda sat at vret less the drop across the 1 kOhm resistor
(0.17 mV at ff, 85 C). The wake-up after the reset equals the wake-up from the decayed
state at the start of the same run (40.95 ns and 40.55 ns) and the macro bench's figures
at those corners.

The uic start leaves the gate drivers' inner nodes at 0 V, which pulls ha_n below
vdd - 0.3 V for the first 1.4 ps (tt) and 7.2 ps (ff) while hr_n is still low. The macro
bench starts from the same state. The overlap column counts from 1 ns onwards.

Note that vddp is kicked above vdd when hp_n and hp2_n rise at entry, to 1.243 V at tt
and 1.373 V at ff, 85 C, and then decays with the headers off (to 1.09 V and 0.67 V by
the end of the reset).

Supply order at power-up
------------------------

Supply order in the fusret datasheet requires vdd to be up before vret is applied. With
vdd at 0 V the gates of all four headers sit near 0 V, so the retention header charges
vdda from vret, and the array header and its n-well diode pass that charge on to vdd. The
testbench benches/recorded/supply_order.sp measures this from 0 V. Every node starts at 0
V with uic. vret ramps to its level in 100 ns from 10 ns while vdd's source stays at 0 V,
and vdd ramps in 100 ns from 1110 ns. A 100 Ohm resistor between the vdd source and the
macro's vdd pin lets a lift of the vdd rail show. The bench drivers sit on a supply that
follows vdd's source, rst_n is held low until 1.5 us and the clock is stopped. Setting
``vret_first=0`` in the deck swaps the ramps into the datasheet order.

The run at ss, 0 C is made like this, and ff, 85 C likewise with ``ff``:

.. code-block:: sh

   export PDK=ihp-sg13g2
   run=/tmp/fusret_recorded/r2_ss
   mkdir -p $run
   cp spice/*.sp build/ctrl/fusret_ctrl.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/
   scripts/recorded_corner.sh benches/recorded/supply_order.sp ss > $run/supply_order.sp
   (cd $run && ngspice -b supply_order.sp > log.txt)
   python3 scripts/recorded_figures.py supply $run

For the datasheet order the deck was piped through
``sed 's/^\.param vret_first=1/.param vret_first=0/'`` after the corner swap. The deck
sets reltol to 1e-4, because at the default the ss run stopped with a timestep too small
on vdd at 1163 ns, in the middle of the vdd ramp.

.. list-table:: vret applied first, while vdd's source is at 0 V
   :header-rows: 1

   * - corner
     - current out of vret, settled (uA)
     - peak (uA)
     - lift of vdd (mV)
     - vdda (V)
     - highest header gate (V)
   * - ss, 1.08 V, vret 0.67 V, 0 C
     - 0.14
     - 1.36
     - 0.01
     - 0.394
     - 0.229 (hr_n)
   * - ff, 1.32 V, vret 0.73 V, 85 C
     - 55.4
     - 57.5
     - 5.5
     - 0.443
     - 0.005

Each supply-order run took 92 to 120 s of CPU time for 1,135 to 1,212 time points. The
settled figures are averages over the 200 ns before the vdd ramp. At ff, 85 C nearly
all of the vret current flows through vdda into vdd, since 5.5 mV across 100 Ohm is
55 uA. The lift scales with the impedance of the vdd supply while it is off, so a
supply that floats when off instead of holding 0 V will be lifted much further, toward
vdda. At ss, 0 C the retention header, with 0.44 V of gate drive, barely conducts and vdda
stays at 0.39 V.

While vdd ramps, fusret_ctrl has no defined state until vdd reaches about 0.40 V at ff and
0.62 V at ss. Below that, ha_n, hp_n and hp2_n trail vdd by at most 0.12 V at ff and 0.22
V at ss, well under the threshold of the hv headers, and hr_n rises with them, so the
current out of vret falls (at ff from 55 uA to 0.6 uA by vdd = 0.39 V). Above it, the
asserted rst_n sets sleep, ha_n, hp_n and hp2_n go to vdd, and hr_n stays high for the
length of the delay chain before it falls. For that stretch of about 16 ns (1141 to 1158
ns at ff, 1168 to 1184 ns at ss) every header is off and vdda floats, as intended by the
non-overlap. When hr_n falls, the retention header charges vdda to vret, which gives the
peak current of the ramp.

.. list-table:: vret applied first, during the vdd ramp
   :header-rows: 1

   * - corner
     - retention state reached at (ns)
     - vdd then (V)
     - peak current out of vret (uA)
     - ha_n and hr_n both below vdd - 0.3 V
   * - ss, 0 C
     - 1184
     - 0.79
     - 26.7, vdda charged from 0.45 V
     - never
   * - ff, 85 C
     - 1158
     - 0.62
     - 55.8, vdda charged from 0.58 V
     - never

Once both rails were up, the vret current settled to 0.03 uA at ss, 0 C and 0.19 uA at
ff, 85 C, the retention leakage of the array.

In the datasheet order, run at ss, 0 C and at ff, 85 C, fusret_ctrl reaches the
retention state during the vdd ramp at the same vdd as above (0.79 V at ss, 0.62 V at ff),
before vret starts. While vdd ramps, ha_n trails vdd by up to 0.22 V at ss and 0.10 V at
ff, so the array header leaks a little into vdda, which rises to 0.16 V (ss) and 0.11 V
(ff) and returns 4.9 uA and 1.2 uA into the vret source, still at 0 V. vdd is not
disturbed.

.. list-table:: vdd applied first, then vret
   :header-rows: 1

   * - corner
     - retention state reached at vdd (V)
     - peak current out of vret on its ramp (uA)
     - vret current, settled (uA)
     - ha_n and hr_n both below vdd - 0.3 V
   * - ss, 0 C
     - 0.79
     - 2.9
     - 0.03
     - never
   * - ff, 85 C
     - 0.62
     - 32.9, charging vdda with vret
     - 0.20
     - never

With vret applied first, the ff, 85 C macro thus draws 55 uA from vret into the vdd
supply, about 290 times its retention current, for as long as vdd stays off. The current
is set by the headers with their gates at 0 V, not by the 1 kOhm resistor alone (which
would allow 0.66 mA), and fusret_ctrl still comes up in retention under rst_n, so no
design fault was seen. The supply order of the datasheet stands as written.

Model against the transistors at every corner
---------------------------------------------

The model bench ran at every corner in the clean-clone CI run of 2026-12-25 whose
``signoff run signoff/fusret.toml`` ended at 05:04 UTC, with se from the replica bitline.
Its figures are set here beside those of the transistor benches of the same run. The
model's read access and wake-up come from its Icarus simulation with the parameters
characterised at that corner. The macro's figures are the worst of all 16 bits and both
reads, with bit 0 the drawn column's extraction. The sign-off run times the transistor
leakage at ff only; at the other four corners the transistor figure is from ``signoff sim
signoff/fusret.toml retention --corner tt,ss,sf,fs -j 4`` of 2026-12-24, 21:48 UTC, made
before the replica column, which sits on the periphery rail and is off in retention. The
retention bench holds vret at 0.73 V at every corner, so the model's figure is read at
0.73 V from its own leakage sweep.

.. list-table:: Model and transistors, CI run of 2026-12-25, 05:04 UTC
   :header-rows: 1

   * - corner
     - read access, model / macro (ns)
     - wake-up, model / macro (ns)
     - leakage a bit at 0.73 V, model / retention bench (nA)
     - bit-0 differential at se, model / macro (mV)
   * - tt, 1.2 V, 25 C
     - 1.771 / 1.816
     - 40.77 / 40.84
     - 0.0077 / 0.0064 (2026-12-24)
     - 315 / 260
   * - ss, 1.08 V, 0 C
     - 2.756 / 2.838
     - 41.76 / 41.86
     - 0.00015 / 0.000085 (2026-12-24)
     - 279 / 237
   * - sf, 1.08 V, 0 C
     - 2.235 / 2.267
     - 41.24 / 41.29
     - 0.00057 / 0.00052 (2026-12-24)
     - 253 / 215
   * - ff, 1.32 V, 85 C
     - 1.336 / 1.354
     - 40.34 / 40.37
     - 0.718 / 0.696
     - 347 / 271
   * - fs, 1.32 V, 85 C
     - 1.572 / 1.607
     - 40.57 / 40.62
     - 0.277 / 0.229 (2026-12-24)
     - 385 / 300

The model's read access lies 1.3% to 2.9% below the macro's at every corner, and 2.6% at
tt, where the row model_agreement compares it with its own transistor read (1.819 ns).
Its se follows the replica bitline's equation, and at tt it puts se 1.030 ns after
clk_acc, as its read-path deck measures. Its wake-up follows, because the wake is two
clock periods less 1 ns plus one access once the periphery rail has settled. Its
differential is 17% to 28% above the macro's, because it takes the cell's read current at
full bitline and full word line over the whole time from the word line's half swing to
se, whereas the word line is still rising then and the current falls as the bitline
drops, and the macro's vddp droops by about 4%. The latch delay depends on the
differential only through its logarithm, so the error in access time stays small.

The leakage columns at tt, ss, sf and fs compare the model of the 2026-12-24 run (which
had the same cell and leakage deck) with the transistor runs of that day. The model's
leakage is 3% above the transistors at ff, 21% above at fs and tt, and 80% above at ss,
where both are four orders of magnitude below the limit. The model's leakage deck builds
one column from its leaves with the unpowered periphery rail held at 0 V, so its bitlines
sit near 0 V. In the array the periphery rail floats and the bitlines settle at 0.2 to
0.3 V, which lowers the leakage of the access devices. The model is therefore an upper
estimate of the leakage.

Corner crossing ss, 1.08 V, 85 C with the replica bitline
----------------------------------------------------------

Before the replica bitline, ``signoff sim signoff/fusret.toml bitline --corner ss --at
temp=85 --samples 30 -j 3`` of 2026-12-24, 21:48 UTC, with se one 0.45 um pair after the
word line and bit 0 the drawn column's extraction, gave a differential at se of 233 mV
mean, 56 mV sigma and 163 mV lowest, so the mean less 4.5 sigma was negative.

With se from the replica bitline, ``signoff sim signoff/fusret.toml bitline --corner ss
--at temp=85 --samples 300 -j 2`` was run on 2026-12-25 from 02:01 to 02:45 UTC (bit 0
the drawn column's extraction, 44 minutes of wall time on two cores, about 18 s of CPU a
run). signoff seeds sample n with n, so its first 30 samples are the 30 that CI's rows at
this crossing run.

.. list-table:: Differential at se, ss, 1.08 V, 85 C, replica bitline
   :header-rows: 1

   * - samples
     - mean (mV)
     - sigma (mV)
     - lowest (mV)
     - highest (mV)
     - mean - 4.5 sigma (mV)
     - word line to se, mean and sigma (ps)
     - read stability, lowest (mV)
   * - 1 to 30
     - 224.6
     - 17.9
     - 186.8
     - 258.0
     - 143.9
     - 242.6, 7.3
     - 605.9
   * - 1 to 300
     - 223.7
     - 17.7
     - 174.6
     - 286.3
     - 144.0
     - 242.9, 7.2
     - 595.3

The word-line-to-se time now spreads with a sigma of 7 ps, against 45 ps with the delay
pair, because the replica cells and the read cell see the same word-line path. The
weakest of the 300 samples, 174.6 mV, lies 2.8 sigma below the 300-sample mean. The
30-sample mean and sigma put the weakest of 300 Gaussian samples near mean - 2.9 sigma,
172.6 mV, so the tail is no worse than normal and the 30-sample rows' mean - 4.5 sigma,
143.9 mV, bounds the 300-sample figure of 144.0 mV. The highest sample lies 3.5 sigma above
the mean: the distribution leans toward large differentials, where it costs only energy.
Over the largest offset sigma of the sign-off corners, 9.5 mV in the CI run of 05:04 UTC,
the margin at this crossing is 143.9 / 9.53 = 15.1 against the goal of 6 (goal
bl_margin_ss_hot, which CI computes from its own offset figure).

Cheaper benches
---------------

The three most-run benches were read for work that no figure needs. All three already
saved only the nodes they measure, and stopping the bitline bench's transient at 3.6 ns
instead of 4 ns saved nothing measurable, because the tail after the word line's fall is
quiet. Its window was later lengthened to 4.6 ns, because at ss, 1.08 V, 85 C two of 30
samples' word lines fell after 4 ns and their read-stability figure could not be measured
(Design failures, "Bitline window shorter than the slowest word line"). The sense_offset
bench stops its recorded access once q is valid and replays only 0.3 ns before se to twice
the delay after it.

The repeated work inside a sample was the fifteen load columns of the bitline bench and
the fifteen load amplifiers of sense_offset's recorded access: identical copies on the
same row-wide nets, each with its own devices. scripts/gen_netlists.py now types each as
one copy whose every device carries m=15 (subcircuits bitline_loads in benches/bitline.sp
and sense_amp_loads in spice/sense_amp_loads.sp); m= sits on the devices and not on a
subcircuit instance, whose multiplier ngspice does not carry into every device of it. The
load copies' mismatch, which reaches bit 0 only through the gate charge on the shared nets,
is then one draw for the fifteen, whose threshold spread the kit's device subcircuits divide
by the square root of m, as for the mean of fifteen draws. Measured on 2026-12-25 with the
drawn decoder, replica column, timing block and bit-0 column (ngspice and ``signoff sim``
at nominal devices):

.. list-table:: Repeated copies against one copy with m=15
   :header-rows: 1

   * - bench, corner
     - fifteen copies
     - one copy, m=15
     - figures moved by
   * - bitline, tt, 10 ps step (ngspice)
     - differential 296.08 mV, word line to se 0.178884 ns
     - the same
     - under 0.002 mV and 0.001 ps
   * - bitline, tt, 20 ps step (ngspice)
     - 21.4 s CPU
     - 10.3 s CPU
     - 
   * - bitline, tt (``signoff sim``, whole run)
     - 22.8 s
     - 13.1 s
     - differential 298.06 mV, word line to se 0.180 ns
   * - sense_offset, tt, recorded access (ngspice)
     - 10.2 s CPU
     - 7.6 s CPU
     - se rise under 0.03 ps, kick 0.01 mV
   * - sense_offset, tt (``signoff sim``, whole run)
     - 15.2 s
     - 9.2 s
     - kick 359.06 mV

Under mismatch the one copy was compared sample by sample at ss: the bitline bench with
fifteen copies at the same 20 ps limit and the same 30 samples at 0 C and at 85 C
(``signoff sim`` of a copy of the CI's tree with the earlier bench, 2026-12-25) against the
clean-clone CI's one-copy run. Each sample's differential moved by at most 1.0 mV, and the
sigma by 0.06 mV (25.69 against 25.63 mV at 0 C, 21.50 against 21.45 mV at 85 C); with
fifteen copies at 40 ps it was 25.22 and 21.62 mV. The rise of that sigma over the
schematic periphery's 17 to 20 mV therefore comes from the design as it now stands
(the drawn blocks, sixteen replica cells, the drawn column's wiring on every row-wide net),
not from the cheaper bench (signoff/pending, budget_bl_diff_sigma).

The step limit was the other lever. At 40 ps instead of 20 ps a bitline run with fifteen
copies took 18.0 against 14.9 s of CPU in one measurement and 21.8 against 21.4 s in
another, and with one copy 9.1 against 10.3 s. Against a 10 ps reference at tt the 40 ps
limit moved the differential at se by up to 2.7 mV and clock to word line by 13 ps, the
20 ps limit by 2 mV and 6 ps. The bench keeps the 20 ps limit, whose clock-to-word-line
error is half as large, and the one copy pays for it. Every bitline figure of this record's later tables up to the drawn-periphery table
comes from the 40 ps limit and fifteen copies; the final clean-clone run's from 20 ps and
one copy.

A sense_offset sample now costs 46 s of CPU over a 6-sample run at ss (7.7 s a sample, one
thread, ``/usr/bin/time`` around ``signoff sim``), of which about 2.8 s is parsing and
expanding the netlist, 1.4 s the operating point and the rest the recorded access and the
replayed decisions; the 5 s budget stays open in signoff/pending. The macro bench saves the
256 cell nodes that its cell checks read at two instants, the vectors that its checks and
the energy by block use, and the plotted word lines, from which it also times the read word
line; its run grew by one 20 ns idle cycle (3.5%) for the energy table.

Drawn read periphery against its schematics
-------------------------------------------

Both columns of each cell come from the macro bench at nominal devices on the same design
(sixteen replica cells, the 48 and 64 um se stage, the load columns with the drawn
column's wiring), bit 0 from the column's extraction in both. The schematic figures run
the decoder, the replica column and the timing block from their schematics with 15.5 fF of
estimated wire on rbl (``signoff sim`` of a copy of signoff/fusret.toml without those
three layout keys, ``--at rbl_wire=15.5f``, 2026-12-25); the drawn figures are the macro
bench of the clean-clone CI run of 2026-12-25, 12:22 UTC, with all four blocks extracted. The macro bench times the
read word line from the clock edge and its fall from se over every read, and gives the
lowest bit-0 differential at se over its nine reads.

.. list-table:: Drawn read periphery against its schematics, macro bench (schematic / drawn)
   :header-rows: 1

   * - corner
     - clock to word line (ns)
     - word line fall after se (ns)
     - vddp droop (%)
     - bit-0 differential at se (mV)
     - read access (ns)
   * - tt, 1.2 V, 25 C
     - 1.229 / 1.309
     - 0.439 / 0.474
     - 4.33 / 4.22
     - 252 / 309
     - 1.871 / 1.981
   * - ss, 1.08 V, 0 C
     - 1.852 / 2.009
     - 0.712 / 0.792
     - 4.33 / 4.15
     - 229 / 286
     - 2.916 / 3.124
   * - ff, 1.32 V, 85 C
     - 0.950 / 0.990
     - 0.307 / 0.327
     - 4.65 / 4.56
     - 269 / 319
     - 1.402 / 1.459
   * - sf, 1.08 V, 0 C
     - 1.505 / 1.604
     - 0.547 / 0.609
     - 4.12 / 3.98
     - 210 / 252
     - 2.339 / 2.473
   * - fs, 1.32 V, 85 C
     - 1.100 / 1.168
     - 0.379 / 0.403
     - 4.57 / 4.51
     - 290 / 357
     - 1.661 / 1.752

Every figure moved the same way at every corner. The clock-to-word-line time grew by 40 to
160 ps, most at ss: the timing block's extraction puts 8.8 fF on tap1 and 9.2 fF on
tap3_b, and the decoder's puts 41.9 fF on en and 31.7 fF on iso, which the schematics did
not carry. The word line's fall after se grew by 20 to 80 ps along the same enable chain.
The differential rose by 42 to 68 mV, because on the schematics the replica row had only
its gates and the row estimate on rwl while the word line carried 25.4 fF of column wire.
In the bitline bench at tt rwl rose 17 ps ahead of word line 0 with the replica's
schematic and 4 ps after it with the drawn replica column, whose own rwl strap holds
15.5 fF, and se came 34 ps later. The vddp droop fell by 0.06 to 0.18 points with se later
in the sense window; it was not traced further. Read access grew by 60 to 210 ps and stays
under 3.2 ns at ss.
