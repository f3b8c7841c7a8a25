fusret reset in retention with the clock stopped
* Run with ngspice -b reset_dwell.sp in a folder holding cells.spice of the corner
* and the kit's .spiceinit (PDK=ihp-sg13g2). The ff, 85 C run replaces the model
* sections with mos_ff, res_bcs, cap_bcs, hbt_bcs and dio_ff, .temp with 85 and
* vdd, vret with 1.32, 0.73; scripts/recorded_figures.py reset takes the figures.

* models at the tt corner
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

* kit cells and leaf blocks
.include cells.spice

* macro hierarchy and sequencer
.subckt fusret clk rst_n ce we ret addr0 addr1 addr2 addr3  din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15  dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15  ready vdd vret vss
Xctrl clk rst_n ce we ret addr0 addr1 addr2 addr3  din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15  q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15  a0 a1 a2 a3  d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15  clk_acc wr ha_n hr_n hp_n hp2_n iso ready  dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15  vdd vss fusret_ctrl
Xswitch vdd vret vdda vddp ha_n hr_n hp_n hp2_n power_switch
Xdecap0 vss vddp vss vss sg13_lv_nmos w=10u l=10u
Xdecap1 vss vddp vss vss sg13_lv_nmos w=10u l=10u
Xdecap2 vss vddp vss vss sg13_lv_nmos w=10u l=10u
Xtiming clk_acc wr pre_n wl_en se wr_en vddp vss timing
Xdecoder a0 a1 a2 a3 wl_en iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss row_decoder
Xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d0 q0 vdda vddp vss column
Xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d1 q1 vdda vddp vss column_load
Xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d2 q2 vdda vddp vss column_load
Xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d3 q3 vdda vddp vss column_load
Xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d4 q4 vdda vddp vss column_load
Xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d5 q5 vdda vddp vss column_load
Xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d6 q6 vdda vddp vss column_load
Xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d7 q7 vdda vddp vss column_load
Xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d8 q8 vdda vddp vss column_load
Xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d9 q9 vdda vddp vss column_load
Xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d10 q10 vdda vddp vss column_load
Xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d11 q11 vdda vddp vss column_load
Xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d12 q12 vdda vddp vss column_load
Xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d13 q13 vdda vddp vss column_load
Xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d14 q14 vdda vddp vss column_load
Xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se wr_en iso d15 q15 vdda vddp vss column_load
Cwire_wl0 wl0 vss 7.5f
Cwire_wl1 wl1 vss 7.5f
Cwire_wl2 wl2 vss 7.5f
Cwire_wl3 wl3 vss 7.5f
Cwire_wl4 wl4 vss 7.5f
Cwire_wl5 wl5 vss 7.5f
Cwire_wl6 wl6 vss 7.5f
Cwire_wl7 wl7 vss 7.5f
Cwire_wl8 wl8 vss 7.5f
Cwire_wl9 wl9 vss 7.5f
Cwire_wl10 wl10 vss 7.5f
Cwire_wl11 wl11 vss 7.5f
Cwire_wl12 wl12 vss 7.5f
Cwire_wl13 wl13 vss 7.5f
Cwire_wl14 wl14 vss 7.5f
Cwire_wl15 wl15 vss 7.5f
Cwire_pre_n pre_n vss 7.5f
Cwire_se se vss 7.5f
Cwire_wr_en wr_en vss 7.5f
Cwire_iso iso vss 7.5f
Cwire_clk_acc clk_acc vss 3.0f
Cwire_wr wr vss 3.0f
Cwire_wl_en wl_en vss 3.0f
Cwire_a0 a0 vss 3.0f
Cwire_a1 a1 vss 3.0f
Cwire_a2 a2 vss 3.0f
Cwire_a3 a3 vss 3.0f
Cwire_d0 d0 vss 3.0f
Cwire_d1 d1 vss 3.0f
Cwire_d2 d2 vss 3.0f
Cwire_d3 d3 vss 3.0f
Cwire_d4 d4 vss 3.0f
Cwire_d5 d5 vss 3.0f
Cwire_d6 d6 vss 3.0f
Cwire_d7 d7 vss 3.0f
Cwire_d8 d8 vss 3.0f
Cwire_d9 d9 vss 3.0f
Cwire_d10 d10 vss 3.0f
Cwire_d11 d11 vss 3.0f
Cwire_d12 d12 vss 3.0f
Cwire_d13 d13 vss 3.0f
Cwire_d14 d14 vss 3.0f
Cwire_d15 d15 vss 3.0f
Cwire_q0 q0 vss 3.0f
Cwire_q1 q1 vss 3.0f
Cwire_q2 q2 vss 3.0f
Cwire_q3 q3 vss 3.0f
Cwire_q4 q4 vss 3.0f
Cwire_q5 q5 vss 3.0f
Cwire_q6 q6 vss 3.0f
Cwire_q7 q7 vss 3.0f
Cwire_q8 q8 vss 3.0f
Cwire_q9 q9 vss 3.0f
Cwire_q10 q10 vss 3.0f
Cwire_q11 q11 vss 3.0f
Cwire_q12 q12 vss 3.0f
Cwire_q13 q13 vss 3.0f
Cwire_q14 q14 vss 3.0f
Cwire_q15 q15 vss 3.0f
.ends fusret
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  pre_n se wr_en iso d q vdda vddp vss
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
Xpre bl blb pre_n vddp precharge
Xwrite bl blb d wr_en vddp vss write_driver
Xsense bl blb se iso q vddp vss sense_amp
Cwire_bl bl vss 10.5f
Cwire_blb blb vss 10.5f
.ends column
.subckt column_load wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  pre_n se wr_en iso d q vdda vddp vss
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
Xpre bl blb pre_n vddp precharge
Xwrite bl blb d wr_en vddp vss write_driver
Xsense bl blb se iso q vddp vss sense_amp
Cwire_bl bl vss 10.5f
Cwire_blb blb vss 10.5f
.ends column_load
.subckt fusret_ctrl clk rst_n ce we ret addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6  din7 din8 din9 din10 din11 din12 din13 din14 din15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13  q14 q15 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk_acc wr ha_n hr_n  hp_n hp2_n iso ready dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11  dout12 dout13 dout14 dout15 vdd vss
X_04_ _03_ ret vdd vss sg13g2_inv_1
X_05_ isolate _00_ vdd vss sg13g2_inv_1
X_06_ sleep _01_ vdd vss sg13g2_inv_1
X_07_ _02_ ret _01_ vdd vss sg13g2_nor2b_1
X_08_ accept ce _02_ vdd vss sg13g2_and2_1
X_09_ write_accept ce we _02_ vdd vss sg13g2_and3_1
X_10_ ready _01_ vdd vss sg13g2_buf_1
X_11_ data0 clk_write din0 rst_n vdd vss sg13g2_dfrbpq_1
X_12_ data1 clk_write din1 rst_n vdd vss sg13g2_dfrbpq_1
X_13_ data2 clk_write din2 rst_n vdd vss sg13g2_dfrbpq_1
X_14_ data3 clk_write din3 rst_n vdd vss sg13g2_dfrbpq_1
X_15_ data4 clk_write din4 rst_n vdd vss sg13g2_dfrbpq_1
X_16_ data5 clk_write din5 rst_n vdd vss sg13g2_dfrbpq_1
X_17_ data6 clk_write din6 rst_n vdd vss sg13g2_dfrbpq_1
X_18_ data7 clk_write din7 rst_n vdd vss sg13g2_dfrbpq_1
X_19_ data8 clk_write din8 rst_n vdd vss sg13g2_dfrbpq_1
X_20_ data9 clk_write din9 rst_n vdd vss sg13g2_dfrbpq_1
X_21_ data10 clk_write din10 rst_n vdd vss sg13g2_dfrbpq_1
X_22_ data11 clk_write din11 rst_n vdd vss sg13g2_dfrbpq_1
X_23_ data12 clk_write din12 rst_n vdd vss sg13g2_dfrbpq_1
X_24_ data13 clk_write din13 rst_n vdd vss sg13g2_dfrbpq_1
X_25_ data14 clk_write din14 rst_n vdd vss sg13g2_dfrbpq_1
X_26_ data15 clk_write din15 rst_n vdd vss sg13g2_dfrbpq_1
X_27_ address0 clk_access addr0 rst_n vdd vss sg13g2_dfrbpq_1
X_28_ address1 clk_access addr1 rst_n vdd vss sg13g2_dfrbpq_1
X_29_ address2 clk_access addr2 rst_n vdd vss sg13g2_dfrbpq_1
X_30_ address3 clk_access addr3 rst_n vdd vss sg13g2_dfrbpq_1
X_31_ write clk_access we rst_n vdd vss sg13g2_dfrbpq_1
X_32_ _01_ clk _03_ rst_n vdd vss sg13g2_dfrbpq_1
X_33_ _00_ clk _02_ rst_n vdd vss sg13g2_dfrbpq_1
Xg_address_0__u_driver a0 address0 vdd vss sg13g2_buf_4
Xg_address_1__u_driver a1 address1 vdd vss sg13g2_buf_4
Xg_address_2__u_driver a2 address2 vdd vss sg13g2_buf_4
Xg_address_3__u_driver a3 address3 vdd vss sg13g2_buf_4
Xg_data_0__u_driver d0 data0 vdd vss sg13g2_buf_2
Xg_data_10__u_driver d10 data10 vdd vss sg13g2_buf_2
Xg_data_11__u_driver d11 data11 vdd vss sg13g2_buf_2
Xg_data_12__u_driver d12 data12 vdd vss sg13g2_buf_2
Xg_data_13__u_driver d13 data13 vdd vss sg13g2_buf_2
Xg_data_14__u_driver d14 data14 vdd vss sg13g2_buf_2
Xg_data_15__u_driver d15 data15 vdd vss sg13g2_buf_2
Xg_data_1__u_driver d1 data1 vdd vss sg13g2_buf_2
Xg_data_2__u_driver d2 data2 vdd vss sg13g2_buf_2
Xg_data_3__u_driver d3 data3 vdd vss sg13g2_buf_2
Xg_data_4__u_driver d4 data4 vdd vss sg13g2_buf_2
Xg_data_5__u_driver d5 data5 vdd vss sg13g2_buf_2
Xg_data_6__u_driver d6 data6 vdd vss sg13g2_buf_2
Xg_data_7__u_driver d7 data7 vdd vss sg13g2_buf_2
Xg_data_8__u_driver d8 data8 vdd vss sg13g2_buf_2
Xg_data_9__u_driver d9 data9 vdd vss sg13g2_buf_2
Xg_delay_0__u_first first_chain1 sleep vdd vss sg13g2_dlygate4sd3_1
Xg_delay_0__u_second second_chain1 sleep_delayed vdd vss sg13g2_dlygate4sd3_1
Xg_delay_1__u_first first_chain2 first_chain1 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_1__u_second second_chain2 second_chain1 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_2__u_first first_chain3 first_chain2 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_2__u_second second_chain3 second_chain2 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_3__u_first first_chain4 first_chain3 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_3__u_second second_chain4 second_chain3 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_4__u_first first_chain5 first_chain4 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_4__u_second second_chain5 second_chain4 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_5__u_first first_chain6 first_chain5 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_5__u_second second_chain6 second_chain5 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_6__u_first first_chain7 first_chain6 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_6__u_second second_chain7 second_chain6 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_7__u_first first_chain8 first_chain7 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_7__u_second second_chain8 second_chain7 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_8__u_first sleep_delayed first_chain8 vdd vss sg13g2_dlygate4sd3_1
Xg_delay_8__u_second sleep_delayed_twice second_chain8 vdd vss sg13g2_dlygate4sd3_1
Xg_dout_0__u_gate dout0 isolate q0 vdd vss sg13g2_nor2b_2
Xg_dout_10__u_gate dout10 isolate q10 vdd vss sg13g2_nor2b_2
Xg_dout_11__u_gate dout11 isolate q11 vdd vss sg13g2_nor2b_2
Xg_dout_12__u_gate dout12 isolate q12 vdd vss sg13g2_nor2b_2
Xg_dout_13__u_gate dout13 isolate q13 vdd vss sg13g2_nor2b_2
Xg_dout_14__u_gate dout14 isolate q14 vdd vss sg13g2_nor2b_2
Xg_dout_15__u_gate dout15 isolate q15 vdd vss sg13g2_nor2b_2
Xg_dout_1__u_gate dout1 isolate q1 vdd vss sg13g2_nor2b_2
Xg_dout_2__u_gate dout2 isolate q2 vdd vss sg13g2_nor2b_2
Xg_dout_3__u_gate dout3 isolate q3 vdd vss sg13g2_nor2b_2
Xg_dout_4__u_gate dout4 isolate q4 vdd vss sg13g2_nor2b_2
Xg_dout_5__u_gate dout5 isolate q5 vdd vss sg13g2_nor2b_2
Xg_dout_6__u_gate dout6 isolate q6 vdd vss sg13g2_nor2b_2
Xg_dout_7__u_gate dout7 isolate q7 vdd vss sg13g2_nor2b_2
Xg_dout_8__u_gate dout8 isolate q8 vdd vss sg13g2_nor2b_2
Xg_dout_9__u_gate dout9 isolate q9 vdd vss sg13g2_nor2b_2
Xu_access_gate clk_access clk accept vdd vss sg13g2_lgcp_1
Xu_array_logic array_off sleep sleep_delayed vdd vss sg13g2_or2_2
Xu_clk_acc_driver clk_acc clk_pulse_buffered vdd vss sg13g2_buf_8
Xu_clk_acc_stage clk_pulse_buffered clk_pulse vdd vss sg13g2_dlygate4sd1_1
Xu_ha_driver ha_n array_off vdd vss sg13g2_buf_16
Xu_hp2_driver hp2_n periphery_rest_off vdd vss sg13g2_buf_16
Xu_hp_driver hp_n periphery_off vdd vss sg13g2_buf_8
Xu_hr_driver hr_n retention_off vdd vss sg13g2_buf_16
Xu_iso_driver iso isolate vdd vss sg13g2_buf_8
Xu_periphery_logic periphery_off sleep sleep_delayed vdd vss sg13g2_or2_1
Xu_periphery_rest_logic periphery_rest_off sleep sleep_delayed sleep_delayed_twice vdd vss sg13g2_or3_2
Xu_pulse_gate clk_pulse clk accept vdd vss sg13g2_lgcp_1
Xu_retention_logic retention_off sleep sleep_delayed vdd vss sg13g2_nand2_2
Xu_wr_driver wr write vdd vss sg13g2_buf_4
Xu_write_gate clk_write clk write_accept vdd vss sg13g2_lgcp_1
.ends fusret_ctrl

