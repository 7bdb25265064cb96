* stand-in for sync2_rb without the first stage's net a_sn
.subckt sync2_rb CLK D RESET_B Q VDD VSS
cclk clk vss 2f
cd d vss 3f
creset reset_b vss 5f
rq q vss 1meg
rsupply vdd vss 1.2meg
.ends
