# cml_dff_gfc_1

Gated-feedback master-slave D flip-flop with 0.5 mA tails. Q takes the value of D at the rising edge of CK. Every pin is at level A (VCC to VCC - 0.3 V), the ports are in the order of `cml_dff_di_1` (D D_N CK CK_N Q Q_N VCC VSS VBIAS), so the two flip-flops are interchangeable, and VBIAS comes from the copy's `cml_bias`.

## Circuit

Each latch follows the gated-feedback flip-flop of the RHBD shift-register paper (section III.A.2, Figure 4). It has two pass pairs driven by the same data, two storage pairs and two emitter-follower OR gates. The OR gate MF takes the identical outputs MA and MB of the two pass pairs, and MF_N takes MA_N and MB_N. The OR outputs drive the bases of both storage pairs, and storage pair A writes back into the loads of pass pair A, storage pair B into those of pass pair B. A strike pulls a collector node low, and a low input of an OR gate leaves its output at the level of the other input, so the storage bases and the stored value do not move while the struck node recovers.

A diode-connected npn13G2 (Nx = 1, base and collector on VCC, emitter on the node) sits across each load as the clamp. It carries no current at the 300 mV swing and stops a struck node about one Vbe below VCC. A common-base cascode with its base on VCC sits above each storage transistor, so the storage collector is held one Vbe below VCC and the off storage transistor does not carry the 2 Vbe of an emitter-follower-fed pair (finding 2 of the design review of the architecture).

The storage pairs sit at level B, one Vbe down, so the storage emitters are two Vbe below VCC. The clock pairs are driven at level C (finding 3). CK and CK_N pass emitter followers QE1 and QE2 to level B (CKB, CKB_N) and then a series rppd RCS1 or RCS2 into a pull-down RCP1 or RCP2, which lowers the clock by a further 0.5 V to CKC and CKC_N. RCD between CKC and CKC_N cuts the differential swing at CKC to 0.11 V at dc, which lets the common level sit higher for the same forward Vbc and gives the tails their Vce. The pass pairs are driven at level A, so a pass-side clock collector would otherwise sit one Vbe above its storage-side twin, and with the pass pair off that node floats up toward D. A diode-connected npn13G2 (pass diode, QMVA and its twins) in each pass path takes one Vbe off that collector, so both clock collectors of a pair sit two Vbe below VCC. With the diodes shorted, the off pass-side clock transistor reached 1.475 V at tt, 1.43 V at ss and 3.465 V, and 1.56 V at -40 °C and 3.465 V, against 1.354 V for the worst transistor of the cell with them.

| Stage | Driven by | Level at the bases |
|---|---|---|
| pass pairs QMPA1, QMPA2, QMPB1, QMPB2 | D, D_N | A |
| slave pass pairs QSPA1, QSPA2 (QSPB1, QSPB2) | MA, MA_N (MB, MB_N) | A |
| OR followers QxO1 to QxO4 | the pass-pair outputs | A |
| storage pairs QxSA1 to QxSB2 | the OR outputs | B |
| clock pairs QxKAP to QxKBH | CKC, CKC_N | C |
| tails QxTA, QxTB | VBIAS | |

The master is transparent while CK is low and the slave while CK is high. Master pair A feeds slave pair A and master pair B feeds slave pair B, as in `cml_dff_di_1`. Each pass pair and its storage pair share a clock pair and a tail, which gives four tails in the cell, all on VBIAS. Each tail is an Nx = 2 npn13G2 over 995 Ω (rppd, 1 µm by 3.6 µm), as in `cml_dff_di_1`, so Vre is 0.525 V at tt (finding 4). The loads are 597 Ω (rppd, 1 µm by 2.05 µm). Each OR gate has one 16.4 kΩ pull-down (rppd, 0.5 µm by 32 µm), about 0.15 mA. The clock followers carry 0.32 to 0.49 mA through RCS (1.02 kΩ, 1 µm by 3.7 µm) and RCP (4.71 kΩ, 0.5 µm by 9 µm), and RCD is 1.58 kΩ (1 µm by 5.87 µm). Resistances are the kit model's at tt.

Levels at tt and 3.3 V, from the main bench's pattern (10 GHz clock, schematic netlist of the schematics committed at a0b0fb8, ngspice runs outside make made before that commit):

