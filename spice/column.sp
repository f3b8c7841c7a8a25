* fusret column

* leaf cells
.include bitcell.sp
.include precharge.sp
.include write_driver.sp
.include sense_amp.sp

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n se wr_en iso d q vdda vddp vss

* storage, one word line a row
Xcell0 bl blb wl0 vdda vss bitcell
Xcell1 bl blb wl1 vdda vss bitcell
Xcell2 bl blb wl2 vdda vss bitcell
Xcell3 bl blb wl3 vdda vss bitcell
Xcell4 bl blb wl4 vdda vss bitcell
Xcell5 bl blb wl5 vdda vss bitcell
Xcell6 bl blb wl6 vdda vss bitcell
Xcell7 bl blb wl7 vdda vss bitcell
Xcell8 bl blb wl8 vdda vss bitcell
Xcell9 bl blb wl9 vdda vss bitcell
Xcell10 bl blb wl10 vdda vss bitcell
Xcell11 bl blb wl11 vdda vss bitcell
Xcell12 bl blb wl12 vdda vss bitcell
Xcell13 bl blb wl13 vdda vss bitcell
Xcell14 bl blb wl14 vdda vss bitcell
Xcell15 bl blb wl15 vdda vss bitcell

* bitline periphery
Xpre bl blb pre_n vddp precharge
Xwrite bl blb d wr_en vddp vss write_driver
Xsense bl blb se iso q vddp vss sense_amp

.ends column
