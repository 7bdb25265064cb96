module control_block (CLK, RST_N, S1, S2, D, Q, READY);
  input CLK, RST_N, S1, S2;
  input [3:0] D;
  output reg [3:0] Q;
  output READY;

  wire reset_n, select1, select2;

  // synchronisers, instantiated directly
  rstsync_ad reset_sync (.CLK(CLK), .RESET_B(RST_N), .RST_N(reset_n));
  sync2_rb select1_sync (.CLK(CLK), .D(S1), .RESET_B(reset_n), .Q(select1));
  sync2_rb select2_sync (.CLK(CLK), .D(S2), .RESET_B(reset_n), .Q(select2));

  assign READY = reset_n & (select1 | select2);

  // load, load inverted or rotate; dfflibmap maps it onto the kit's flip-flops
  always @(posedge CLK)
    if (select1)
      Q <= select2 ? ~D : D;
    else if (select2)
      Q <= {Q[2:0], Q[3]};
endmodule
