Design failures
===============

Each failure met while the first cut was built is kept here with its cause and its fix.

Sense enable far behind the bitline
-----------------------------------

The first timing chain waited two delay pairs for the decoder and two more before se, as
the read budget's 1 ns for bitline development suggested. The bitline bench at tt then
showed the low bitline at 30 mV when se fired, a differential of 1.21 V. The cell reads at
40 to 60 uA into about 20 fF of bitline, so it needs only a few hundred picoseconds. The
chain now waits one pair for the decoder and one more for se, which gives 0.81 V at tt and
shortens clock to word line from 1.25 ns to 0.92 ns (bitline bench, tt, schematic).

Address later than clk_acc
--------------------------

At ss the registered address reached a[3:0] 0.30 ns after clk_acc rose, because clk_acc
passed through two buffers while the address had a flip-flop and a buffer. A kit delay
cell (sg13g2_dlygate4sd1_1) now holds clk_acc back, which cuts the lag to 0.18 ns at ss
without adding to clock-to-address time (sequencer transistor deck, ss, 0 C).

Bitline bench started in a metastable state
-------------------------------------------

With the stored pattern given as .nodeset, ngspice's operating point put every cell at
0.435 V on both nodes, so no bitline moved. With the pattern forced by .ic, the operating
point spent longer stepping 256 held latches than the transient took. The bench now starts
from uic with every cell and bitline set by .ic and the access 1 ns later, and measures
only after that start.

Symmetric butterflies read 0 mV
-------------------------------

scripts/snm.py looked for the metastable crossing by a sign change of the curve
difference. On a symmetric butterfly the crossing fell exactly on a sample, so no sign
change was seen and the SNM came out as 0. Zero samples are now skipped when the crossing
is searched, and repeated abscissae are dropped before slopes are taken.

vddp droop in the sense window
------------------------------

The first macro run at tt read every word correctly, but vddp fell 8.4% (to 1.10 V) when
se fired. The header sees a 4 to 5 mA pulse for about 0.3 ns while se charges 16 latch
tails and the latches resolve, and 3 pF of decoupling could not carry it within the 5%
budget. The high bitline also dropped by 0.36 V from the latch's kickback. Three attempts
were run at ff, 85 C, where the droop is worst (macro bench, schematic):

.. list-table::
   :header-rows: 1

   * - decoupling on vddp
     - droop
   * - three 10 um by 10 um MOS caps (about 4 pF)
     - 8.2%
   * - five such caps
     - 6.7%
   * - seven such caps
     - 5.7%
   * - three caps of ten 10 um by 1 um fingers
     - 8.2%

The droop falls more slowly than the capacitance grows, and faster caps of the same area
change nothing, so decoupling alone is a poor fix. Five fast units are kept.

The charge drawn from vddp between wl_en rising and 0.5 ns after se was then measured in
the bitline bench, each block on a supply of its own (tt, nominal, first-cut amplifier):
436 fC in the 16 sense amplifiers, 283 fC in the timing block (mostly the se line and its
16 tails), 119 fC in the decoder, 845 fC in all. The smaller read swing moved little of it,
because a read discharges the bitlines into vss, not vddp. The amplifier resized for its
offset draws more (1,385 fC in all at ff), because its o nodes are held at vddp for an
inverter pair after se while the tail conducts. A pulse of about 1.4 mA through the 60 ohm
periphery header accounts for most of the droop, so the header rather than the decoupling
was the lever (macro bench, ff, 85 C, extracted column):

.. list-table::
   :header-rows: 1

   * - amplifier
     - periphery header (main fingers)
     - droop
   * - first cut
     - 400 um, L = 0.45 um
     - 7.0%
   * - first cut
     - 800 um, L = 0.45 um
     - 4.8%
   * - first cut
     - 1000 um, L = 0.45 um
     - 4.2%
   * - resized
     - 1000 um, L = 0.45 um
     - 6.0%
   * - resized
     - 1600 um, L = 0.45 um
     - 4.4%
   * - resized
     - 1400 um, L = 0.40 um
     - 4.3%

The header is now 1400 um at the minimum hv length. Its gate is driven by the kit's
sg13g2_buf_16 in fusret_ctrl, and its leakage in retention goes into the unpowered
periphery rather than the array rail.

Slow macro transient
--------------------

