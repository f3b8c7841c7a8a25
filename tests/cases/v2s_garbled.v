module demo(in_a, out_y);
  input in_a;
  wire in_a;
  output out_y;
  wire out_y;
  sg13g2_inv_1 u_inv (.A(in_a), .Y(out_y)
  sg13g2_inv_1 u_other (.A(out_y) .Y(in_a));
