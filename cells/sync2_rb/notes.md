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

## Devices

One clock buffer (CKN = !CLK, CKP = !CKN) serves both stages. Each stage is a master-slave flip-flop of the team's own:

| Part | Devices | Width N / P (µm) |
|---|---|---|
| input gate, open while CLK is low | N_T1, P_T1 | 0.42 / 0.42 |
| master NAND with RESET_B (M to MB) | N_NM, N_NR, P_NM, P_NR | 0.74, 0.74 / 0.74, 0.42 |
| master feedback inverter, on while CLK is high | N_FC, N_FD, P_FC, P_FD | 0.74 / 1.0 |
| slave gate, open while CLK is high | N_T2, P_T2 | 0.42 / 0.42 in A, 0.74 / 0.74 in B |
| slave inverter (S to SN) | N_SI, P_SI | 0.42 / 0.64 |
| slave feedback NAND with RESET_B, on while CLK is low | N_GC, N_GD, N_GR, P_GC, P_GD, P_GR | 0.42 / 0.42 |

Stage A's SN drives stage B's input gate. Stage B has a wider slave gate, because Q waits on it after each CLK edge, while stage A keeps the narrow one that loads its master loop least. An output inverter on B's slave node drives Q (0.74 / 1.12 µm), so the load on Q never reaches a storage node. Every device is L = 0.13 µm, 46 in all.

The metastable state of a synchroniser is resolved in the first master latch after CLK rises, so that loop is built for a short time constant. Its forward gate and its feedback inverter are both full-strength static gates that face each other directly, with no transmission gate in the loop, and M and MB carry nothing else but the input gate's diffusion and the small slave gate. RESET_B acts through the NAND gates rather than through pull-downs on the storage nodes, to avoid any fight with the input gate while CLK is low.

In reset, the master NAND holds MB high. While CLK is high the slave gate copies MB into S, and while CLK is low the slave NAND holds S high itself, so Q is low in both phases. When RESET_B rises, both stages keep their cleared state until CLK samples D.

## Characterisation

char/run.tcl characterises the cell on the netlist that `signoff extract` writes, at tt (1.2 V, 25 °C) and ss (1.08 V, 125 °C). Tables are 4 by 4: transitions of 0.02, 0.06, 0.18 and 0.5 ns by loads of 1, 4, 15 and 50 fF, and constraints by the clock's and the constrained pin's transition. Inputs are straight full-swing ramps with the threshold at 50 %, and transitions are 20 to 80 %.

The Liberty holds the two stages as two ff groups (IQ1 from D, IQ from IQ1), both cleared by !RESET_B, and the Verilog model has the same two registers. A single ff group fails signoff's logic check, because Q follows D only on the second edge.

| Figure | Definition |
|---|---|
| CLK to Q | the slower of two side states, one where the first stage keeps its value on the same edge and one where it changes |
| RESET_B to Q | Q falling from 1, the slowest of the four CLK and D levels |
| setup, hold, recovery | least offset between the 50 % points at which the first stage (A_SN) still reaches 50 % within 1.1 times its delay with the pin moved 0.6 ns away, and ends within 10 % of its rail; bisection to 1 ps |
| removal | least offset at which the edge is ignored (A_SN never reaches 10 % of VDD) |
| minimum pulse width | a CLK pulse must move both stages, and a RESET_B pulse must clear both, each within 10 % of the rail |
| pin capacitance | charge over swing, the mean of both edges and both clock levels (at tt, D takes 1.25 fF with CLK high and 6.3 fF with CLK low, `make lib` at d5220cb) |
| leakage | power from VDD and every high input, in each of 20 held states, each held 1 ms |
| Q energy | supply energy of the CLK edge that switches Q, less C V² of a rising Q; the edge comes at least 0.6 ns (0.9 ns at ss) after the clock fall or D change before it, so that no master latch is still switching |
| CLK energy | supply energy of a CLK edge that moves neither stage, by transition |

Q's energy includes the clock's own energy on that edge, because signoff's arcs check counts the whole edge for an output arc. A power tool that adds the CLK entry as well counts it twice on each edge that switches Q.

signoff's arcs check does not simulate the constraints of this cell. It notes that no allowed input sequence shows them, since two edges pass before Q moves. tools/constraint_check.tcl stands in for it at the middle grid point of each table.

## Characterisation cost

The cell takes 19 jobs at each corner, and nearly all of their time is spent in ngspice transients at the 5 ps step. The constraint and pulse-width searches take about two thirds of it. Each search starts from the neighbouring table entries, and a constraint search aims every run at the offset where the first stage's margin (the time left to the pushout limit) runs out, so that an entry inside the table usually takes three runs. A removal or pulse run shows no such margin, and its search narrows a bracket around the guess instead. The reference runs stop 0.6 ns after the clock edge (times the corner's pace) rather than 2.2 ns, a data change before an unmeasured clock edge and a clock fall before a data change wait only for the first stage (0.2 ns times the pace) rather than for the master latch, and a run ends with its last measured edge. The transients run at reltol = 1e-3 rather than 1e-4, which moves no delay by more than 0.01 ps. KLU gives the same clock-to-Q figures as the default solver (to 1e-7 %, at 0.18 ns and tt and ss) but saves no time on 46 devices, so the default solver is kept.

| Corner | CPU-seconds before | CPU-seconds after |
|---|---|---|
| tt | 504.6 | 414.8 |
| ss | 611.8 | 561.7 |

The figures are the sums of the jobs' time.txt files, before for the jobs of char/run.tcl at a0893af and after for `char/run.tcl` on the tree committed as e0a4e3e, both two jobs at a time. Both corners together take about 980 CPU-seconds, well above the 150 that the cell's budget allows for its characterisation.

The new Liberty differs from the one before by no more than the following, entry by entry.

| Table | tt | ss |
|---|---|---|
| delay | 0.1 ps | 0.1 ps |
| transition | 0.1 ps | 0.1 ps |
| setup | -1.0 ps | 0.9 ps |
| hold | 0.7 ps | 0.9 ps |
| recovery | 0.9 ps | -0.9 ps |
| removal | -0.8 ps | -0.5 ps |
| minimum pulse width | -0.4 ps | -0.3 ps |
| energy | -0.016 fJ (0.05 %) | -0.019 fJ (0.08 %) |
| capacitance | 0.0000 fF | -0.0001 fF |
| leakage | 0 | 0 |

The constraints and widths move by less than the searches' resolution of 1 ps. The energies move because the unmeasured edges and data changes now come closer to the measured edges that follow them.
