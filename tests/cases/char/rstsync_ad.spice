* stand-in for rstsync_ad: each input is a plain capacitor of its own size,
* and neither stage ever moves
.subckt rstsync_ad CLK RESET_B RST_N VDD VSS
cclk clk vss 2f
creset reset_b vss 5f
ra_sn a_sn vss 1meg
rq rst_n vss 1meg
rsupply vdd vss 1.2meg
.ends
