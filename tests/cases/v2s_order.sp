.subckt demo clk rst_n in_a in_b out_y out_q vdd vss
X_1_ _0_ in_b in_a vdd vss sg13g2_nand2b_1
X_2_ out_y _0_ in_b low vdd vss sg13g2_a21oi_1
Xstate_reg out_q clk out_y rst_n vdd vss sg13g2_dfrbpq_1
Xtie low vdd vss sg13g2_tielo
.ends demo
