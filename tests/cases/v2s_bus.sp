.subckt bus addr0 addr1 sel0 sel1 sel2 y0 y1 vdd vss
Xg_0__u_inv chain2 addr1 vdd vss sg13g2_inv_1
Xg_1__u_inv y0 chain2 vdd vss sg13g2_inv_1
Xu_nand y1 sel2 addr0 vdd vss sg13g2_nand2b_1
.ends bus
