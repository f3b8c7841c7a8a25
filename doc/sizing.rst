Bitcell sizing
==============

The bitcell is a hybrid 6T cell. Its pull-ups are thick-oxide sg13_hv_pmos devices with
their n-well on vdda, and its pull-downs and access devices are thin-oxide sg13_lv_nmos
devices with their body on vss. Storage node q sits on the bl side and qb on the blb side.
A stored 1 means q high, and bl then stays high on a read.

.. list-table:: Device sizes (spice/bitcell.sp)
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - set by
   * - pull-up (2)
     - sg13_hv_pmos
     - 0.30
     - 0.40
     - minimum hv PMOS length, hold SNM at 0.6 V
   * - pull-down (2)
     - sg13_lv_nmos
     - 0.45
     - 0.13
     - read SNM at ff, 85 C, and off current against L
   * - access (2)
     - sg13_lv_nmos
     - 0.20
     - 0.13
     - cell ratio, read current and bitline leakage

The cell ratio (W/L of the pull-down over W/L of the access device) is 2.25. Every device
carries explicit as, ad, ps and pd for the mirrored layout: the storage node is shared by
the pull-down and the access device, the vss contact by the two mirrored pull-downs, and
the bitline contact by two cells along the bitline. Each device on a shared contact gets
half of it (area w*z2/2, perimeter w+z2 with the kit's z2 = 0.38 um), and the pull-up drain
gets an unshared end (w*z1, 2*(w+z1), z1 = 0.34 um). An ngspice ``show`` of the flattened
netlist confirms that these values reach the PSP instances.

Device tables
-------------

You build the tables with ``python3 scripts/sizing_tables.py`` from the project root (the
``make tables`` target). It drives ngspice in batch through the kit's models and writes CSV
files under build/tables/:

- gmid_lv_nmos.csv, gmid_lv_pmos.csv and gmid_hv_pmos.csv hold ID/W, gm/ID, gm/gds, cgg/W,
  fT and a gate-charge delay against Vgs at four lengths each, at tt, 25 C and Vds = 0.6 V.
- leak_lv_nmos.csv holds the lv NMOS off current against L at ff, 85 C, Vds = 0.73 V and
  Vgs = 0, with the gate current of an on device at the same bias.

gm comes from a central difference of ID along Vgs, gds from two sweeps 20 mV apart in Vds,
and cgg from the model's operating point. The delay column is cgg(Vgs = 1.2 V) times 0.6 V
over ID. It leaves out junction and wire capacitance, so it ranks lengths rather than
predicting a gate delay.

.. list-table:: Key figures at tt, 25 C, W = 1 um, Vds = 0.6 V
   :header-rows: 1

   * - device
     - L (um)
     - Vth at 100 nA x W/L (V)
     - ID at Vgs = 1.2 V (uA/um)
     - gm/gds at Vgs = 1.2 V
   * - sg13_lv_nmos
     - 0.13
     - 0.40
     - 353
     - 5.5
   * - sg13_lv_nmos
     - 1.0
     - 0.20
     - 124
     - 2.6
   * - sg13_lv_pmos
     - 0.13
     - 0.41
     - 173
     - 3.0
   * - sg13_hv_pmos
     - 0.40
     - 0.62
     - 15.8
     - 14.4

Pull-down length
----------------

The lv NMOS threshold falls with length because of the halo implants, so a longer
pull-down does not leak less. The sweep shows the off current rising from 1.25 nA/um at the
minimum length to a peak near 10 nA/um at 0.5 to 0.7 um, and it stays above the
minimum-length value up to 10 um. The gate current of an on device grows with its area and
is below 0.1 nA/um at every length up to 0.5 um.

.. list-table:: lv NMOS off current, ff, 85 C, Vds = 0.73 V, Vgs = 0
   :header-rows: 1

   * - L (um)
     - 0.13
     - 0.18
     - 0.25
     - 0.5
     - 1.0
     - 10
   * - Ioff (nA/um)
     - 1.25
     - 2.95
     - 5.62
     - 9.74
     - 9.30
     - 2.27

The pull-downs and access devices therefore use the minimum length of 0.13 um.

.. image:: plots/off_current_vs_length.png

Cell ratio
----------

The first cut used a pull-down of 0.40 um (cell ratio 2). Read SNM under mismatch (16
samples a point, bitlines and word line at 1.32 V) was lowest at ff, 85 C, and the
pull-down width was then stepped:

.. list-table:: Read SNM at ff, 85 C, 16 samples, access 0.20/0.13, pull-up 0.30/0.45
   :header-rows: 1

   * - pull-down W (um)
     - cell ratio
     - mean (mV)
     - sigma (mV)
     - mean - 3 sigma (mV)
   * - 0.40
     - 2.0
     - 111
     - 12.2
     - 74
   * - 0.50
     - 2.5
     - 133
     - 11.0
     - 100
   * - 0.60
     - 3.0
     - 150
     - 10.2
     - 119

A narrower access device (0.15 um) gained less than 3 mV. The first cut took 0.55 um
(cell ratio 2.75), which left 48 mV above the specification's 80 mV at the worst corner,
paid in leakage and area. The final cell was set from the read_snm row itself (30 samples,
ff and fs at 0 C and 85 C, 1.32 V), with the pull-down stepped down:

.. list-table:: Read SNM, mean - 3 sigma, worst of ff and fs at 0 C and 85 C (signoff sim read_snm, schematic)
   :header-rows: 1

   * - pull-down W (um)
     - cell ratio
     - read SNM (mV)
     - worst corner
   * - 0.55
     - 2.75
     - 128
     - ff, 85 C
   * - 0.45
     - 2.25
     - 107
     - ff, 85 C
   * - 0.40
     - 2.0
     - 94
     - ff, 85 C

The pull-down is 0.45 um (cell ratio 2.25). Its margin of 27 mV above the limit covers a
30-sample sigma that reads up to 28% low, which at a sigma near 9 mV moves mean - 3 sigma
by about 8 mV, and the spread between ff and fs. The 0.40 um cell would keep only 14 mV.

The narrower pull-down buys retention leakage and area. The retention bench at ff, 85 C,
0.73 V gives 0.71 nA a bit against 0.83 nA with the 0.55 um cell, and the hold SNM at
0.67 V stays at 159 mV (fs, 0 C, mean - 3 sigma). The pull-down sets the drawn cell's
width one for one, so the cell is 5.06 um by 1.59 um (8.05 um2) against 8.21 um2 at
0.55 um.

.. image:: plots/butterfly_read_ff_85c.png

Results
-------

SNM figures come from the read_snm and hold_snm benches (30 mismatch samples each, signoff
sim, schematic). The other figures come from scratch transient and operating-point decks
of the same cell.

.. list-table:: Bitcell figures on the schematic
   :header-rows: 1

   * - figure
     - corner
     - result
     - limit
   * - read SNM, mean - 3 sigma
     - ff, 85 C, 1.32 V
     - 128 mV (mean 153, sigma 8.6)
     - at least 80 mV
   * - read SNM, mean - 3 sigma
     - fs, 85 C, 1.32 V
     - 139 mV (mean 164, sigma 8.5)
     - at least 80 mV
   * - hold SNM, mean - 3 sigma
     - fs, 0 C, 0.67 V (worst of five corners)
     - 156 mV (mean 176, sigma 6.4)
     - at least 60 mV
   * - hold SNM, mean - 3 sigma
     - fs, 0 C, 0.6 V (worst of five corners)
     - 124 mV (mean 143, sigma 6.4)
     - at least 40 mV (stretch)
   * - retention current per cell, bitlines floating from 0 V
     - ff, 85 C, 0.73 V
     - 0.84 nA
     - 1.5 nA budget
   * - read current, nominal
     - ss, 0 C, 1.08 V
     - 36.8 uA
     -
   * - read current, nominal
     - sf, 0 C, 1.08 V
     - 42.1 uA
     -
   * - read current, lowest of 10 samples
     - ss, 0 C, 1.08 V
     - 30.1 uA (sigma 9%)
     -
   * - write, word line to qb crossing, bitline at 0.1 V
     - ss, 0 C, 1.08 V
     - 339 ps (366 ps worst of 10 samples)
     -
   * - write, word line to qb crossing, bitline at 0.1 V
     - sf, 0 C, 1.08 V
     - 232 ps (251 ps worst of 10 samples)
     -

A 2 ns word-line pulse still writes the cell with the low bitline at 0.40 V at ss and sf,
0 C, so a write driver that reaches 0.1 V has about 0.3 V of margin.

SNM extraction
--------------

Each bench forces one storage node through a 1 ohm resistor and reads the other, then swaps
the two resistors to 1 Tohm and 1 ohm with ``alter`` and sweeps the other node. Both curves
come from the same instance in one run, so every device keeps its own mismatch draw. The
bench writes butterfly_q.dat and butterfly_qb.dat into the run folder, and scripts/snm.py
rotates both curves by 45 degrees and takes, on each side of the metastable crossing, the
largest distance between them along the diagonal. The smaller of the two, divided by the
square root of 2, is the side of the largest square and is printed as ``snm_mv``.

The metastable crossing is the one where the product of the two inverter slopes exceeds 1.
A butterfly without one has a single lobe, because the cell flips on its own, and the script
reports 0 mV for it. That value is a measured result, so it enters the sample statistics. A
missing, empty, short or unreadable curve file stops the script with a message and a
non-zero exit, and no figure is printed.
