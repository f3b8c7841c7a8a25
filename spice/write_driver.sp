* write driver

.subckt write_driver bl blb d wr_en vddp vss

* data inverter
xdin dn d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdip dn d vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1

* pull-down stacks
* 1 um stacks pull 30 fF below 0.1 V in 0.32 ns at ss, so the cell flips
* well inside the word-line pulse. The enable device sits on the bitline, so
* a data edge never couples onto an idle bitline, and the off stack leaks
* little.
xenbl bl wr_en nbl vss sg13_lv_nmos w=1u l=0.13u ng=1
xdbl nbl dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xenblb blb wr_en nblb vss sg13_lv_nmos w=1u l=0.13u ng=1
xdblb nblb d vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends write_driver
