module demo(in_a, out_y);
  input in_a;
  wire in_a;
  output out_y;
  wire out_y;
  assign out_y = in_a;
endmodule
