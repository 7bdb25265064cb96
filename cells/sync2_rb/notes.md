# sync2_rb

Two-flop synchroniser with an asynchronous active-low reset, drawn as a row cell that abuts sg13g2_stdcell. D is sampled on the rising edge of CLK and reaches Q on the second rising edge. RESET_B low clears both stages and holds Q low at once, whatever CLK does.

| Pin | Direction | Use |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | asynchronous data |
| RESET_B | input | asynchronous reset, active low |
| Q | output | synchronised data |
| VDD | inout | 1.2 V supply |
| VSS | inout | ground |

## Circuit

One clock buffer (CKN = !CLK, CKP = !CKN) serves both stages. Each stage is a master-slave flip-flop of the team's own:

| Part | Devices | Width N / P (µm) |
|---|---|---|
| input gate, open while CLK is low | N_T1, P_T1 | 0.42 / 0.42 |
| master NAND with RESET_B (M to MB) | N_NM, N_NR, P_NM, P_NR | 0.74, 0.74 / 0.74, 0.42 |
| master feedback inverter, on while CLK is high | N_FC, N_FD, P_FC, P_FD | 0.74 / 1.0 |
| slave gate, open while CLK is high | N_T2, P_T2 | 0.42 / 0.42 |
| slave inverter (S to SN) | N_SI, P_SI | 0.42 / 0.64 |
| slave feedback NAND with RESET_B, on while CLK is low | N_GC, N_GD, N_GR, P_GC, P_GD, P_GR | 0.42 / 0.42 |

Stage A's SN drives stage B's input gate. An output inverter on B's slave node drives Q (0.74 / 1.12 µm), so the load on Q never reaches a storage node. Every device is L = 0.13 µm, 46 in all.

The metastable state of a synchroniser is resolved in the first master latch after CLK rises, so that loop is built for a short time constant. Its forward gate and its feedback inverter are both full-strength static gates that face each other directly, with no transmission gate in the loop, and M and MB carry nothing else but the input gate's diffusion and the small slave gate. RESET_B acts through the NAND gates rather than through pull-downs on the storage nodes, to avoid any fight with the input gate while CLK is low.

In reset, the master NAND holds MB high. While CLK is high the slave gate copies MB into S, and while CLK is low the slave NAND holds S high itself, so Q is low in both phases. When RESET_B rises, both stages keep their cleared state until CLK samples D.
