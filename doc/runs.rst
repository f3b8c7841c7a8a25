Recorded runs
=============

These runs were made outside CI, on the schematic with estimated wire loads, and are
kept here with the command that made them. CI's own figures are in the README's results
table.

Macro bench at every corner
---------------------------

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
window misses its 5% budget everywhere (see doc/design_failures.rst).

The tt run had 4,665 time points over 570 ns: 199 a cycle in the alternating read and
write cycles and 900 in the 180 ns of the clock-stopped dwell, where the 200 ps step limit
holds. An earlier tt run of the same bench with a 50 ps limit took about 16 CPU minutes
and gave the same pass (read access 2.52 ns with the earlier, slower timing chain).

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

At tt the bitline bench gives a bit-0 differential at se of 825 mV and the macro bench
747 mV. They differ by far more than 5 mV, because the macro's vddp sags by 7.6% in the
sense window while the bitline bench holds vddp on a source, and the word line and the
cell's read current follow vddp. The comparison is to be repeated once the droop is within
its budget.

Bitline bench loads
-------------------

The other 15 columns of the bitline bench were first full column_load copies, which took
31 s a run at tt. They are now reduced to what loads the shared nets: the real precharge,
write driver and sense amplifier, and each cell's two access devices with their storage
side tied to the rails. At tt the reduced load moved clk_acc to word line by 0.2 ps and
word line to se by 0.1 ps, and the run takes 20 s.
