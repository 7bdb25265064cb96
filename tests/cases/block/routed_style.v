// hand-written in the layout of OpenROAD's write_verilog, with antenna and filler cells
module zivor_slice (CLK_CTL,
    EN1,
    EN2,
    EN3,
    RST_N,
    S1,
    S2,
    S3);
 input CLK_CTL;
 output EN1;
 output EN2;
 output EN3;
 input RST_N;
 input S1;
 input S2;
 input S3;

 wire reset1_n;
 wire reset2_n;
 wire reset3_n;
 wire select1;
 wire select2;
 wire select3;

 sg13g2_and2_1 enable1 (.X(EN1),
    .A(select1),
    .B(reset1_n));
 sg13g2_and2_1 enable2 (.A(select2),
    .B(reset2_n),
    .X(EN2));
 sg13g2_and2_1 enable3 (.B(reset3_n),
    .X(EN3),
    .A(select3));
 rstsync_ad reset1 (.CLK(CLK_CTL),
    .RESET_B(RST_N),
    .RST_N(reset1_n));
 rstsync_ad reset2 (.RESET_B(RST_N),
    .CLK(CLK_CTL),
    .RST_N(reset2_n));
 rstsync_ad reset3 (.CLK(CLK_CTL),
    .RST_N(reset3_n),
    .RESET_B(RST_N));
 sync2_rb select1_sync (.CLK(CLK_CTL),
    .D(S1),
    .Q(select1),
    .RESET_B(reset1_n));
 sync2_rb select2_sync (.CLK(CLK_CTL),
    .D(S2),
    .Q(select2),
    .RESET_B(reset2_n));
 sync2_rb select3_sync (.Q(select3),
    .CLK(CLK_CTL),
    .D(S3),
    .RESET_B(reset3_n));
 sg13g2_antennanp ANTENNA_1 (.A(RST_N));
 sg13g2_antennanp ANTENNA_2 (.A(CLK_CTL));
 sg13g2_decap_8 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_8 ();
 sg13g2_fill_2 FILLER_0_12 ();
 sg13g2_fill_1 FILLER_0_14 ();
 sg13g2_decap_8 FILLER_1_0 ();
 sg13g2_fill_2 FILLER_1_30 ();
 sg13g2_fill_1 FILLER_1_32 ();
endmodule