| Node | High (V) | Low (V) |
|---|---|---|
| MA, Q | 3.30 | 3.00 |
| MF | 2.52 | 2.21 |
| CKC (at 10 GHz, dc 1.96 and 1.84) | 1.95 | 1.87 |
| storage emitter MSA, holding | 1.66 | |
| tail node MTA | 1.10 | |
| tail emitter MEA | 0.525 | |

### Nets

| Net | Meaning |
|---|---|
| D, D_N, CK, CK_N | inputs, level A |
| Q, Q_N | outputs, level A; slave pass pair A's collectors, and OR inputs of the slave |
| VCC, VSS, VBIAS | supply, ground and substrate, tail bias rail |
| CKB, CKB_N | clock at level B, emitters of QE1 and QE2 |
| CKC, CKC_N | clock at level C, bases of the clock pairs |
| MA, MA_N | master pass pair A outputs (collectors of QMPA2 and QMPA1), loads RM1 and RM2 |
| MB, MB_N | master pass pair B outputs, loads RM3 and RM4 |
| MF, MF_N | master OR outputs, MF from MA and MB, MF_N from MA_N and MB_N; storage bases |
| MPA, MPB | pass pair emitters, above the pass diodes |
| MVA, MVB | below the pass diodes, pass-side clock collectors |
| MKA, MKA_N, MKB, MKB_N | storage collectors, emitters of the cascodes over MA, MA_N, MB, MB_N |
| MSA, MSB | storage pair emitters, storage-side clock collectors |
| MTA, MTB | tail nodes (clock pair emitters, tail collectors) |
| MEA, MEB | tail emitters |
| SB, SB_N | slave pass pair B outputs, loads RS3 and RS4 (Q and Q_N are pair A's, on RS1 and RS2) |
| SF, SF_N, SPA, SPB, SVA, SVB, SKA, SKA_N, SKB, SKB_N, SSA, SSB, STA, STB, SEA, SEB | the slave's twins of the master nets above |

Each half of a latch is wired alike. Half A of the master is the example.

| Node | Devices on it (master, half A) |
|---|---|
| MA | QMPA2 and QMCA2 collectors, QMD1 emitter, QMO1 and QSPA1 bases, RM1 |
| MA_N | QMPA1 and QMCA1 collectors, QMD2 emitter, QMO3 and QSPA2 bases, RM2 |
| MF | QMO1 and QMO2 emitters, QMSA1 and QMSB1 bases, RMO1 |
| MKA | QMCA2 emitter, QMSA2 collector |
| MPA | QMPA1 and QMPA2 emitters, QMVA base and collector |
| MVA | QMVA emitter, QMKAP collector |
| MSA | QMSA1 and QMSA2 emitters, QMKAH collector |
| MTA | QMKAP and QMKAH emitters, QMTA collector |

Device names follow the nets: the first letter after Q is the latch (M or S), then P pass, C cascode, S storage, V pass diode, K clock (P on the pass side, H on the hold side), T tail, O OR follower and D clamp, then the half (A or B). The benches read the tail currents as `@q.xdut.xqmta.qnpn13g2[ic]` and so on, so the layout must keep the names QMTA, QMTB, QSTA and QSTB.

## Devices

| Position | Devices | npn13G2 | Footprint each (µm) | Area (µm²) |
|---|---|---|---|---|
| pass pairs | QMPA1 to QMPB2, QSPA1 to QSPB2 | Nx = 1 | 6.70 by 7.11 | 381.1 |
| storage pairs | QMSA1 to QMSB2, QSSA1 to QSSB2 | Nx = 1 | 6.70 by 7.11 | 381.1 |
| cascodes | QMCA1 to QMCB2, QSCA1 to QSCB2 | Nx = 1 | 6.70 by 7.11 | 381.1 |
| clock pairs | QMKAP to QMKBH, QSKAP to QSKBH | Nx = 1 | 6.70 by 7.11 | 381.1 |
| pass diodes | QMVA, QMVB, QSVA, QSVB | Nx = 1 | 6.70 by 7.11 | 190.5 |
| clamps | QMD1 to QMD4, QSD1 to QSD4 | Nx = 1 | 6.70 by 7.11 | 381.1 |
| OR followers | QMO1 to QMO4, QSO1 to QSO4 | Nx = 1 | 6.70 by 7.11 | 381.1 |
| clock followers | QE1, QE2 | Nx = 1 | 6.70 by 7.11 | 95.3 |
| tails | QMTA, QMTB, QSTA, QSTB | Nx = 2 | 8.55 by 7.11 | 243.2 |
| loads | 8 rppd, 1 by 2.05 | | 1.4 by 3.27 | 36.6 |
| tail resistors | 4 rppd, 1 by 3.6 | | 1.4 by 4.82 | 27.0 |
| OR pull-downs | RMO1, RMO2, RSO1, RSO2, rppd 0.5 by 32 | | 0.9 by 33.22 | 119.6 |
| clock level shifts | RCS1, RCS2, rppd 1 by 3.7 | | 1.4 by 4.92 | 13.8 |
| clock pull-downs | RCP1, RCP2, rppd 0.5 by 9 | | 0.9 by 10.22 | 18.4 |
| clock shunt | RCD, rppd 1 by 5.87 | | 1.4 by 7.09 | 9.9 |

The cell has 58 npn13G2 and 21 rppd, 79 devices against 44 in `cml_dff_di_1`, and they cover 3041 µm². The transistor footprints are those of the `cml_dff_di_1` layout. The resistor footprints follow the rule that its three sizes obey (width plus 0.4 µm by length plus 1.22 µm). Every switching device, cascode, diode and follower is the smallest npn13G2 (Nx = 1), as the architecture asks at 0.5 mA, and the tails use Nx = 2 as in `cml_dff_di_1`, so Vre is the same on the shared rail.

## Layout

The cell is 101.76 µm by 37.80 µm (212 sites by 10 rows), generated by `layout.tcl` into `cml_dff_gfc_1.mag`, 1.88 times the area of `cml_dff_di_1` at the same height, with the same strap heights (VCC 0.40 to 2.00 and 35.80 to 37.40 µm, VSS 15.63 to 22.17 µm) and the block rules of `doc/blocks.rst`. Each latch has two transistor rows, the master above and mirrored as in `cml_dff_di_1`. The A half sits at the right end of every row and the B half, mirrored, at the left end, and the clamps, OR followers and clock followers, whose collectors are all on VCC, fill the middle. The resistor rows run between the latches, and the slave's row of resistor bodies (98.3 µm) sets the width. The master outputs drop straight down on Metal3 to the slave's pass bases.

| Pin | Layer | Edge | Centre (µm) |
|---|---|---|---|
| D, D_N | Metal2 | left | (0.42, 30.24), (0.42, 29.28) |
| CK, CK_N | Metal2 | left | (0.42, 23.52), (0.42, 13.92) |
| Q, Q_N | Metal2 | right | (101.28, 4.32), (101.28, 3.36) |
| VBIAS | Metal3 | right | spine 0.30 µm wide |
| VCC, VSS | Metal4 | straps across the cell | |

The smallest distance between the collector regions (the area inside each npn13G2's substrate ring) of two redundant nodes is 21.50 µm, for (MA_N, MB_N) and (Q_N, SB_N), from the placement coordinates of the script. (MA, MB) are 34.90 µm apart, the storage emitters (MSA, MSB) 61.70 µm and the tails 75.10 µm.

The hardening holds only if no single strike reaches both halves of a latch, so each A-half collector must be placed apart from every B-half collector. The redundant pairs are the nodes below, and every device with its collector on one of them counts.

| Latch | Redundant node pairs |
|---|---|
| master | (MA, MB), (MA_N, MB_N), (MKA, MKB), (MKA_N, MKB_N), (MPA, MPB), (MVA, MVB), (MSA, MSB), (MTA, MTB) |
| slave | (Q, SB), (Q_N, SB_N), (SKA, SKB), (SKA_N, SKB_N), (SPA, SPB), (SVA, SVB), (SSA, SSB), (STA, STB) |
| across the latches | (MA, SB), (MA_N, SB_N), (MB, Q), (MB_N, Q_N), because master pair A drives slave pair A while the slave is transparent |

Placing the whole A half (master A and slave A) apart from the whole B half meets every row. The OR outputs (MF, MF_N, SF, SF_N) and the clock nets (CKB, CKC and their twins) are not redundant, but none of them is a collector: they hold emitters, bases and resistors only, and the clamp and follower collectors sit on VCC.

## Figures

On the extracted netlist (`signoff run` on the tree of commit a0b0fb8 before its rate guesses were set, with `parasitics = "rc"`: 337.9 fF and 327 resistors of wiring) every row is met but the rate:

| Figure | tt | ss | Limit |
|---|---|---|---|
| swing_v (V) | 0.3113 | 0.3312 | 0.25 to 0.36 |
| tail_min_ma (mA) | 0.4971 | 0.4833 | 0.45 or more |
| vre_min_v (V) | 0.5164 | 0.5555 | 0.5 or more |
| vce_max_v (V), ss at 3.3 and 3.465 V | | 1.2161, 1.2219 | 1.6 or less |
| vbc_clock_max_v (V) | 0.3404 | 0.3017 | 0.4 or less |
| tail_vce_min_v (V) | 0.5162 | 0.5006 | 0.45 or more |
| power_mw (mW) | 11.03 | | 12 or less at tt |
| rate_gbps (Gb/s) | 7.25 | 5.5 | 10 or more, not met |
| strike_upsets | 0 | 0 | 0 |

The rate falls to less than half of the schematic's 17.5 and 13 Gb/s. The layout's wiring is what differs, and the level-C clock, which reaches eight clock bases across the cell behind 1 kΩ series resistors, is the first suspect, but which part of the wiring costs the rate has not been found. The row stays in `signoff/pending` with these figures. As a hand check of the power, the four tails (4 times 0.497 mA), the two clock followers (about 0.8 mA together) and the four OR pull-downs (about 0.15 mA each) draw 3.4 mA, 11.2 mW at 3.3 V, against the 11.03 mW simulated.

The figures below come from the schematic netlist of the schematics committed at a0b0fb8, in ngspice runs outside make made before that commit: the CDL that `make build/cdl/cml_dff_gfc_1.cdl` writes and `cdl/cml_bias.cdl`, with their Q and R elements turned into the kit's subcircuits as `signoff` does for a schematic, behind the header that `signoff` writes (the kit's corner libraries, `.option seed=1`, `.temp`, `.param vdd`), one ngspice thread. Note that the CDL gives each npn13G2 le = 0.9 µm, where a Magic extraction leaves the model's 0.96 µm, so the extracted netlist will differ a little.

| Figure | tt | ss | ss, 3.3 V | ss, 3.465 V | Limit |
|---|---|---|---|---|---|
| swing_v (V) | 0.3119 | 0.3251 | 0.3257 | 0.3271 | 0.25 to 0.36 |
| tail_min_ma (mA) | 0.5292 | 0.5053 | 0.5063 | 0.5086 | 0.45 or more |
| tail_max_ma (mA) | 0.5292 | 0.5053 | 0.5064 | 0.5087 | 0.55 or less |
| vre_min_v (V) | 0.5254 | 0.5584 | 0.5595 | 0.5621 | 0.5 or more |
| vce_max_v (V) | 1.274 | 1.178 | 1.183 | 1.190 | 1.6 or less at ss, 3.3 and 3.465 V |
| vbc_clock_max_v (V) | 0.375 | 0.307 | 0.276 | 0.245 | 0.4 or less |
| tail_vce_min_v (V) | 0.542 | 0.528 | 0.659 | 0.789 | 0.45 or more |
| power_mw (mW) | 11.36 | 10.00 | 10.82 | 11.68 | 12 at tt (budget) |
| rate_gbps (Gb/s) | 17.5 | 13 | | | 10 or more |
| rate_eye_v (V) | 0.3120 | 0.3274 | | | |
| strike_upsets | 0 | 0 | | | 0 |

The stretch settings (tt and ss, -40, 25 and 125 °C, 3.135 and 3.465 V) keep vce_max_v between 1.131 and 1.354 V, the greatest at ss, -40 °C and 3.465 V, so the stretch row holds everywhere. The three-level stack does not hold its tail headroom at low supply and low temperature, as the architecture's headroom table foresees for the cold corner.

| Setting | tail_vce_min_v (V) | vbc_clock_max_v (V) |
|---|---|---|
| tt, -40 °C, 3.135 V | 0.296 | 0.521 |
| tt, -40 °C, 3.465 V | 0.561 | 0.462 |
| tt, 25 °C, 3.135 V | 0.410 | 0.442 |
| ss, -40 °C, 3.135 V | 0.234 | 0.543 |
| ss, -40 °C, 3.465 V | 0.498 | 0.428 |
| ss, 25 °C, 3.135 V | 0.346 | 0.464 |
| ss, 25 °C, 3.465 V | 0.610 | 0.405 |

Every other stretch setting keeps the tail at 0.528 V or more and Vbc at 0.383 V or less. Level C follows VCC through the RCS and RCP divider at 0.82 V a volt, so a low supply raises the clock's Vbc a little while the tail loses most of the drop.

## Benches

| Bench | Prints | Runs |
|---|---|---|
| `benches/cml_dff_gfc_1.sp` | swing_v, tail_min_ma, tail_max_ma, vre_min_v, vce_max_v, vbc_clock_max_v, tail_vce_min_v, power_mw | 16 (tt, ss and the `at` settings of the Vce rows), 4.3 to 9.6 CPU-seconds each |
| `benches/cml_dff_gfc_1_rate.sp` | swing_v, rate_gbps, rate_eye_v | tt and ss, 32 CPU-seconds each from the guess, 99 by full bisection |
| `benches/cml_dff_gfc_1_strike.sp` | strike_charge_min_fc, strike_charge_max_fc, strike_margin_min_v, strike_upsets | tt and ss, 93 and 95 CPU-seconds |

The main bench is the pattern of `cml_dff_di_1.sp` in the same fixture: `cml_bias`, 50 µA into IREF, a 320 µA sink on VBIAS, and a second flip-flop behind 17 fF on each output, KLU with `rshunt=1e15` and one thread. The flip-flop under test has a supply source of its own (`vcc_dut`, in parallel with VCC), and power_mw is its mean current over the 0.8 ns pattern times VCC. The swing is Q at 0.39 ns less Q at 0.79 ns, with no absolute value, so an output that does not follow D prints a negative swing. vce_max_v covers all 58 transistors, vbc_clock_max_v is the greatest base-to-collector voltage of the eight clock transistors, and tail_vce_min_v the least Vce of the four tails, all over the whole run. A node that the run does not have leaves its vector one point long, and the figure then prints as none, as does a tail figure whose sample meas cannot take. Renaming one node of each list in a copy of the bench printed none for exactly the figures that use it.

A holding slave starts balanced or resolved, as the operating point's gmin stepping happens to go. A balanced start raises the hold-side clock Vbc in the first period (0.41 V against 0.35 V in a trial of `cml_dff_gfc_2` at tt with RCS at 3.7 µm). An `.ic` on Q would have fixed the start, but with it KLU found no operating point in 1 to 7 of the 16 settings of a cell, so the bench keeps the plain start and the worst case that it brings.

The rate bench is `cml_dff_di_1_rate.sp` with the cell's name and guesses of 17.5 Gb/s at tt and 13 Gb/s at ss, the full bisection's results above. From the guesses the search took two runs and gave the same rates and eyes.

The strike bench loads D with two rising edges at a 400 ps period and then stops the clock with the struck latch holding: high for the master (whose value Q shows through the transparent slave) and low for the slave. D stays at the stored value throughout. A double-exponential current (τr = 2 ps, τf = 20 ps, 500 fC) flows from the struck node to VSS at 0.9 ns, 100 ps into the hold. The struck nodes are the eight OR inputs (MA, MA_N, MB, MB_N, Q, Q_N, SB, SB_N), each with the latch holding 1 and holding 0, 16 runs in one deck. The injected charge is the integral of the source current over the run (500.2 to 500.6 fC). Q must show the stored value with 0.15 V of margin just before the strike, and a case that misses it, or whose charge is not within 1 % of 500 fC, leaves every figure as none. An upset is a wrong Q 400 ps (one period) after the strike. The least margin after a strike was 0.305 V at tt and 0.320 V at ss, against 0.306 and 0.324 V before, so the OR gates mask the strikes fully. With QMO2 (the OR follower on MB) removed from the CDL, the strike on MA while holding 1 left Q at -0.306 V and the bench printed `strike_upsets = 1`, which is the fault the row exists to catch. At tt a 0.5 ps step gave the same outcome in every case, margins within 0.1 mV and 500.2 fC, at 1.5 times the time.

A strike on a master node while the master holds also reaches Q at once, because the slave is transparent and its pair A takes MA directly. In a scratch run with the clock still running at 400 ps, a strike on MA 50 ps into the master's hold drove Q to -0.21 V for about 80 ps, and Q was back to 0.26 V when the slave closed 150 ps after the strike. A strike later in that phase can therefore be latched by the slave, which then has one wrong and one right pass pair and no OR input that holds, and a strike on Q or Q_N near a rising edge reaches the next flip-flop's master. The strike bench stops the clock and does not see either case. The upset study's four strike times in each phase will.

## Datasheet labels

| Row | Label |
|---|---|
| cml_dff_gfc_1_swing | single-ended output swing of settled levels, level A |

## Datasheet notes

With the clock running, a strike on Q or Q_N during the slave's hold can upset the next flip-flop, and this row does not cover that case.

While a latch holds and its input changes, its outputs move part of the way toward the new value, so between clock edges the swing is smaller than the settled swing.
