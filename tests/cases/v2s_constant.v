module demo(in_a, out_y);
  input in_a;
  wire in_a;
  output out_y;
  wire out_y;
  sg13g2_nand2b_1 u_nand (.A_N(in_a), .B(1'h1), .Y(out_y));
endmodule
