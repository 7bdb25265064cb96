# rstsync_ad

A stand-in reset synchroniser for the datasheet tests. RESET_B low clears RST_N at once, and RST_N rises at the second rising edge of CLK after RESET_B rises.

## Devices

| Part | Devices | Width N / P (µm) |
|---|---|---|
| input gate, from VDD in A | N_T1, P_T1 | 0.42 / 0.42 |

## Layout

Not copied.
