* bitline precharge

.subckt precharge bl blb pre_n vddp

* pull-ups
* 1 um at ss restores 30 fF from 0 V to within 10 mV of vddp in about 2 ns.
xpbl bl pre_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
xpblb blb pre_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1

* equaliser
* Half width is enough, since it only trims the last few millivolts.
xpeq bl pre_n blb vddp sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends precharge
