# cml_dff_gfc_2

Gated-feedback master-slave D flip-flop with 1.0 mA tails. Q takes the value of D at the rising edge of CK. Every pin is at level A, the ports are in the order of `cml_dff_di_1` (D D_N CK CK_N Q Q_N VCC VSS VBIAS), and VBIAS comes from the copy's `cml_bias`.

## Circuit

The circuit, its nets and its device names are those of `cml_dff_gfc_1` (see its notes). Two pass pairs per latch feed two emitter-follower OR gates, the OR outputs drive two storage pairs under common-base cascodes with their bases on VCC, diode-connected npn13G2 clamps sit across the loads, a pass diode sits in each pass path, and the clock pairs run at level C from followers QE1 and QE2 through the RCS, RCP and RCD divider. The tails are on VBIAS.

The current doubles at the same current density, so every level of `cml_dff_gfc_1` is kept. The pass pairs, storage pairs, cascodes, clock pairs and pass diodes are Nx = 2, the tails Nx = 4 over 500 Ω (rppd, 2 µm by 3.6 µm), and the loads 300 Ω (rppd, 2 µm by 2.05 µm). The clamps and every emitter follower stay Nx = 1, and the OR and clock followers keep the currents of `cml_dff_gfc_1`. RCS1 and RCS2 are 1.10 kΩ (1 µm by 4 µm) instead of 1.02 kΩ, which lowers level C by about 25 mV (the least tail Vce fell by 24 mV at tt). With the 1.02 kΩ of `cml_dff_gfc_1` the hold-side clock Vbc reached 0.410 V at tt in the first period, from the balanced start that the operating point gives.

## Devices

| Position | Devices | npn13G2 | Footprint each (µm) | Area (µm²) |
|---|---|---|---|---|
| pass pairs | QMPA1 to QMPB2, QSPA1 to QSPB2 | Nx = 2 | 8.55 by 7.11 | 486.3 |
| storage pairs | QMSA1 to QMSB2, QSSA1 to QSSB2 | Nx = 2 | 8.55 by 7.11 | 486.3 |
| cascodes | QMCA1 to QMCB2, QSCA1 to QSCB2 | Nx = 2 | 8.55 by 7.11 | 486.3 |
| clock pairs | QMKAP to QMKBH, QSKAP to QSKBH | Nx = 2 | 8.55 by 7.11 | 486.3 |
| pass diodes | QMVA, QMVB, QSVA, QSVB | Nx = 2 | 8.55 by 7.11 | 243.2 |
| clamps | QMD1 to QMD4, QSD1 to QSD4 | Nx = 1 | 6.70 by 7.11 | 381.1 |
| OR followers | QMO1 to QMO4, QSO1 to QSO4 | Nx = 1 | 6.70 by 7.11 | 381.1 |
| clock followers | QE1, QE2 | Nx = 1 | 6.70 by 7.11 | 95.3 |
| tails | QMTA, QMTB, QSTA, QSTB | Nx = 4 | 12.25 by 7.11 (estimate) | 348.4 |
| loads | 8 rppd, 2 by 2.05 | | 2.4 by 3.27 | 62.8 |
| tail resistors | 4 rppd, 2 by 3.6 | | 2.4 by 4.82 | 46.3 |
| OR pull-downs | RMO1, RMO2, RSO1, RSO2, rppd 0.5 by 32 | | 0.9 by 33.22 | 119.6 |
| clock level shifts | RCS1, RCS2, rppd 1 by 4 | | 1.4 by 5.22 | 14.6 |
| clock pull-downs | RCP1, RCP2, rppd 0.5 by 9 | | 0.9 by 10.22 | 18.4 |
| clock shunt | RCD, rppd 1 by 5.87 | | 1.4 by 7.09 | 9.9 |

The cell has 58 npn13G2 and 21 rppd, 79 devices covering 3666 µm². The Nx = 1 and Nx = 2 footprints are those of the `cml_dff_di_1` layout. No Nx = 4 device has been drawn yet, so its width is extrapolated from the step between Nx = 1 and Nx = 2 (1.85 µm an emitter), and the resistor footprints follow the rule of the `cml_dff_di_1` sizes (width plus 0.4 µm by length plus 1.22 µm). The switching devices are Nx = 2, which the architecture allows at 1.0 mA, because Nx = 1 at 1.0 mA would put 18 mV more Vbe into each level of the three-level stack.

