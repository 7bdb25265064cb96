// deliberately garbled: the netlist stops inside an instance, as a cut-off write leaves it
module zivor_slice (CLK_CTL, RST_N, S1, S2, S3, EN1, EN2, EN3);
  input CLK_CTL, RST_N, S1, S2, S3;
  output EN1, EN2, EN3;

  wire reset1_n, reset2_n, reset3_n;
  wire select1, select2, select3;

  rstsync_ad reset1 (.CLK(CLK_CTL), .RESET_B(RST_N), .RST_N(reset1_n));
  rstsync_ad reset2 (.CLK(CLK_CTL), .RESET_B(RST_N), .RST_N(reset2_n));
  rstsync_ad reset3 (.CLK(CLK_CTL), .RESET_B(RST_N), .RST_N(reset3_n));

  sync2_rb select1_sync (.CLK(CLK_CTL), .D(S1), .RESET_B(reset1_n), .Q(select1));
  sync2_rb select2_sync (.CLK(CLK_CTL), .D(S2)
