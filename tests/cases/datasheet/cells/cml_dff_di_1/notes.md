# cml_dff_di_1

A stand-in flip-flop for the datasheet tests. Q takes D at the rising edge of CK.

## Circuit

Not copied into the datasheet.

## Devices

| Position | npn13G2 | Area (µm²) |
|---|---|---|
| pairs | Nx = 1 | 60.0 |
| tails | Nx = 2 | 20.0 |

The 10 devices cover 80 µm² of the 100 µm² cell.

## Layout

Not copied either.
