// ----------------------------------------------------------------------------
// output_delay.v  flop outputs with known delays to their ports
// ----------------------------------------------------------------------------
module output_delay_case (clk, d, near_out, far_out, loose_out);
  input  clk, d;
  output near_out, far_out, loose_out;
  wire   far_q;
  flop   near_flop  (.CK(clk), .D(d), .Q(near_out));
  flop   far_flop   (.CK(clk), .D(d), .Q(far_q));
  buffer far_buffer (.A(far_q), .Y(far_out));
  flop   loose_flop (.CK(clk), .D(d), .Q(loose_out));
endmodule