* supplies
Vdd vdd 0 {vdd}
Vret vret_source 0 {vret}
Rret vret_source vret 1k
Vbench vbench 0 {vdd}

* reset at start and for 5 us in retention
Vrst_n rst_n_source 0 PWL(0n {0*vdd} 2.95n {0*vdd} 3.05n {1*vdd} 199.95n {1*vdd} 200.05n {0*vdd} 5199.95n {0*vdd} 5200.05n {1*vdd})
Xdrv_rst_n rst_n rst_n_source vbench 0 sg13g2_buf_4

* clock, stopped from entry until after the reset
Vclk clk_source 0 PWL(0n {0*vdd} 9.95n {0*vdd} 10.05n {1*vdd} 19.95n {1*vdd} 20.05n {0*vdd} 29.95n {0*vdd} 30.05n {1*vdd} 39.95n {1*vdd} 40.05n {0*vdd} 49.95n {0*vdd} 50.05n {1*vdd} 59.95n {1*vdd} 60.05n {0*vdd} 69.95n {0*vdd} 70.05n {1*vdd} 79.95n {1*vdd} 80.05n {0*vdd} 5299.95n {0*vdd} 5300.05n {1*vdd} 5309.95n {1*vdd} 5310.05n {0*vdd} 5319.95n {0*vdd} 5320.05n {1*vdd} 5329.95n {1*vdd} 5330.05n {0*vdd} 5339.95n {0*vdd} 5340.05n {1*vdd} 5349.95n {1*vdd} 5350.05n {0*vdd} 5359.95n {0*vdd} 5360.05n {1*vdd} 5369.95n {1*vdd} 5370.05n {0*vdd} 5379.95n {0*vdd} 5380.05n {1*vdd} 5389.95n {1*vdd} 5390.05n {0*vdd})
Xdrv_clk clk clk_source vbench 0 sg13g2_buf_4

* wake, read word 0, enter retention, wake, read words 0, a and 5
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

* we and din held low
Vin_zero zero_source 0 0
Xdrv_zero zero zero_source vbench 0 sg13g2_buf_4

* dout loads: 20 fF and a kit buffer input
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

* macro
Xdut clk rst_n ce zero ret addr0 addr1 addr2 addr3
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdd vret 0 fusret

* decayed state of a long sleep: cells on vret, periphery at 0 V, headers in retention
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

* cell nodes before the first read of each wake
echo "check time bit word volts" > cells.txt
foreach moment 49.5n 5339.5n
  meas tran vdda_level find v(xdut.vdda) at=$moment > /dev/null
  echo "vdda $moment $&vdda_level" >> cells.txt
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran cell find v(xdut.xcol{$bit}.xcell{$word}.q) at=$moment > /dev/null
      echo "cell $moment $bit $word $&cell" >> cells.txt
    end
  end
end

* waveforms for the figures
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(ret) v(rst_n) v(ready) v(xdut.vdda) v(xdut.vddp) i(vret) v(xdut.ha_n) v(xdut.hr_n) v(xdut.hp_n) v(xdut.hp2_n) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
