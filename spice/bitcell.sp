* fusret bitcell

.subckt bitcell bl blb wl vdda vss

* Shared diffusions follow the mirrored layout and the kit's own convention (area w*z2/2 and
* perimeter w+z2 for each device on a contact shared by two gates, z2 = 0.38 um; w*z1 and
* 2*(w+z1) on an unshared end, z1 = 0.34 um). They are given explicitly because the kit
* computes unshared areas from w and ng when as = ad = 0.

* pull-ups
* Thick oxide keeps gate and subthreshold leakage off the array rail, and the weak device eases writes.
* Minimum hv PMOS length, width enough for hold SNM at 0.6 V.
Xpu_q  q  qb vdda vdda sg13_hv_pmos w=0.30u l=0.40u ng=1 as=0.057p ad=0.102p ps=0.68u pd=1.28u
Xpu_qb qb q  vdda vdda sg13_hv_pmos w=0.30u l=0.40u ng=1 as=0.057p ad=0.102p ps=0.68u pd=1.28u

* pull-downs, cell ratio 2.25
* Width set by read SNM at ff, 85 C under mismatch, the worst read corner:
* 107 mV at 0.45 um (mean - 3 sigma, 30 samples) against 80 mV, a margin of
* 27 mV that covers a 30-sample sigma reading 28% low; 0.40 um left 94 mV.
* Minimum length leaks least at ff, 85 C, 0.73 V (1.25 nA/um against 9.7 nA/um at 0.5 um),
* because halo implants lower the threshold of longer lv devices.
* Drain on the storage node shared with the access device, source on the vss contact shared
* with the mirrored neighbour.
Xpd_q  q  qb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.0855p ps=0.83u pd=0.83u
Xpd_qb qb q  vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.0855p ad=0.0855p ps=0.83u pd=0.83u

* access devices
* Narrow to keep the cell ratio up and bitline leakage low, short for read current.
* Bitline contact shared with the mirrored neighbour along the bitline.
Xax_q  bl  wl q  vss sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.038p ad=0.038p ps=0.58u pd=0.58u
Xax_qb blb wl qb vss sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.038p ad=0.038p ps=0.58u pd=0.58u

.ends bitcell
