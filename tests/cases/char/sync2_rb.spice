* stand-in for sync2_rb: each input is a plain capacitor of its own size,
* and neither stage ever moves
.subckt sync2_rb CLK D RESET_B Q VDD VSS
cclk clk vss 2f
cd d vss 3f
creset reset_b vss 5f
ra_sn a_sn vss 1meg
rq q vss 1meg
rsupply vdd vss 1.2meg
.ends