## Layout

The redundant node pairs are those of `cml_dff_gfc_1`: within each latch, every A-half collector node (MA, MA_N, MKA, MKA_N, MPA, MVA, MSA, MTA and the slave's Q, Q_N, SKA, SKA_N, SPA, SVA, SSA, STA) against its B-half twin, and across the latches (MA, SB), (MA_N, SB_N), (MB, Q) and (MB_N, Q_N). Placing the whole A half apart from the whole B half meets every pair. The layout must keep the tail names QMTA, QMTB, QSTA and QSTB, which the benches read.

## Figures

Every figure below comes from the schematic netlist, uncommitted, run as for `cml_dff_gfc_1` (the CDL of `make build/cdl/cml_dff_gfc_2.cdl` and `cdl/cml_bias.cdl` behind the header that `signoff` writes, one ngspice thread).

| Figure | tt | ss | ss, 3.3 V | ss, 3.465 V | Limit |
|---|---|---|---|---|---|
| swing_v (V) | 0.3071 | 0.3247 | 0.3252 | 0.3265 | 0.25 to 0.36 |
| tail_min_ma (mA) | 1.0308 | 0.9917 | 0.9932 | 0.9974 | 0.9 or more |
| tail_max_ma (mA) | 1.0308 | 0.9920 | 0.9935 | 0.9977 | 1.1 or less |
| vre_min_v (V) | 0.5162 | 0.5516 | 0.5525 | 0.5548 | 0.5 or more |
| vce_max_v (V) | 1.286 | 1.180 | 1.185 | 1.192 | 1.6 or less at ss, 3.3 and 3.465 V |
| vbc_clock_max_v (V) | 0.383 | 0.256 | 0.222 | 0.189 | 0.4 or less |
| tail_vce_min_v (V) | 0.516 | 0.495 | 0.624 | 0.753 | 0.45 or more |
| power_mw (mW) | 18.04 | 16.14 | 17.29 | 18.51 | 21.6 at tt (budget) |
| rate_gbps (Gb/s) | 18.75 | 13 | | | 10 or more |
| rate_eye_v (V) | 0.3098 | 0.3269 | | | |
| strike_upsets | 0 | 0 | | | 0 |

The stretch settings keep vce_max_v between 1.137 and 1.388 V, the greatest at ss, -40 °C and 3.465 V. As in `cml_dff_gfc_1`, the tail headroom and the clock's Vbc do not hold at low supply and low temperature.

| Setting | tail_vce_min_v (V) | vbc_clock_max_v (V) |
|---|---|---|
| tt, -40 °C, 3.135 V | 0.271 | 0.495 |
| tt, -40 °C, 3.465 V | 0.532 | 0.432 |
| tt, 25 °C, 3.135 V | 0.386 | 0.414 |
| ss, -40 °C, 3.135 V | 0.213 | 0.516 |
| ss, -40 °C, 3.465 V | 0.469 | 0.453 |
| ss, 25 °C, 3.135 V | 0.322 | 0.434 |

Every other stretch setting keeps the tail at 0.495 V or more and Vbc at 0.372 V or less.

## Benches

The three benches are those of `cml_dff_gfc_1` with this cell's name: `benches/cml_dff_gfc_2.sp` (16 runs of 4.6 to 5.2 CPU-seconds), `benches/cml_dff_gfc_2_rate.sp` (guesses of 18.75 Gb/s at tt and 13 Gb/s at ss, the full bisection's results, 33 to 35 CPU-seconds from the guess against 93 to 94 by full bisection) and `benches/cml_dff_gfc_2_strike.sp` (96 and 99 CPU-seconds). The strike bench injected 500.6 fC in every case, and the least margin after a strike was 0.305 V at tt and 0.320 V at ss, against 0.306 and 0.323 V before.
