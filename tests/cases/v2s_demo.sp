* Expected conversion of v2s_demo.json
.subckt demo clk rst_n addr1 sel0 sel1 sel2 y0 y1 q vdd vss
X_2_ _0_ sel2 addr1 vdd vss sg13g2_nand2b_1
X_3_ chain5 _0_ sel0 low vdd vss sg13g2_a21oi_1
Xg_0__u_inv y0 chain5 vdd vss sg13g2_inv_1
Xg_1__u_inv y1 sel1 vdd vss sg13g2_inv_1
Xstate_reg q clk chain5 rst_n vdd vss sg13g2_dfrbpq_1
Xtie low vdd vss sg13g2_tielo
.ends demo
