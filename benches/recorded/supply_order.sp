fusret power-up from 0 V, supply order
* Run with ngspice -b supply_order.sp, PDK=ihp-sg13g2, in a folder holding copies of spice/*.sp,
* build/ctrl/fusret_ctrl.sp and the kit's .spiceinit. The ss, 0 C and ff, 85 C decks were written from
* this one by scripts/recorded_corner.sh, with vret_first=0 for the datasheet order, and
* scripts/recorded_figures.py supply read the runs.

* load the tt models
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 25
.param vdd=1.2 vret=0.7
.option seed=1

* include the kit cells, the blocks and the sequencer
.include sg13g2_stdcell.spice
.include row_decoder.sp
.include timing.sp
.include replica_column.sp
.include power_switch.sp
.include column.sp
.include column_load.sp
.include fusret.sp

* rbl's wire: the replica column here is its schematic
.param rbl_wire = 15.5f
.include fusret_ctrl.sp


* choose the supply order
.param vret_first=1
.param ramp=100n first=10n second=1110n
.param vret_start={first + (1 - vret_first)*(second - first)}
.param vdd_start={first + vret_first*(second - first)}

* ramp the supplies from 0 V
* Put 100 Ohm in series with the vdd source, so that current pushed back into vdd
* lifts the rail.
Vdd vdd_source 0 PWL(0 0 {vdd_start} 0 {vdd_start + ramp} {vdd})
Rvdd vdd_source vdd 100
Vret vret_source 0 PWL(0 0 {vret_start} 0 {vret_start + ramp} {vret})
Rret vret_source vret 1k
Vbench vbench 0 PWL(0 0 {vdd_start} 0 {vdd_start + ramp} {vdd})

* hold reset, stop the clock
Vin_rst_n rst_n_source 0 PWL(0 0 1499.95n 0 1500.05n {vdd})
Xdrv_rst_n rst_n rst_n_source vbench 0 sg13g2_buf_4
Xdrv_ret ret vbench vbench 0 sg13g2_buf_4
Vin_zero zero_source 0 0
Xdrv_clk clk zero_source vbench 0 sg13g2_buf_4
Xdrv_ce ce zero_source vbench 0 sg13g2_buf_4
Xdrv_addr0 addr0 zero_source vbench 0 sg13g2_buf_4
Xdrv_addr1 addr1 zero_source vbench 0 sg13g2_buf_4
Xdrv_addr2 addr2 zero_source vbench 0 sg13g2_buf_4
Xdrv_addr3 addr3 zero_source vbench 0 sg13g2_buf_4
Xdrv_zero zero zero_source vbench 0 sg13g2_buf_4

* load dout with 20 fF and a buffer
Cload_dout0 dout0 0 20f
Xload_dout0 dout_seen0 dout0 vbench 0 sg13g2_buf_1
Cload_dout1 dout1 0 20f
Xload_dout1 dout_seen1 dout1 vbench 0 sg13g2_buf_1
Cload_dout2 dout2 0 20f
Xload_dout2 dout_seen2 dout2 vbench 0 sg13g2_buf_1
Cload_dout3 dout3 0 20f
Xload_dout3 dout_seen3 dout3 vbench 0 sg13g2_buf_1
Cload_dout4 dout4 0 20f
Xload_dout4 dout_seen4 dout4 vbench 0 sg13g2_buf_1
Cload_dout5 dout5 0 20f
Xload_dout5 dout_seen5 dout5 vbench 0 sg13g2_buf_1
Cload_dout6 dout6 0 20f
Xload_dout6 dout_seen6 dout6 vbench 0 sg13g2_buf_1
Cload_dout7 dout7 0 20f
Xload_dout7 dout_seen7 dout7 vbench 0 sg13g2_buf_1
Cload_dout8 dout8 0 20f
Xload_dout8 dout_seen8 dout8 vbench 0 sg13g2_buf_1
Cload_dout9 dout9 0 20f
Xload_dout9 dout_seen9 dout9 vbench 0 sg13g2_buf_1
Cload_dout10 dout10 0 20f
Xload_dout10 dout_seen10 dout10 vbench 0 sg13g2_buf_1
Cload_dout11 dout11 0 20f
Xload_dout11 dout_seen11 dout11 vbench 0 sg13g2_buf_1
Cload_dout12 dout12 0 20f
Xload_dout12 dout_seen12 dout12 vbench 0 sg13g2_buf_1
Cload_dout13 dout13 0 20f
Xload_dout13 dout_seen13 dout13 vbench 0 sg13g2_buf_1
Cload_dout14 dout14 0 20f
Xload_dout14 dout_seen14 dout14 vbench 0 sg13g2_buf_1
Cload_dout15 dout15 0 20f
Xload_dout15 dout_seen15 dout15 vbench 0 sg13g2_buf_1

* place the macro
Xdut clk rst_n ce zero ret addr0 addr1 addr2 addr3
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdd vret 0 fusret

* Tighten reltol, because at the default the ss run stops mid-ramp
* with a timestep too small on vdd.
.option klu method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd_source) v(vdd) v(vret_source) v(vret) v(xdut.vdda) v(xdut.vddp) i(vdd) i(vret) v(rst_n) v(xdut.xctrl.sleep) v(xdut.ha_n) v(xdut.hr_n) v(xdut.hp_n) v(xdut.hp2_n) v(xdut.iso)

* start every node at 0 V
tran 0.1n 1700n 0 2n uic

* write waveforms for the figures
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd_source) v(vdd) v(vret_source) v(vret) v(xdut.vdda) v(xdut.vddp) i(vdd) i(vret) v(rst_n) v(xdut.xctrl.sleep) v(xdut.ha_n) v(xdut.hr_n) v(xdut.hp_n) v(xdut.hp2_n) v(xdut.iso)
.endc

.end
