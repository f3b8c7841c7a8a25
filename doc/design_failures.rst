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
se fired: 16 sense amplifiers with 4 um input pairs and tails draw about 4 mA for 0.3 ns,
more than 3 pF of decoupling carries within the 5% budget. The high bitline also dropped
by 0.36 V from the latch's kickback. This is open; see the vddp_droop row in
signoff/pending.

Slow macro transient
--------------------

ngspice caps the time step at the print step, so `tran 50p` forced at least 11,400 points
over 570 ns and the tt macro run took 16 CPU minutes. The bench now sets a 200 ps print step
and maximum step and lets the truncation-error control refine the edges.
