// control side of the slice; the CML copies, voter and level converters join later
module zivor_slice (CLK_CTL, RST_N, S1, S2, S3, EN1, EN2, EN3);
  input CLK_CTL, RST_N, S1, S2, S3;
  output EN1, EN2, EN3;

  wire reset1_n, reset2_n, reset3_n;
  wire select1, select2, select3;

  // each copy has its own reset synchroniser, which feeds only that copy
  rstsync_ad reset1 (.CLK(CLK_CTL), .RESET_B(RST_N), .RST_N(reset1_n));
  rstsync_ad reset2 (.CLK(CLK_CTL), .RESET_B(RST_N), .RST_N(reset2_n));
  rstsync_ad reset3 (.CLK(CLK_CTL), .RESET_B(RST_N), .RST_N(reset3_n));

  sync2_rb select1_sync (.CLK(CLK_CTL), .D(S1), .RESET_B(reset1_n), .Q(select1));
  sync2_rb select2_sync (.CLK(CLK_CTL), .D(S2), .RESET_B(reset2_n), .Q(select2));
  sync2_rb select3_sync (.CLK(CLK_CTL), .D(S3), .RESET_B(reset3_n), .Q(select3));

  sg13g2_and2_1 enable1 (.A(select1), .B(reset1_n), .X(EN1));
  sg13g2_and2_1 enable2 (.A(select2), .B(reset2_n), .X(EN2));
  sg13g2_and2_1 enable3 (.A(select3), .B(reset3_n), .X(EN3));
endmodule
