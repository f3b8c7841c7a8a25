Sequencer flow
==============

``make flow`` runs scripts/flow_ctrl.py, which takes fusret_ctrl from rtl/fusret_ctrl.sv
through the stock OpenROAD flow of the ihp-sg13g2 platform, from Yosys synthesis with the
slang frontend to detailed routing and the final report, and writes everything under
build/flow. The constraints in scripts/flow_ctrl.sdc set a 20 ns clock on clk, a 5% derate
(0.95 early, 1.05 late) and the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty as the two corners that the flow repairs and times. The 69 kit cells that the RTL
instantiates by name are kept dont_touch, and the script fails if one of them is missing
from the routed netlist, by instance name, or has another cell. It prints the three figures
of the flow bench in signoff/fusret.toml, and a report that it needs but cannot find or
read fails the run.

Results
-------

The figures below come from ``signoff sim signoff/fusret.toml flow --out build/flow_sim``
of 2026-12-24, 21:06 UTC, which took 78 s on three threads.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - routing violations, detailed-route DRC and antenna
     - 0
     - 0
   * - worst setup slack (ns)
     - 0.400 (slow, at clk_acc)
     - at least 0
   * - worst hold slack (ns)
     - 0.241 (fast)
     - at least 0

Bench netlist
-------------

The transistor benches do not run this netlist. They run build/ctrl/fusret_ctrl.sp, which
mk/ctrl.mk synthesises with scripts/synth_ctrl.tcl at the typical Liberty (1.2 V, 25 C) and
types into SPICE with scripts/verilog_to_spice.py, with no wires, no clock tree and no
resizing or buffering. That netlist and the flow's own synthesis both have 99 cells and
differ in two small gates. The routed netlist has 152 cells besides 1,221 fillers, because
24 input buffers, 3 buffers on the reset net, 23 clock-tree buffers (8 of them delay
buffers that balance the branches), 2 clock-tree dummy loads and 1 hold buffer are added.
Note that the tree holds clk_acc back to 1.60 ns after clk at the slow corner, with the
address at 1.21 ns, whereas in the bench netlist both follow their clock gate directly. The
inverter behind the isolation register drives the 16 dout gates and the iso driver
unbuffered, as the RTL intends, so the flow sizes it up to sg13g2_inv_2 and leaves a fanout
of 17 against the Liberty limit of 8. The final timing uses OpenRCX parasitics from the
platform's rules, one set for both corners.
