module demo(in_a, in_b, out_y);
  input in_a;
  wire in_a;
  input in_b;
  wire in_b;
  output out_y;
  wire out_y;
  sg13g2_nand2b_1 u_nand (.A_N(in_a), .Y(out_y));
endmodule
