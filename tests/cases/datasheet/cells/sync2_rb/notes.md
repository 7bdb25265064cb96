# sync2_rb

A stand-in synchroniser for the datasheet tests. Q takes D at the second rising edge of CLK, and RESET_B low clears it.

| Pin | Direction | Use |
|---|---|---|
| CLK | input | not copied into the datasheet |

## Devices

| Part | Devices | Width N / P (µm) |
|---|---|---|
| input gate | N_T1, P_T1 | 0.42 / 0.42 |

## Layout

Not copied either.
