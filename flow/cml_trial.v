module cml_trial (IREF, D, D_N, CK, CK_N, Q, Q_N);
  input IREF, D, D_N, CK, CK_N;
  output Q, Q_N;

  wire vbias;
  wire q0, q0_n, q1, q1_n, q2, q2_n;

  cml_bias bias (.IREF(IREF), .VBIAS(vbias));

  cml_dff_di_1 flop0 (.D(D), .D_N(D_N), .CK(CK), .CK_N(CK_N),
                      .VBIAS(vbias), .Q(q0), .Q_N(q0_n));
  cml_dff_di_1 flop1 (.D(q0), .D_N(q0_n), .CK(CK), .CK_N(CK_N),
                      .VBIAS(vbias), .Q(q1), .Q_N(q1_n));
  cml_dff_di_1 flop2 (.D(q1), .D_N(q1_n), .CK(CK), .CK_N(CK_N),
                      .VBIAS(vbias), .Q(q2), .Q_N(q2_n));
  cml_dff_di_1 flop3 (.D(q2), .D_N(q2_n), .CK(CK), .CK_N(CK_N),
                      .VBIAS(vbias), .Q(Q), .Q_N(Q_N));
endmodule
