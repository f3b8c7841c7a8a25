module bus(\addr[0] , \addr[1] , sel, y);
  input \addr[0] ;
  wire \addr[0] ;
  input \addr[1] ;
  wire \addr[1] ;
  input [2:0] sel;
  wire [2:0] sel;
  output [1:0] y;
  wire [1:0] y;
  wire [3:0] chain;
  sg13g2_inv_1 \g[0].u_inv  (.A(\addr[1] ), .Y(chain[2]));
  sg13g2_inv_1 \g[1].u_inv  (.A(chain[2]), .Y(y[0]));
  sg13g2_nand2b_1 u_nand (.A_N(sel[2]), .B(\addr[0] ), .Y(y[1]));
endmodule
