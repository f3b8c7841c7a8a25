* bitline precharge

.subckt precharge bl blb pre_n vddp

* pull-ups
* 0.4 um restores 30 fF from 0 V to within 10 mV of vddp in 1.3 ns at ss.
* Kept small because 16 columns restore at once and the peak lands on vddp.
xpbl bl pre_n vddp vddp sg13_lv_pmos w=0.4u l=0.13u ng=1
xpblb blb pre_n vddp vddp sg13_lv_pmos w=0.4u l=0.13u ng=1

* equaliser
* Only trims the last few millivolts between the two bitlines.
xpeq bl pre_n blb vddp sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends precharge
