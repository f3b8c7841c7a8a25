fusret bitcell hold SNM

.include spice/bitcell.sp

* retention bias after a long sleep
Vdda vdda 0 {vret}
Vwl wl 0 0
Vbl bl 0 0
Vblb blb 0 0
Xdut bl blb wl vdda 0 bitcell

* force one storage node at a time
* Both forcing paths stay connected to one instance, so every device keeps its own mismatch draw
* between the two halves. The idle path is switched to 1 Tohm by alter.
Vsweep sweep 0 0
Eq force_q 0 sweep 0 {vret}
Eqb force_qb 0 sweep 0 {vret}
Rq force_q xdut.q 1
Rqb force_qb xdut.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep q and read qb
dc Vsweep 0 1 0.0025
wrdata butterfly_q.dat v(xdut.q) v(xdut.qb)

* sweep qb and read q
alter Rq 1e12
alter Rqb 1
dc Vsweep 0 1 0.0025
wrdata butterfly_qb.dat v(xdut.q) v(xdut.qb)
.endc

.end
