fusret reset in retention with the clock stopped
* Run with ngspice -b reset_dwell.sp, PDK=ihp-sg13g2, in a folder holding copies of spice/*.sp,
* build/ctrl/fusret_ctrl.sp and the kit's .spiceinit. The ff, 85 C deck was written from this one by
* scripts/recorded_corner.sh, and scripts/recorded_figures.py reset read both runs.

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


* drive the supplies
Vdd vdd 0 {vdd}
Vret vret_source 0 {vret}
Rret vret_source vret 1k
Vbench vbench 0 {vdd}

* assert reset at start and for 5 us
Vrst_n rst_n_source 0 PWL(0n {0*vdd} 2.95n {0*vdd} 3.05n {1*vdd} 199.95n {1*vdd} 200.05n {0*vdd} 5199.95n {0*vdd} 5200.05n {1*vdd})
Xdrv_rst_n rst_n rst_n_source vbench 0 sg13g2_buf_4

* stop the clock from entry to wake
Vclk clk_source 0 PWL(0n {0*vdd} 9.95n {0*vdd} 10.05n {1*vdd} 19.95n {1*vdd} 20.05n {0*vdd} 29.95n {0*vdd} 30.05n {1*vdd} 39.95n {1*vdd} 40.05n {0*vdd} 49.95n {0*vdd} 50.05n {1*vdd} 59.95n {1*vdd} 60.05n {0*vdd} 69.95n {0*vdd} 70.05n {1*vdd} 79.95n {1*vdd} 80.05n {0*vdd} 5299.95n {0*vdd} 5300.05n {1*vdd} 5309.95n {1*vdd} 5310.05n {0*vdd} 5319.95n {0*vdd} 5320.05n {1*vdd} 5329.95n {1*vdd} 5330.05n {0*vdd} 5339.95n {0*vdd} 5340.05n {1*vdd} 5349.95n {1*vdd} 5350.05n {0*vdd} 5359.95n {0*vdd} 5360.05n {1*vdd} 5369.95n {1*vdd} 5370.05n {0*vdd} 5379.95n {0*vdd} 5380.05n {1*vdd} 5389.95n {1*vdd} 5390.05n {0*vdd})
Xdrv_clk clk clk_source vbench 0 sg13g2_buf_4

* wake, read, sleep, wake, read
Vin_ret ret_source 0 PWL(0n {1*vdd} 10.95n {1*vdd} 11.05n {0*vdd} 50.95n {0*vdd} 51.05n {1*vdd} 5300.95n {1*vdd} 5301.05n {0*vdd})
Xdrv_ret ret ret_source vbench 0 sg13g2_buf_4
Vin_ce ce_source 0 PWL(0n {0*vdd} 30.95n {0*vdd} 31.05n {1*vdd} 50.95n {1*vdd} 51.05n {0*vdd} 5320.95n {0*vdd} 5321.05n {1*vdd})
Xdrv_ce ce ce_source vbench 0 sg13g2_buf_4
Vin_addr_even addr_even_source 0 PWL(0n {0*vdd} 5360.95n {0*vdd} 5361.05n {1*vdd})
Xdrv_addr0 addr0 addr_even_source vbench 0 sg13g2_buf_4
Xdrv_addr2 addr2 addr_even_source vbench 0 sg13g2_buf_4
Vin_addr_odd addr_odd_source 0 PWL(0n {0*vdd} 5340.95n {0*vdd} 5341.05n {1*vdd} 5360.95n {1*vdd} 5361.05n {0*vdd})
Xdrv_addr1 addr1 addr_odd_source vbench 0 sg13g2_buf_4
Xdrv_addr3 addr3 addr_odd_source vbench 0 sg13g2_buf_4

* hold we and din low
Vin_zero zero_source 0 0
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

* start from the decayed state
.ic v(xdut.vdda)={vret} v(xdut.vddp)=0
.ic v(xdut.ha_n)={vdd} v(xdut.hp_n)={vdd} v(xdut.hp2_n)={vdd} v(xdut.hr_n)=0 v(xdut.iso)={vdd}
.ic v(xdut.xcol0.xcell0.q)={1*vret} v(xdut.xcol0.xcell0.qb)={0*vret} v(xdut.xcol0.xcell1.q)={1*vret} v(xdut.xcol0.xcell1.qb)={0*vret} v(xdut.xcol0.xcell2.q)={0*vret} v(xdut.xcol0.xcell2.qb)={1*vret} v(xdut.xcol0.xcell3.q)={1*vret} v(xdut.xcol0.xcell3.qb)={0*vret}
.ic v(xdut.xcol0.xcell4.q)={0*vret} v(xdut.xcol0.xcell4.qb)={1*vret} v(xdut.xcol0.xcell5.q)={1*vret} v(xdut.xcol0.xcell5.qb)={0*vret} v(xdut.xcol0.xcell6.q)={0*vret} v(xdut.xcol0.xcell6.qb)={1*vret} v(xdut.xcol0.xcell7.q)={1*vret} v(xdut.xcol0.xcell7.qb)={0*vret}
.ic v(xdut.xcol0.xcell8.q)={0*vret} v(xdut.xcol0.xcell8.qb)={1*vret} v(xdut.xcol0.xcell9.q)={1*vret} v(xdut.xcol0.xcell9.qb)={0*vret} v(xdut.xcol0.xcell10.q)={0*vret} v(xdut.xcol0.xcell10.qb)={1*vret} v(xdut.xcol0.xcell11.q)={1*vret} v(xdut.xcol0.xcell11.qb)={0*vret}
.ic v(xdut.xcol0.xcell12.q)={0*vret} v(xdut.xcol0.xcell12.qb)={1*vret} v(xdut.xcol0.xcell13.q)={1*vret} v(xdut.xcol0.xcell13.qb)={0*vret} v(xdut.xcol0.xcell14.q)={0*vret} v(xdut.xcol0.xcell14.qb)={1*vret} v(xdut.xcol0.xcell15.q)={1*vret} v(xdut.xcol0.xcell15.qb)={0*vret}
.ic v(xdut.xcol1.xcell0.q)={1*vret} v(xdut.xcol1.xcell0.qb)={0*vret} v(xdut.xcol1.xcell1.q)={1*vret} v(xdut.xcol1.xcell1.qb)={0*vret} v(xdut.xcol1.xcell2.q)={0*vret} v(xdut.xcol1.xcell2.qb)={1*vret} v(xdut.xcol1.xcell3.q)={0*vret} v(xdut.xcol1.xcell3.qb)={1*vret}
.ic v(xdut.xcol1.xcell4.q)={1*vret} v(xdut.xcol1.xcell4.qb)={0*vret} v(xdut.xcol1.xcell5.q)={1*vret} v(xdut.xcol1.xcell5.qb)={0*vret} v(xdut.xcol1.xcell6.q)={0*vret} v(xdut.xcol1.xcell6.qb)={1*vret} v(xdut.xcol1.xcell7.q)={0*vret} v(xdut.xcol1.xcell7.qb)={1*vret}
.ic v(xdut.xcol1.xcell8.q)={1*vret} v(xdut.xcol1.xcell8.qb)={0*vret} v(xdut.xcol1.xcell9.q)={1*vret} v(xdut.xcol1.xcell9.qb)={0*vret} v(xdut.xcol1.xcell10.q)={0*vret} v(xdut.xcol1.xcell10.qb)={1*vret} v(xdut.xcol1.xcell11.q)={0*vret} v(xdut.xcol1.xcell11.qb)={1*vret}
.ic v(xdut.xcol1.xcell12.q)={1*vret} v(xdut.xcol1.xcell12.qb)={0*vret} v(xdut.xcol1.xcell13.q)={1*vret} v(xdut.xcol1.xcell13.qb)={0*vret} v(xdut.xcol1.xcell14.q)={0*vret} v(xdut.xcol1.xcell14.qb)={1*vret} v(xdut.xcol1.xcell15.q)={1*vret} v(xdut.xcol1.xcell15.qb)={0*vret}
.ic v(xdut.xcol2.xcell0.q)={0*vret} v(xdut.xcol2.xcell0.qb)={1*vret} v(xdut.xcol2.xcell1.q)={0*vret} v(xdut.xcol2.xcell1.qb)={1*vret} v(xdut.xcol2.xcell2.q)={0*vret} v(xdut.xcol2.xcell2.qb)={1*vret} v(xdut.xcol2.xcell3.q)={0*vret} v(xdut.xcol2.xcell3.qb)={1*vret}
.ic v(xdut.xcol2.xcell4.q)={1*vret} v(xdut.xcol2.xcell4.qb)={0*vret} v(xdut.xcol2.xcell5.q)={0*vret} v(xdut.xcol2.xcell5.qb)={1*vret} v(xdut.xcol2.xcell6.q)={1*vret} v(xdut.xcol2.xcell6.qb)={0*vret} v(xdut.xcol2.xcell7.q)={1*vret} v(xdut.xcol2.xcell7.qb)={0*vret}
.ic v(xdut.xcol2.xcell8.q)={0*vret} v(xdut.xcol2.xcell8.qb)={1*vret} v(xdut.xcol2.xcell9.q)={0*vret} v(xdut.xcol2.xcell9.qb)={1*vret} v(xdut.xcol2.xcell10.q)={1*vret} v(xdut.xcol2.xcell10.qb)={0*vret} v(xdut.xcol2.xcell11.q)={0*vret} v(xdut.xcol2.xcell11.qb)={1*vret}
.ic v(xdut.xcol2.xcell12.q)={1*vret} v(xdut.xcol2.xcell12.qb)={0*vret} v(xdut.xcol2.xcell13.q)={1*vret} v(xdut.xcol2.xcell13.qb)={0*vret} v(xdut.xcol2.xcell14.q)={1*vret} v(xdut.xcol2.xcell14.qb)={0*vret} v(xdut.xcol2.xcell15.q)={0*vret} v(xdut.xcol2.xcell15.qb)={1*vret}
.ic v(xdut.xcol3.xcell0.q)={0*vret} v(xdut.xcol3.xcell0.qb)={1*vret} v(xdut.xcol3.xcell1.q)={1*vret} v(xdut.xcol3.xcell1.qb)={0*vret} v(xdut.xcol3.xcell2.q)={1*vret} v(xdut.xcol3.xcell2.qb)={0*vret} v(xdut.xcol3.xcell3.q)={1*vret} v(xdut.xcol3.xcell3.qb)={0*vret}
.ic v(xdut.xcol3.xcell4.q)={1*vret} v(xdut.xcol3.xcell4.qb)={0*vret} v(xdut.xcol3.xcell5.q)={0*vret} v(xdut.xcol3.xcell5.qb)={1*vret} v(xdut.xcol3.xcell6.q)={1*vret} v(xdut.xcol3.xcell6.qb)={0*vret} v(xdut.xcol3.xcell7.q)={1*vret} v(xdut.xcol3.xcell7.qb)={0*vret}
.ic v(xdut.xcol3.xcell8.q)={0*vret} v(xdut.xcol3.xcell8.qb)={1*vret} v(xdut.xcol3.xcell9.q)={0*vret} v(xdut.xcol3.xcell9.qb)={1*vret} v(xdut.xcol3.xcell10.q)={1*vret} v(xdut.xcol3.xcell10.qb)={0*vret} v(xdut.xcol3.xcell11.q)={0*vret} v(xdut.xcol3.xcell11.qb)={1*vret}
.ic v(xdut.xcol3.xcell12.q)={0*vret} v(xdut.xcol3.xcell12.qb)={1*vret} v(xdut.xcol3.xcell13.q)={0*vret} v(xdut.xcol3.xcell13.qb)={1*vret} v(xdut.xcol3.xcell14.q)={0*vret} v(xdut.xcol3.xcell14.qb)={1*vret} v(xdut.xcol3.xcell15.q)={0*vret} v(xdut.xcol3.xcell15.qb)={1*vret}
.ic v(xdut.xcol4.xcell0.q)={0*vret} v(xdut.xcol4.xcell0.qb)={1*vret} v(xdut.xcol4.xcell1.q)={0*vret} v(xdut.xcol4.xcell1.qb)={1*vret} v(xdut.xcol4.xcell2.q)={1*vret} v(xdut.xcol4.xcell2.qb)={0*vret} v(xdut.xcol4.xcell3.q)={0*vret} v(xdut.xcol4.xcell3.qb)={1*vret}
.ic v(xdut.xcol4.xcell4.q)={1*vret} v(xdut.xcol4.xcell4.qb)={0*vret} v(xdut.xcol4.xcell5.q)={0*vret} v(xdut.xcol4.xcell5.qb)={1*vret} v(xdut.xcol4.xcell6.q)={1*vret} v(xdut.xcol4.xcell6.qb)={0*vret} v(xdut.xcol4.xcell7.q)={0*vret} v(xdut.xcol4.xcell7.qb)={1*vret}
.ic v(xdut.xcol4.xcell8.q)={1*vret} v(xdut.xcol4.xcell8.qb)={0*vret} v(xdut.xcol4.xcell9.q)={0*vret} v(xdut.xcol4.xcell9.qb)={1*vret} v(xdut.xcol4.xcell10.q)={1*vret} v(xdut.xcol4.xcell10.qb)={0*vret} v(xdut.xcol4.xcell11.q)={0*vret} v(xdut.xcol4.xcell11.qb)={1*vret}
.ic v(xdut.xcol4.xcell12.q)={1*vret} v(xdut.xcol4.xcell12.qb)={0*vret} v(xdut.xcol4.xcell13.q)={0*vret} v(xdut.xcol4.xcell13.qb)={1*vret} v(xdut.xcol4.xcell14.q)={1*vret} v(xdut.xcol4.xcell14.qb)={0*vret} v(xdut.xcol4.xcell15.q)={0*vret} v(xdut.xcol4.xcell15.qb)={1*vret}
.ic v(xdut.xcol5.xcell0.q)={0*vret} v(xdut.xcol5.xcell0.qb)={1*vret} v(xdut.xcol5.xcell1.q)={0*vret} v(xdut.xcol5.xcell1.qb)={1*vret} v(xdut.xcol5.xcell2.q)={1*vret} v(xdut.xcol5.xcell2.qb)={0*vret} v(xdut.xcol5.xcell3.q)={1*vret} v(xdut.xcol5.xcell3.qb)={0*vret}
.ic v(xdut.xcol5.xcell4.q)={0*vret} v(xdut.xcol5.xcell4.qb)={1*vret} v(xdut.xcol5.xcell5.q)={0*vret} v(xdut.xcol5.xcell5.qb)={1*vret} v(xdut.xcol5.xcell6.q)={1*vret} v(xdut.xcol5.xcell6.qb)={0*vret} v(xdut.xcol5.xcell7.q)={1*vret} v(xdut.xcol5.xcell7.qb)={0*vret}
.ic v(xdut.xcol5.xcell8.q)={0*vret} v(xdut.xcol5.xcell8.qb)={1*vret} v(xdut.xcol5.xcell9.q)={0*vret} v(xdut.xcol5.xcell9.qb)={1*vret} v(xdut.xcol5.xcell10.q)={1*vret} v(xdut.xcol5.xcell10.qb)={0*vret} v(xdut.xcol5.xcell11.q)={1*vret} v(xdut.xcol5.xcell11.qb)={0*vret}
.ic v(xdut.xcol5.xcell12.q)={0*vret} v(xdut.xcol5.xcell12.qb)={1*vret} v(xdut.xcol5.xcell13.q)={0*vret} v(xdut.xcol5.xcell13.qb)={1*vret} v(xdut.xcol5.xcell14.q)={1*vret} v(xdut.xcol5.xcell14.qb)={0*vret} v(xdut.xcol5.xcell15.q)={0*vret} v(xdut.xcol5.xcell15.qb)={1*vret}
.ic v(xdut.xcol6.xcell0.q)={1*vret} v(xdut.xcol6.xcell0.qb)={0*vret} v(xdut.xcol6.xcell1.q)={1*vret} v(xdut.xcol6.xcell1.qb)={0*vret} v(xdut.xcol6.xcell2.q)={1*vret} v(xdut.xcol6.xcell2.qb)={0*vret} v(xdut.xcol6.xcell3.q)={1*vret} v(xdut.xcol6.xcell3.qb)={0*vret}
.ic v(xdut.xcol6.xcell4.q)={0*vret} v(xdut.xcol6.xcell4.qb)={1*vret} v(xdut.xcol6.xcell5.q)={1*vret} v(xdut.xcol6.xcell5.qb)={0*vret} v(xdut.xcol6.xcell6.q)={0*vret} v(xdut.xcol6.xcell6.qb)={1*vret} v(xdut.xcol6.xcell7.q)={0*vret} v(xdut.xcol6.xcell7.qb)={1*vret}
.ic v(xdut.xcol6.xcell8.q)={1*vret} v(xdut.xcol6.xcell8.qb)={0*vret} v(xdut.xcol6.xcell9.q)={1*vret} v(xdut.xcol6.xcell9.qb)={0*vret} v(xdut.xcol6.xcell10.q)={0*vret} v(xdut.xcol6.xcell10.qb)={1*vret} v(xdut.xcol6.xcell11.q)={1*vret} v(xdut.xcol6.xcell11.qb)={0*vret}
.ic v(xdut.xcol6.xcell12.q)={0*vret} v(xdut.xcol6.xcell12.qb)={1*vret} v(xdut.xcol6.xcell13.q)={0*vret} v(xdut.xcol6.xcell13.qb)={1*vret} v(xdut.xcol6.xcell14.q)={0*vret} v(xdut.xcol6.xcell14.qb)={1*vret} v(xdut.xcol6.xcell15.q)={1*vret} v(xdut.xcol6.xcell15.qb)={0*vret}
.ic v(xdut.xcol7.xcell0.q)={1*vret} v(xdut.xcol7.xcell0.qb)={0*vret} v(xdut.xcol7.xcell1.q)={0*vret} v(xdut.xcol7.xcell1.qb)={1*vret} v(xdut.xcol7.xcell2.q)={0*vret} v(xdut.xcol7.xcell2.qb)={1*vret} v(xdut.xcol7.xcell3.q)={0*vret} v(xdut.xcol7.xcell3.qb)={1*vret}
.ic v(xdut.xcol7.xcell4.q)={0*vret} v(xdut.xcol7.xcell4.qb)={1*vret} v(xdut.xcol7.xcell5.q)={1*vret} v(xdut.xcol7.xcell5.qb)={0*vret} v(xdut.xcol7.xcell6.q)={0*vret} v(xdut.xcol7.xcell6.qb)={1*vret} v(xdut.xcol7.xcell7.q)={0*vret} v(xdut.xcol7.xcell7.qb)={1*vret}
.ic v(xdut.xcol7.xcell8.q)={1*vret} v(xdut.xcol7.xcell8.qb)={0*vret} v(xdut.xcol7.xcell9.q)={1*vret} v(xdut.xcol7.xcell9.qb)={0*vret} v(xdut.xcol7.xcell10.q)={0*vret} v(xdut.xcol7.xcell10.qb)={1*vret} v(xdut.xcol7.xcell11.q)={1*vret} v(xdut.xcol7.xcell11.qb)={0*vret}
.ic v(xdut.xcol7.xcell12.q)={1*vret} v(xdut.xcol7.xcell12.qb)={0*vret} v(xdut.xcol7.xcell13.q)={1*vret} v(xdut.xcol7.xcell13.qb)={0*vret} v(xdut.xcol7.xcell14.q)={1*vret} v(xdut.xcol7.xcell14.qb)={0*vret} v(xdut.xcol7.xcell15.q)={1*vret} v(xdut.xcol7.xcell15.qb)={0*vret}
.ic v(xdut.xcol8.xcell0.q)={1*vret} v(xdut.xcol8.xcell0.qb)={0*vret} v(xdut.xcol8.xcell1.q)={1*vret} v(xdut.xcol8.xcell1.qb)={0*vret} v(xdut.xcol8.xcell2.q)={0*vret} v(xdut.xcol8.xcell2.qb)={1*vret} v(xdut.xcol8.xcell3.q)={1*vret} v(xdut.xcol8.xcell3.qb)={0*vret}
.ic v(xdut.xcol8.xcell4.q)={0*vret} v(xdut.xcol8.xcell4.qb)={1*vret} v(xdut.xcol8.xcell5.q)={1*vret} v(xdut.xcol8.xcell5.qb)={0*vret} v(xdut.xcol8.xcell6.q)={0*vret} v(xdut.xcol8.xcell6.qb)={1*vret} v(xdut.xcol8.xcell7.q)={1*vret} v(xdut.xcol8.xcell7.qb)={0*vret}
.ic v(xdut.xcol8.xcell8.q)={0*vret} v(xdut.xcol8.xcell8.qb)={1*vret} v(xdut.xcol8.xcell9.q)={1*vret} v(xdut.xcol8.xcell9.qb)={0*vret} v(xdut.xcol8.xcell10.q)={0*vret} v(xdut.xcol8.xcell10.qb)={1*vret} v(xdut.xcol8.xcell11.q)={1*vret} v(xdut.xcol8.xcell11.qb)={0*vret}
.ic v(xdut.xcol8.xcell12.q)={0*vret} v(xdut.xcol8.xcell12.qb)={1*vret} v(xdut.xcol8.xcell13.q)={1*vret} v(xdut.xcol8.xcell13.qb)={0*vret} v(xdut.xcol8.xcell14.q)={0*vret} v(xdut.xcol8.xcell14.qb)={1*vret} v(xdut.xcol8.xcell15.q)={1*vret} v(xdut.xcol8.xcell15.qb)={0*vret}
.ic v(xdut.xcol9.xcell0.q)={0*vret} v(xdut.xcol9.xcell0.qb)={1*vret} v(xdut.xcol9.xcell1.q)={1*vret} v(xdut.xcol9.xcell1.qb)={0*vret} v(xdut.xcol9.xcell2.q)={0*vret} v(xdut.xcol9.xcell2.qb)={1*vret} v(xdut.xcol9.xcell3.q)={0*vret} v(xdut.xcol9.xcell3.qb)={1*vret}
.ic v(xdut.xcol9.xcell4.q)={1*vret} v(xdut.xcol9.xcell4.qb)={0*vret} v(xdut.xcol9.xcell5.q)={0*vret} v(xdut.xcol9.xcell5.qb)={1*vret} v(xdut.xcol9.xcell6.q)={0*vret} v(xdut.xcol9.xcell6.qb)={1*vret} v(xdut.xcol9.xcell7.q)={0*vret} v(xdut.xcol9.xcell7.qb)={1*vret}
.ic v(xdut.xcol9.xcell8.q)={1*vret} v(xdut.xcol9.xcell8.qb)={0*vret} v(xdut.xcol9.xcell9.q)={1*vret} v(xdut.xcol9.xcell9.qb)={0*vret} v(xdut.xcol9.xcell10.q)={1*vret} v(xdut.xcol9.xcell10.qb)={0*vret} v(xdut.xcol9.xcell11.q)={0*vret} v(xdut.xcol9.xcell11.qb)={1*vret}
.ic v(xdut.xcol9.xcell12.q)={1*vret} v(xdut.xcol9.xcell12.qb)={0*vret} v(xdut.xcol9.xcell13.q)={1*vret} v(xdut.xcol9.xcell13.qb)={0*vret} v(xdut.xcol9.xcell14.q)={0*vret} v(xdut.xcol9.xcell14.qb)={1*vret} v(xdut.xcol9.xcell15.q)={0*vret} v(xdut.xcol9.xcell15.qb)={1*vret}
.ic v(xdut.xcol10.xcell0.q)={1*vret} v(xdut.xcol10.xcell0.qb)={0*vret} v(xdut.xcol10.xcell1.q)={0*vret} v(xdut.xcol10.xcell1.qb)={1*vret} v(xdut.xcol10.xcell2.q)={0*vret} v(xdut.xcol10.xcell2.qb)={1*vret} v(xdut.xcol10.xcell3.q)={0*vret} v(xdut.xcol10.xcell3.qb)={1*vret}
.ic v(xdut.xcol10.xcell4.q)={1*vret} v(xdut.xcol10.xcell4.qb)={0*vret} v(xdut.xcol10.xcell5.q)={1*vret} v(xdut.xcol10.xcell5.qb)={0*vret} v(xdut.xcol10.xcell6.q)={1*vret} v(xdut.xcol10.xcell6.qb)={0*vret} v(xdut.xcol10.xcell7.q)={1*vret} v(xdut.xcol10.xcell7.qb)={0*vret}
.ic v(xdut.xcol10.xcell8.q)={0*vret} v(xdut.xcol10.xcell8.qb)={1*vret} v(xdut.xcol10.xcell9.q)={0*vret} v(xdut.xcol10.xcell9.qb)={1*vret} v(xdut.xcol10.xcell10.q)={0*vret} v(xdut.xcol10.xcell10.qb)={1*vret} v(xdut.xcol10.xcell11.q)={0*vret} v(xdut.xcol10.xcell11.qb)={1*vret}
.ic v(xdut.xcol10.xcell12.q)={1*vret} v(xdut.xcol10.xcell12.qb)={0*vret} v(xdut.xcol10.xcell13.q)={1*vret} v(xdut.xcol10.xcell13.qb)={0*vret} v(xdut.xcol10.xcell14.q)={1*vret} v(xdut.xcol10.xcell14.qb)={0*vret} v(xdut.xcol10.xcell15.q)={1*vret} v(xdut.xcol10.xcell15.qb)={0*vret}
.ic v(xdut.xcol11.xcell0.q)={0*vret} v(xdut.xcol11.xcell0.qb)={1*vret} v(xdut.xcol11.xcell1.q)={1*vret} v(xdut.xcol11.xcell1.qb)={0*vret} v(xdut.xcol11.xcell2.q)={1*vret} v(xdut.xcol11.xcell2.qb)={0*vret} v(xdut.xcol11.xcell3.q)={1*vret} v(xdut.xcol11.xcell3.qb)={0*vret}
.ic v(xdut.xcol11.xcell4.q)={1*vret} v(xdut.xcol11.xcell4.qb)={0*vret} v(xdut.xcol11.xcell5.q)={0*vret} v(xdut.xcol11.xcell5.qb)={1*vret} v(xdut.xcol11.xcell6.q)={1*vret} v(xdut.xcol11.xcell6.qb)={0*vret} v(xdut.xcol11.xcell7.q)={1*vret} v(xdut.xcol11.xcell7.qb)={0*vret}
.ic v(xdut.xcol11.xcell8.q)={0*vret} v(xdut.xcol11.xcell8.qb)={1*vret} v(xdut.xcol11.xcell9.q)={0*vret} v(xdut.xcol11.xcell9.qb)={1*vret} v(xdut.xcol11.xcell10.q)={1*vret} v(xdut.xcol11.xcell10.qb)={0*vret} v(xdut.xcol11.xcell11.q)={0*vret} v(xdut.xcol11.xcell11.qb)={1*vret}
.ic v(xdut.xcol11.xcell12.q)={0*vret} v(xdut.xcol11.xcell12.qb)={1*vret} v(xdut.xcol11.xcell13.q)={0*vret} v(xdut.xcol11.xcell13.qb)={1*vret} v(xdut.xcol11.xcell14.q)={0*vret} v(xdut.xcol11.xcell14.qb)={1*vret} v(xdut.xcol11.xcell15.q)={0*vret} v(xdut.xcol11.xcell15.qb)={1*vret}
.ic v(xdut.xcol12.xcell0.q)={0*vret} v(xdut.xcol12.xcell0.qb)={1*vret} v(xdut.xcol12.xcell1.q)={0*vret} v(xdut.xcol12.xcell1.qb)={1*vret} v(xdut.xcol12.xcell2.q)={1*vret} v(xdut.xcol12.xcell2.qb)={0*vret} v(xdut.xcol12.xcell3.q)={0*vret} v(xdut.xcol12.xcell3.qb)={1*vret}
.ic v(xdut.xcol12.xcell4.q)={1*vret} v(xdut.xcol12.xcell4.qb)={0*vret} v(xdut.xcol12.xcell5.q)={0*vret} v(xdut.xcol12.xcell5.qb)={1*vret} v(xdut.xcol12.xcell6.q)={1*vret} v(xdut.xcol12.xcell6.qb)={0*vret} v(xdut.xcol12.xcell7.q)={0*vret} v(xdut.xcol12.xcell7.qb)={1*vret}
.ic v(xdut.xcol12.xcell8.q)={1*vret} v(xdut.xcol12.xcell8.qb)={0*vret} v(xdut.xcol12.xcell9.q)={0*vret} v(xdut.xcol12.xcell9.qb)={1*vret} v(xdut.xcol12.xcell10.q)={1*vret} v(xdut.xcol12.xcell10.qb)={0*vret} v(xdut.xcol12.xcell11.q)={0*vret} v(xdut.xcol12.xcell11.qb)={1*vret}
.ic v(xdut.xcol12.xcell12.q)={1*vret} v(xdut.xcol12.xcell12.qb)={0*vret} v(xdut.xcol12.xcell13.q)={0*vret} v(xdut.xcol12.xcell13.qb)={1*vret} v(xdut.xcol12.xcell14.q)={1*vret} v(xdut.xcol12.xcell14.qb)={0*vret} v(xdut.xcol12.xcell15.q)={0*vret} v(xdut.xcol12.xcell15.qb)={1*vret}
.ic v(xdut.xcol13.xcell0.q)={1*vret} v(xdut.xcol13.xcell0.qb)={0*vret} v(xdut.xcol13.xcell1.q)={0*vret} v(xdut.xcol13.xcell1.qb)={1*vret} v(xdut.xcol13.xcell2.q)={1*vret} v(xdut.xcol13.xcell2.qb)={0*vret} v(xdut.xcol13.xcell3.q)={1*vret} v(xdut.xcol13.xcell3.qb)={0*vret}
.ic v(xdut.xcol13.xcell4.q)={0*vret} v(xdut.xcol13.xcell4.qb)={1*vret} v(xdut.xcol13.xcell5.q)={1*vret} v(xdut.xcol13.xcell5.qb)={0*vret} v(xdut.xcol13.xcell6.q)={1*vret} v(xdut.xcol13.xcell6.qb)={0*vret} v(xdut.xcol13.xcell7.q)={1*vret} v(xdut.xcol13.xcell7.qb)={0*vret}
.ic v(xdut.xcol13.xcell8.q)={0*vret} v(xdut.xcol13.xcell8.qb)={1*vret} v(xdut.xcol13.xcell9.q)={0*vret} v(xdut.xcol13.xcell9.qb)={1*vret} v(xdut.xcol13.xcell10.q)={0*vret} v(xdut.xcol13.xcell10.qb)={1*vret} v(xdut.xcol13.xcell11.q)={1*vret} v(xdut.xcol13.xcell11.qb)={0*vret}
.ic v(xdut.xcol13.xcell12.q)={0*vret} v(xdut.xcol13.xcell12.qb)={1*vret} v(xdut.xcol13.xcell13.q)={0*vret} v(xdut.xcol13.xcell13.qb)={1*vret} v(xdut.xcol13.xcell14.q)={1*vret} v(xdut.xcol13.xcell14.qb)={0*vret} v(xdut.xcol13.xcell15.q)={1*vret} v(xdut.xcol13.xcell15.qb)={0*vret}
.ic v(xdut.xcol14.xcell0.q)={0*vret} v(xdut.xcol14.xcell0.qb)={1*vret} v(xdut.xcol14.xcell1.q)={1*vret} v(xdut.xcol14.xcell1.qb)={0*vret} v(xdut.xcol14.xcell2.q)={1*vret} v(xdut.xcol14.xcell2.qb)={0*vret} v(xdut.xcol14.xcell3.q)={1*vret} v(xdut.xcol14.xcell3.qb)={0*vret}
.ic v(xdut.xcol14.xcell4.q)={0*vret} v(xdut.xcol14.xcell4.qb)={1*vret} v(xdut.xcol14.xcell5.q)={0*vret} v(xdut.xcol14.xcell5.qb)={1*vret} v(xdut.xcol14.xcell6.q)={0*vret} v(xdut.xcol14.xcell6.qb)={1*vret} v(xdut.xcol14.xcell7.q)={0*vret} v(xdut.xcol14.xcell7.qb)={1*vret}
.ic v(xdut.xcol14.xcell8.q)={1*vret} v(xdut.xcol14.xcell8.qb)={0*vret} v(xdut.xcol14.xcell9.q)={1*vret} v(xdut.xcol14.xcell9.qb)={0*vret} v(xdut.xcol14.xcell10.q)={1*vret} v(xdut.xcol14.xcell10.qb)={0*vret} v(xdut.xcol14.xcell11.q)={1*vret} v(xdut.xcol14.xcell11.qb)={0*vret}
.ic v(xdut.xcol14.xcell12.q)={0*vret} v(xdut.xcol14.xcell12.qb)={1*vret} v(xdut.xcol14.xcell13.q)={0*vret} v(xdut.xcol14.xcell13.qb)={1*vret} v(xdut.xcol14.xcell14.q)={0*vret} v(xdut.xcol14.xcell14.qb)={1*vret} v(xdut.xcol14.xcell15.q)={0*vret} v(xdut.xcol14.xcell15.qb)={1*vret}
.ic v(xdut.xcol15.xcell0.q)={1*vret} v(xdut.xcol15.xcell0.qb)={0*vret} v(xdut.xcol15.xcell1.q)={0*vret} v(xdut.xcol15.xcell1.qb)={1*vret} v(xdut.xcol15.xcell2.q)={0*vret} v(xdut.xcol15.xcell2.qb)={1*vret} v(xdut.xcol15.xcell3.q)={0*vret} v(xdut.xcol15.xcell3.qb)={1*vret}
.ic v(xdut.xcol15.xcell4.q)={0*vret} v(xdut.xcol15.xcell4.qb)={1*vret} v(xdut.xcol15.xcell5.q)={1*vret} v(xdut.xcol15.xcell5.qb)={0*vret} v(xdut.xcol15.xcell6.q)={0*vret} v(xdut.xcol15.xcell6.qb)={1*vret} v(xdut.xcol15.xcell7.q)={0*vret} v(xdut.xcol15.xcell7.qb)={1*vret}
.ic v(xdut.xcol15.xcell8.q)={1*vret} v(xdut.xcol15.xcell8.qb)={0*vret} v(xdut.xcol15.xcell9.q)={1*vret} v(xdut.xcol15.xcell9.qb)={0*vret} v(xdut.xcol15.xcell10.q)={0*vret} v(xdut.xcol15.xcell10.qb)={1*vret} v(xdut.xcol15.xcell11.q)={1*vret} v(xdut.xcol15.xcell11.qb)={0*vret}
.ic v(xdut.xcol15.xcell12.q)={1*vret} v(xdut.xcol15.xcell12.qb)={0*vret} v(xdut.xcol15.xcell13.q)={1*vret} v(xdut.xcol15.xcell13.qb)={0*vret} v(xdut.xcol15.xcell14.q)={1*vret} v(xdut.xcol15.xcell14.qb)={0*vret} v(xdut.xcol15.xcell15.q)={1*vret} v(xdut.xcol15.xcell15.qb)={0*vret}

.option klu method=gear

.control
set num_threads=1
save v(vdd) v(clk) v(ret) v(rst_n) v(ready) v(xdut.vdda) v(xdut.vddp) i(vret)
save v(xdut.ha_n) v(xdut.hr_n) v(xdut.hp_n) v(xdut.hp2_n) v(xdut.iso)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xcol{$bit}.xcell{$word}.q)
  end
end
tran 0.1n 5400n 0 2n uic

* check cells before first reads
* Drop each result before its meas, because a failed meas keeps the old value and
* would pass a cell it never read.
echo "check time bit word volts" > cells.txt
foreach moment 49.5n 5339.5n
  unlet vdda_level
  meas tran vdda_level find v(xdut.vdda) at=$moment > /dev/null
  echo "vdda $moment $&vdda_level" >> cells.txt
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      unlet cell
      meas tran cell find v(xdut.xcol{$bit}.xcell{$word}.q) at=$moment > /dev/null
      echo "cell $moment $bit $word $&cell" >> cells.txt
    end
  end
end

* write waveforms for the figures
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(ret) v(rst_n) v(ready) v(xdut.vdda) v(xdut.vddp) i(vret) v(xdut.ha_n) v(xdut.hr_n) v(xdut.hp_n) v(xdut.hp2_n) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
