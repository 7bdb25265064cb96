# rstsync_ad

Reset synchroniser, drawn as a row cell that abuts sg13g2_stdcell. RST_N falls as soon as RESET_B falls, whatever CLK does, and rises on the second rising edge of CLK after RESET_B rises. The cell is sync2_rb with the first stage's data input tied to VDD.

| Pin | Direction | Use |
|---|---|---|
| CLK | input | clock, rising edge |
| RESET_B | input | asynchronous reset, active low |
| RST_N | output | synchronised reset, active low |
| VDD | inout | 1.2 V supply |
| VSS | inout | ground |

## Devices

The devices, their names and their nets are those of sync2_rb. One clock buffer (CKN = !CLK, CKP = !CKN) serves both stages, and each stage is the team's reset flip-flop:

| Part | Devices | Width N / P (µm) |
|---|---|---|
| input gate, open while CLK is low (from VDD in A, from A_SN in B) | N_T1, P_T1 | 0.42 / 0.42 |
| master NAND with RESET_B (M to MB) | N_NM, N_NR, P_NM, P_NR | 0.74, 0.74 / 0.74, 0.42 |
| master feedback inverter, on while CLK is high | N_FC, N_FD, P_FC, P_FD | 0.74 / 1.0 |
| slave gate, open while CLK is high | N_T2, P_T2 | 0.42 / 0.42 in A, 0.74 / 0.74 in B |
| slave inverter (S to SN) | N_SI, P_SI | 0.42 / 0.64 |
| slave feedback NAND with RESET_B, on while CLK is low | N_GC, N_GD, N_GR, P_GC, P_GD, P_GR | 0.42 / 0.42 |
| clock buffer | N_CKN, P_CKN, N_CKP, P_CKP | 0.74 / 1.12 |
| output inverter on B_S, driving RST_N | N_Q, P_Q | 0.74 / 1.12 |

Every device is L = 0.13 µm, 46 in all. Stage A keeps its input gate rather than a plain pull-up on A_M, so its master loop carries the same load as in sync2_rb.

## Reset

While RESET_B is low, the master NAND of each stage holds MB high. While CLK is high the slave gate copies MB into S, and while CLK is low the slave NAND holds S high itself, so RST_N is low in both phases.

After RESET_B rises, the first rising CLK edge moves the high input into stage A (A_SN rises) and the second moves it into stage B, which raises RST_N. A release close to a CLK edge can leave stage A metastable, and stage B gives it one clock period to resolve.

## Layout

The cell is 37 sites wide (17.76 µm). Stage A starts at the left edge and the clock buffer sits at the right end, where N_CKN and P_CKN share their source diffusion and its rail leg with the output inverter. This saves one site over the sync2_rb arrangement. The CKN and CKP tracks run from the buffer back to stage A, so stage B is clocked slightly before stage A, which is the safe order for the hold margin from A_SN into B.

Stage A's input node is tied to VDD by a PMOS diffusion leg to the well tap instead of a metal1 link. The CKP track ends on PA_T1's poly pad 0.045 µm to the right of the input wire, which leaves no room for metal1 up to the rail. The input wire therefore carries VDD but is not joined to the rail in metal, and Magic's LEF lists it as a second VDD shape.

RESET_B runs on one Metal2 line across both stages, as in sync2_rb, and is pinned on Metal1 at stage A's slave reset via.

## Characterisation

char/run.tcl characterises the cell on the netlist that `signoff extract` writes, with the grid, corners, thresholds and definitions of sync2_rb. Stage A only ever takes a 1, so a CLK edge can raise RST_N but never lower it. The Liberty therefore holds a rising CLK arc only (cell_rise, rise_transition and rise_power), no setup or hold, and a first ff group whose next_state is "1". The Verilog model has the same two registers, the first loading 1'b1.

| Figure | Definition where it differs from sync2_rb |
|---|---|
| CLK to RST_N | the second edge after the release, with stage A already at 1 |
| RESET_B to RST_N | RST_N falling from 1, the slower of CLK high and CLK low |
| minimum CLK pulse width | the wider of two pulses, the first edge after the release (stage A must take the 1) and the second (RST_N must rise) |
| pin capacitance | CLK and RESET_B only |
| leakage | 8 held states, walked one input change at a time |

At tt, at the middle entry (180 ps transition, 15 fF), CLK to RST_N is 305.9 ps and RESET_B to RST_N is 329.7 ps. Recovery is -85.4 ps and removal 113.1 ps at 180 ps on both pins (`make lib` at commit 5c95cdc).

signoff's arcs check leaves the recovery, removal and RST_N energy of this cell unsimulated. tools/constraint_check.tcl simulates the middle entry of the recovery and removal tables at tt and ss, and tools/energy_check.tcl the middle entry of the RST_N energy, both in `make test` (tests/constraints.test and tests/energy.test). At commit cca5b80 the energy was 25.63 fJ in the Liberty against 25.70 fJ simulated at tt, and 20.48 against 20.55 fJ at ss.

## Characterisation cost

The cell takes 15 jobs at each corner, with the searches, speed-ups and 5 ps step of sync2_rb (see its notes). Its clock plan has no unmeasured edge after a data change, so its clock runs save nothing. KLU gives the same clock-to-RST_N figures as the default solver at 0.18 ns and tt and saves no time, so the default solver is kept.

| Corner | CPU-seconds before | CPU-seconds after |
|---|---|---|
| tt | 244.4 | 218.2 |
| ss | 338.9 | 277.5 |

The figures are the sums of the jobs' time.txt files, before for the jobs of char/run.tcl at a0893af and after for `char/run.tcl` on the tree committed as e0a4e3e, both two jobs at a time. Both corners together take about 500 CPU-seconds, against 150 in the cell's budget.

The new Liberty differs from the one before by no more than the following, entry by entry.

| Table | tt | ss |
|---|---|---|
| delay | -0.1 ps | 0.0 ps |
| transition | 0.0 ps | 0.0 ps |
| recovery | 0.8 ps | 0.5 ps |
| removal | -0.5 ps | 0.5 ps |
| minimum pulse width | 0.6 ps | 0.6 ps |
| energy | -0.001 fJ | -0.001 fJ |
| capacitance | -0.0001 fF | 0.0000 fF |
| leakage | 0 | 0 |

tools/energy_check.tcl now starts the clock 1 ns after the release and measures the second edge over 1 ns. It simulates 25.67 fJ at tt and 20.52 fJ at ss against the Liberty's 25.63 and 20.48 fJ (tools/energy_check.tcl at e0a4e3e).