ngspice caps the time step at the print step, so `tran 50p` forced at least 11,400 points
over 570 ns and the tt macro run took 16 CPU minutes. The bench now sets a 200 ps print step
and maximum step and lets the truncation-error control refine the edges.

Sense amplifier offset
----------------------

The StrongARM's inputs sit at vddp, where the input pair has a gain of about 1 before the
latch takes over, so the latch devices' own mismatch reaches the input almost undivided.
With each device group given mismatch alone on a bad sample, the latch PMOS gave 60 mV,
the latch NMOS 31 mV and the input pair 4 to 11 mV. Larger latch devices brought the
sigma to 12 to 17 mV at tt but slowed q to 0.75 ns and brought back the ff fault below.
The first cut showed 17.6 to 23.8 mV sigma against the 10 mV budget (50 samples a
corner).

The fix was to let the input pair build its difference before the latch can act. o1 and
o2 are now held at vddp for one inverter pair after se (node se_late), so the latch NMOS
can no longer pull the opposite o node down first, and the input pair grew to 12 um by
0.13 um in 8 fingers with a 2.5 um tail for a low overdrive. The latch NMOS are 3 um by
0.25 um. A longer hold let the tail pull the pair into triode and raised the offset again.
The sigma is now 5.3 to 7.7 mV over the corners (50 samples each, sense_offset bench) and
q is valid 0.44 ns after se at ss. The larger input pair dumps more charge onto a floating
bitline after the decision (300 to 420 mV), and isolation switches on the inputs halved
that but lost more of the differential, so the kickback stands open.

Offset that followed the stored bit
-----------------------------------

The output latch's gates first sat on the amplifier's internal nodes o1 and o2, whose
load then depended on the stored bit. That gave 35 mV of offset at ss and 8 mV of
hysteresis at tt. Only two identical inverters now hang on o1 and o2.

Random decisions at ff, 85 C
----------------------------

Both internal nodes dipped far enough to fire set and reset together, and the output
latch decided at random. Low-threshold output inverters and wider latch PMOS devices
fixed it, at the cost in offset noted above.

Decoder bench false errors at ss
--------------------------------

With a 2 ns step the previous word line was still above 0.1 V when the next window
began. wl_en now pulses from 0.7 ns to 1.2 ns of each step, so every word line is back
down before the next address is checked.

Undecided search steps
----------------------

A sense_offset transient that stopped with 'timestep too small' was read as a decision
for 0. The bench now checks that each transient reached its end and that q is clearly
decided, and prints no offset otherwise.

Timestep too small in the ss macro and the offset search
--------------------------------------------------------

The first whole sign-off run lost all three ss runs of the macro bench: ngspice stopped at
172 ns (and at 532 ns at 85 C) with a timestep too small on the vret node, during a read.
KLU against the default solver, a larger iteration limit (itl4 = 40), a larger gmin and
1 pF on the vret pin did not help; reltol = 1e-4 did, and the run then read every word.
Seven of the 250 sense_offset runs stopped the same way, on an idle buffer node of the
bench, when the latch fired. In that bench the tolerance also moved the measured offset of
one sample: 75 mV with trapezoidal integration, 29 mV with Gear at reltol 5e-4 and 23 mV
at 1e-4. Both benches now run Gear at reltol 1e-4, which costs the macro about half as
much time again.

The stop was run again with the first cut's blocks at ss, 0 C and the default
tolerance. It came back at 172.36 ns, again naming vret, while se fired on the read of
word F with the low bitline falling 0.4 V in 0.2 ns. v(vret) moved by 0.2 mV there, so
the named node is only where the Newton iteration gave up. With 1 pF on vret the same
deck ran past that read and stopped at 532.35 ns, on the next read at the same moment.
The event is se firing onto a bitline pair that the cell had pulled almost to full
swing. Once se was placed for the margin and the read word line ended at se, the ss,
0 C macro run finished at the default tolerance, so the macro now runs at the default
tolerance (Recorded runs has the comparison).

Offset search read metastable trials as failures
------------------------------------------------

The sense_offset search voided a sample whenever q ended between 20% and 80% of the rail.
A trial close to the flip point leaves the latch slow to settle, so a sample whose offset
lay near a trial value was lost. q is now judged against half the rail, and only a
transient that stopped early, or an offset outside the search range, voids the sample.

make macro stopped before its report
------------------------------------

`make macro` ran the bench through `signoff sim`, which exits non-zero whenever a row
misses. The vddp droop missed, so make stopped before it printed the word report, after
16 minutes. The target now prints the report whenever the bench ran and says how
signoff sim exited. Only `make test` judges the rows.

Read at nearly full swing
-------------------------

se waited a fixed pair of long-channel inverters after the word line, and the word line
stayed on until the end of the cycle. The low bitline fell to about 0.1 V before se at
tt (bit-0 differential 799 mV at tt, 999 mV at ff, 403 mV at ss), which cost read energy,
vddp droop and access time. The read word line now ends when se rises, and se was
moved earlier by shortening the channel of its delay pair. The differential falls
steeply as se moves earlier, because the word line is still rising, so the pair was
stepped in length (bitline bench, nominal, load-copy bitlines, before the gate that ends
the word line was added to the pair's output, which later moved se about 60 ps):

.. list-table::
   :header-rows: 1

   * - delay pair L (um)
     - differential at sf (mV)
     - differential at ff (mV)
   * - 0.25
     - 12
     -
   * - 0.30
     - 65
     -
   * - 0.35
     - 134
     - 434
   * - 0.40
     - 205
     - 558

With the resized amplifier on the extracted column, L = 0.40 um gave 200 mV mean at ss
and 34 mV sigma at fs (30 samples), a bitline margin of 5.5 offset sigma in the whole
sign-off run, below its 6. The pair is now 0.45 um, which gives 272 mV and 36 mV.

The extracted bitline carries 14 fF of wiring against the 20.5 fF that the load copy's
estimates present to a read with blb floating, so the drawn column's differential is
larger than the schematic's at the same se. See Recorded runs for the figures on the
extraction.

Access edges that went uncounted
--------------------------------

scripts/macro_check.py skipped a dout bit whose expected edge it did not find inside the
cycle, so read_access_ns could leave bits out unseen. Every bit whose value changes
between two reads must now show its edge inside the cycle, and a bit that does not
counts as an error (missing_edges), which also withholds read_access_ns.

Read SNM sliver at low supply
-----------------------------

The read_snm bench at fs, 1.08 V, 85 C (a corner crossing) printed 0.44 mV on the nominal
cell and 0.72 mV on one of 30 samples, whose other lobe was 144 mV. With the thick-oxide
pull-up weak at low supply, the two butterfly curves lie within 10 uV of each other for
about 0.1 V around the metastable point and cross there three times. scripts/snm.py bounded
each lobe at the next crossing, so one side measured the sliver between two of them. Each
lobe now runs from the metastable point to the end of the curves, and the same sample gives
136 mV. The 30 samples at fs and ff, 1.08 V, 85 C give 101 mV (mean - 3 sigma) against
80 mV. A test with a rippled curve that crosses three times covers the case.

Model access short by the drawn latch
-------------------------------------

The first model characterised the se-to-q delay on 16 schematic sense amplifiers whose
bitline loads step through a ladder, and at tt it gave 1.82 ns against 1.96 ns for the
transistor read of the whole macro (7.0%, limit 15%). The slowest bit of the macro is bit
0, whose sense amplifier carries the extraction's wiring, and its latch takes 0.33 ns
against 0.24 ns on the schematic. Bit 0 of the read-path deck is now the column from the
netlist that signoff supplies, which is the extraction, and its se-to-q delay sets the
latch level while the ladder gives only the slope. The tt error fell to 1.7%.

Header resistance measured in saturation
----------------------------------------

The header deck first drew 0.5 mA through the 20 um first finger of the periphery header
and read 13 kOhm, because the finger saturated and vddp collapsed. The first finger is
now measured at 50 uA, inside its linear region (0.88 kOhm at tt), and the main fingers at
5 mA (10.8 Ohm).

Planted leakage slip that upset the cell
----------------------------------------

A first circuit fault lengthened the pull-downs to 0.50 um at their width of 0.45 um. The
cell ratio then fell so far that the model bench's cell deck found the read upsetting the
cell at ff and stopped, and a stop is no catch. The planted slip now scales the width with
the length (1.6 um at 0.50 um) as a designer keeping the cell ratio would, and it is caught
as a figure: 15.0 nA a bit on the retention bench and 16.1 nA from the model, both at ff
against 2 nA.

Macro bench start that was no long sleep
----------------------------------------

The wake-up plot at ss, 0 C showed vddp at 0.28 V and vdda at 0.43 to 0.6 V before the
first wake, where a long sleep leaves vddp at 0 V and vdda at vret. The macro, column_read
and model_read decks started from uic, so fusret_ctrl's logic and its header drivers began
at 0 V as well, and the headers conducted for the first 0.1 ns until the reset had
settled. The decks now start from an operating point that holds the cells, vdda and vddp
at their long-sleep levels by .ic and solves fusret_ctrl in reset, so the first wake starts
from vddp at 0 V and vdda at 0.67 V. At ss, 0 C the figures did not move (read access
2.892 ns, wake-up 41.92 ns), and the op needed gmin stepping and converged.

Bitline capacitance a thousand times small
------------------------------------------

The first model bench divided the injected charge in fC by the differential in V and then
scaled the result by 1e-3, so it read 0.03 fF for the drawn column's bitline. The sense
fixtures of the read-path deck then carried 30 aF loads and split by 930 mV before se,
and the latch fit returned a negative time constant, which the bench refused. fC over V is
already fF, and the bitline reads 30.5 fF at tt since the scale was removed.

Replica trip through three gates
--------------------------------

The first replica column had two selected cells, and se followed rbl through a trip
inverter, a three-input nand that gates out writes, and the se driver. The bitline bench at
tt gave 825 mV at se, more than the delay pair it replaced. The trip inverter's output
crossed mid-rail only when rbl had fallen to 0.39 V, and the nand and the driver took
another 0.2 ns, while the read bitline falls about 2 V/ns. Four cells and faster,
skewed gates still gave 494 mV, because 0.17 ns passed between rbl crossing 0.7 V and se.
The stage that does not track the cell had to be short, so se is now driven by one NOR
stage straight from rbl, with the read window on its other input. Its PMOS, 24 um on rbl
and 32 um on the window, raise se once rbl falls a threshold below vddp. With eight cells
that gave 304 mV at tt and 256 to 348 mV over the corners, and with eleven cells 219 to
263 mV at the sign-off corners at nominal (bitline bench, extracted bit 0).

Read word line that outlived se
-------------------------------

With the trip point measured, the bitline bench at ss found no falling word line inside its
3.5 ns run. se rose at 2.65 ns, wl_en fell at 2.9 ns, and the decoder's enable gate then
took until 3.54 ns to bring word line 0 below 10% of vddp, because one 1 um device pulls
en down against the 17 NAND gates. The read word line still ends at se, but 0.9 ns after
it at ss. The bench now runs to 4 ns, so the read-stability window closes inside it. The
lowest high node of the read cell stays about 0.6 V above its inverter's trip point at ss,
so the decoder was left as it is.

Replica cell defined twice
--------------------------

The replica cell was first a subcircuit of its own in spice/replica_column.sp. signoff
drops a listed cell's definition from a deck that includes its file, but it kept the
replica cell, so every deck that includes the file warned of a redefined replica_cell. The
cell is now defined inside replica_column, where it is local.

Bitline bench held to its print step
------------------------------------

The bitline bench's `tran 10p` also capped the solver's step at 10 ps, so the run grew
from 16 to 26 s of CPU at tt when it was lengthened to 4 ns. A 20 ps step limit gives 19 s,
and the differential moved by 1.6 mV. The read-stability window first read nothing too,
because the DC sweep of the trip point ran with the transient's save list, which held
neither of its nodes.

Model bench without the replica column
--------------------------------------

The model bench's first run with the replica stopped at once: "the netlist has no complete
subcircuit replica_cell". signoff writes only the cells that a command bench names into
the netlist it hands over, and the model bench still named the seven blocks it had before
the replica column. The replica column is now among its cells, and at tt the bench counts
11 replica cells, puts se 1.030 ns after clk_acc as the read-path deck does, and agrees
with its transistor read within 2.6%.

Read energy that did not fall
-----------------------------

With se from the replica bitline the differential at se fell from 489 to 260 mV at tt, yet
the tt macro bench gave 5.02 pJ a read cycle against 4.65 pJ with the delay-chain se. A
probe of the tt bitline deck timed the path from se to the word line: se_b 48 ps, the
word-line enable 108 ps later, the decoder's en another 152 ps, the row's NAND 107 ps and
the word line's half swing 97 ps, so the word line falls 0.51 ns after se. In that time
the low bitline falls on to 0.06 V, so a read swings it nearly fully before and after the
change, and the replica bitline, its row and the se stage come on top. Doubling the
enable inverter, a 4 um en pull-down and 2 um word-line pull-downs took 0.13 ns off the
path but left the low bitline at 0.13 V and delayed the word line's rise by 29 ps, so
they were not kept. The energy falls only when the word line is cut off within about
0.1 ns of se, which needs a path from se to the drivers shorter than the enable chain.
That is not built and stands open in signoff/pending (read_energy_after_se); active power
stays within its limit.

Offset bench on old wire estimates
----------------------------------

The sense_offset bench still loaded se, pre_n and wr_en with 7.5 fF and wl_en with 7.5 fF,
the estimates from before the row wires were taken from the drawn pitch, while the macro
netlist carries 12.1 fF and 3.0 fF. Its replayed se edge therefore came from a lighter
se than the macro's. The bench now uses the macro's estimates. At ff the offset sigma over
50 samples moved from 9.41 to 9.53 mV (``signoff sim signoff/fusret.toml sense_offset
--corner ff,fs --samples 50`` of 2026-12-25), within its 10 mV budget.

Offset rise with the replica's se edge
--------------------------------------

The offset sigma rose when se came from the NOR stage, and the bench replays the real
driver's se edge, so the edge was traced before the timing block was drawn. The sense_offset
bench takes a parameter, edge_stretch, that stretches the recorded edge between its 10% and
90% points and moves the later points along. With 50 samples a run (``signoff sim
signoff/fusret.toml sense_offset --corner tt,ff --at edge_stretch=1,2,4 --samples 50``,
2026-12-25, schematic timing block and replica, se on the old 12.1 fF estimate):

.. list-table::
   :header-rows: 1

   * - corner
     - se rise, 10 to 90%
     - offset sigma
   * - tt
     - 105, 210, 421 ps
     - 7.35, 7.06, 6.86 mV
   * - ff
     - 84, 168, 336 ps
     - 9.53, 8.71, 7.90 mV

The delay chain's old se driver rose in 209 ps at tt and 172 ps at ff. With the amplifier
under test moved to the top of both decks, so that both drivers meet the same mismatch
draws, the old driver gave 6.77 mV at tt and 8.10 mV at ff and the NOR stage 7.46 and
9.07 mV. The faster edge is the cause: the tail turns on sooner, so the input pair
integrates the differential for less time before the latch regenerates, and the latch
devices' own offset counts for more. The old bench itself now gives 7.14 mV at tt in its own
deck order, so the recorded 5.3 mV came partly from another set of draws.

The edge was not slowed on purpose, because a slower se also widens the differential's
spread over the corners. se now carries the 18.3 fF of wire that it has in each drawn
column (next note), and its doubled driver raises it in 138 ps at tt and 102 ps at ff, so
the offset sigma at ff is 9.02 mV over 50 samples with the drawn timing block, replica
column and decoder (``signoff sim signoff/fusret.toml sense_offset --corner ff --samples
50``). In the clean-clone CI of 2026-12-25 that ended at 12:22 UTC, with the drawn blocks'
recorded se edge and 50 samples at each corner, the offset sigma is 7.36 mV at tt, 6.90 mV
at ss, 7.04 mV at sf, 8.72 mV at ff and 8.52 mV at fs, against the 10 mV budget (the
datasheet's corner table).

Row-wide nets lighter than the drawn column's
---------------------------------------------

The drawn replica column put rwl's own wiring, 15.5 fF, on the replica row, while the word
line it tracks carried only the macro's 12.1 fF estimate for a line across 16 columns. With
the drawn replica the differential at fs rose from 291 to 349 mV. The column's extraction
shows why: each row-wide net carries more inside one column than the estimate gave the
whole row (``python3 scripts/gen_netlists.py --column-wires`` on
``signoff extract signoff/column.toml``).

.. list-table::
   :header-rows: 1

   * - net
     - wire in one drawn column
     - 16 columns
     - old estimate for the row
   * - each word line
     - 1.59 fF
     - 25.4 fF
     - 12.1 fF
   * - se
     - 18.3 fF
     - 293 fF
     - 12.1 fF
   * - pre_n, wr_en, iso
     - 1.20, 1.87, 2.62 fF
     - 19.2, 29.9, 41.9 fF
     - 12.1 fF each

se runs down every column to its latch tail beside the amplifier's inner nodes, which hold
11.8 fF of its 18.3 fF. The load columns of the macro and of the bitline bench now carry
the column's extracted wiring on every row-wide net, the row-wide estimates of those nets
are gone from the top level (only rwl's run over the array stays at 12.1 fF), and the
decoder and sense_offset benches take the same values.

se then rose four times slower and the differential at nominal moved from 212 to 294 mV to
271 to 406 mV over the corners, with the replica's schematic. These changes were tried, each
at nominal over the five corners with the bitline bench (extracted column, schematic
replica and timing, 15.5 fF on rbl):

.. list-table::
   :header-rows: 1

   * - se stage, rbl and window PMOS
     - replica cells
     - differential
   * - 24 and 32 um
     - 11
     - 271 to 406 mV
   * - 48 and 64 um
     - 11
     - 265 to 355 mV
   * - 48 and 64 um
     - 14, with a 2 um rwl load
     - 228 to 312 mV
   * - 72 and 96 um
     - 14, with a 2 um rwl load
     - 246 to 318 mV
   * - 48 and 64 um
     - 16, with a 2 um rwl load
     - 212 to 293 mV
   * - 48 and 64 um
     - 15
     - 210 to 285 mV

With the drawn replica column and timing block the replica row now tracks the word line
(rwl reaches half vddp 4 ps after word line 0 at tt, against 17 ps before it on the
schematic), and the differential at nominal rose to 248 to 348 mV with fifteen cells, 244
to 344 mV with sixteen, and 262 to 346 mV with sixteen and a 72 and 96 um se stage. rbl
has fallen to 0.11 V by the time se crosses half vddp: the se stage's rise on 370 fF, about
116 ps at tt, sets the time, and it does not track the cell (slow PMOS at fs, fast cell),
so the spread over the corners stays near 100 mV whatever the cell count. The design keeps
sixteen cells (rwl then carries a word line's 32 access gates) and the 48 and 64 um stage.
The project's row bl_swing_mean (200 to 300 mV) is missed at the top and stands in
signoff/pending with these attempts. Reaching it needs se's load cut inside the column,
where the amplifier's inner nodes sit beside it, or se buffered column by column.

Bitline bench that named the extraction's nodes
-----------------------------------------------

The bitline bench set bit 0's cells through the flat names of the column's extraction
(xcol0.xcell0_q). A configuration that lists one drawn block alone simulates bit 0 from
spice/column.sp, so the replica column's and the timing block's configurations failed
before the first time step with an .ic syntax error. At the deck's top level signoff maps a
schematic name onto the extraction, so the bench now uses the schematic's names
(xcol0.xcell0.q) and gives the same figures either way (0.242 ns and 222.2 mV at ss, 85 C;
retention 0.696 nA at ff, 85 C). Inside the macro (xdut.xcol0) no name is mapped: the first
macro run with the schematic names stopped with the same error, so the macro's benches,
which always simulate the extraction, keep the flat names.

Ammeters that stalled the operating point
-----------------------------------------

The energy by block needs each block's supply current. With a zero-volt source on every
block's supply, the sequencer's and the power switch's on vdd included, the tt macro run
spent 9 minutes in gmin and source stepping and then stopped at the first time step
("trouble with node v.xdut.vam_col0#branch"). Left out one group at a time, only the two
sources on vdd stopped the operating point: without them the dynamic gmin stepping
converged as before. The sequencer and the switch stay on vdd, and their shares follow
from Kirchhoff's law at vdd: the sequencer takes the vdd pin's current less what enters the
headers, and the headers' loss is what enters the switch less what leaves it on vddp and
vdda. The decoupling also stays on vddp itself, because the .ic that holds vddp at 0 V
needs a device on the node, and KLU cannot add gmin to a node that only sources touch.

Layout rule failures of the periphery's first cuts
--------------------------------------------------

The kit's DRC found these in the first drawings, each fixed in the drawing script:

- replica column, V1.b: two via1 on the vddp bar 0.20 um apart (rule 0.22). The sense
  load's vddp track moved to 0.44 um from the blb track.
- timing block, M1.d: gate pads of 0.29 x 0.21 um (0.061 um2) under the 0.09 um2 minimum.
  They are 0.30 x 0.31 um now, with a taller gap between the n and p diffusions.
- timing block, M2.d: 0.72 um via stubs at exactly 0.144 um2 failed after snapping to the
  grid. They are 0.76 um now.
- timing block, V1.c1: the via at the end of the se bar had no end cap. The bar runs 0.05 um
  further.
- row decoder, pSD.b: the pmos implants of two rows facing across a vddp rail stood 0.30 um
  apart. Each implant now runs to the rail's centre, so they merge.

Wiring that slowed the drawn timing block and decoder
-----------------------------------------------------

On the timing block's first extraction the word line rose 0.12 ns later than on the
schematic: tap1 (8.8 fF) went round a riser beside the rows, on a long-channel driver.
tap1 now runs straight, and the chain starts in the row next to the enables; the wiring
still adds 86 ps to clock-to-word-line (1.455 to 1.541 ns at ss, 85 C). The decoder's first
cut ran each en track between iso and a predecoded track with its enable row at the bottom,
65.5 fF on en, and its word line rose 0.737 ns after wl_en at ss. A free pitch on both sides
of each en track and the enable row just under row 0 gave 39.5 fF and 0.572 ns.

The bitline bench starts clk_acc 1 ns after a uic start, while the long-channel chain is
still settling from power-up: tap3_b goes high only at about 1.9 ns (schematic) or 2.1 ns
(extraction), and wl_en waits for it, so the bench's clk_to_wl_ns reads 1.49 and 1.68 ns at
ss, 85 C against the settled 1.455 and 1.541 ns. wl_to_se_ns and the differential are not
affected. Clock-to-word-line times in the recorded runs come from the macro bench.

Drawn decoder too slow for its own bench at ss
----------------------------------------------

With the word line's load at 32 access gates and 25.4 fF of wire (16 columns of the drawn
column's 1.59 fF), the drawn decoder failed its function row at ss: 16 deselected word
lines were still above 0.1 V when their 2 ns step ended. At ss, en reached only 0.96 V
inside the 0.5 ns wl_en pulse through the NOR's series PMOS, which charge en's 39.5 fF of
wire and 17 NAND inputs, and on the fall the NAND3's 0.6 um en PMOS and the 1 um
word-line NMOS left word line 0 above 0.1 V until 2.013 ns. A 2 um wl_en_n pull-down alone
(the first fix) was not enough. Tried on the extraction with widths scaled one at a time
(the margin is the step's end less the worst line's 0.1 V crossing, at ss):

.. list-table::
   :header-rows: 1

   * - change
     - fall margin
   * - none
     - -0.014 ns
   * - NOR pull-up doubled alone
     - -0.094 ns: en starts its fall from higher and wl_en_n carries more gate
   * - NAND3 en PMOS doubled
     - 0.085 ns, but the selected line peaks at 0.97 V
   * - wl_en_n pull-down doubled
     - 0.084 ns, selected line at 0.96 V
   * - word-line NMOS doubled
     - 0.082 ns
   * - wl_en inverter doubled
     - 0.024 ns
   * - en's wire halved
     - 0.005 ns

The decoder now has a 1/2 um wl_en inverter, a 3 um wl_en_n pull-down, a 6 + 6 um series
pull-up drawn on one diffusion, a 1.2 um en PMOS in each NAND3 (two fingers) and a 2 um
word-line NMOS (two fingers) whose PMOS shares the NAND3's diffusion from a vddp contact,
so the stage keeps its width and every pin its place. The margin at ss is 0.194 ns, en
reaches 1.07 V, and the word line's delay is 0.334 ns at tt and 0.543 ns at ss. Drawing the
second en PMOS finger first widened each stage by 0.51 um and moved the eight bottom pins,
and a poly pad between two fingers left 0.04 um notches (Gat.b, 51 errors); the pad now
spans both fingers.

Bitline window shorter than the slowest word line
-------------------------------------------------

With the drawn decoder, replica column and timing block the bitline bench stopped its
transient at 4 ns, and at ss, 1.08 V, 85 C two of the 30 samples' read word lines had not
fallen by then, so their word-line fall time was missing, the read-stability figure of
those samples could not be taken and the two ss, 85 C rows were left unmeasured in that
run. The bench now ends at 4.6 ns with its last measurement at 4.5 ns, which holds the
slowest sample's fall with room; a 30-sample run at ss, 85 C then measured every sample.

Block configurations starved beside the macro's
-----------------------------------------------

The drawn blocks' configurations first ran beside the macro's at a lower priority on one
lane. While fusret.toml's runs held every core, that lane got almost no processor time,
so column_read in column.toml reached its 20-minute limit and failed although it needs
about 5.5 minutes of CPU. The lane now runs at the same priority as one more process
beside the macro's jobs, which ends well before the macro's configuration.
