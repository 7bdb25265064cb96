# Control block

The control block is the CMOS side of the slice: module `zivor_slice` with three rstsync_ad, three sync2_rb and three sg13g2_and2_1, as given in the structural netlist `flow/zivor_slice.v`. It is placed and routed by a plain OpenROAD script (`flow/zivor_slice.tcl`) and streamed to GDS by a KLayout script (`flow/stream.py`). `make block` runs both. The target is part of `views`, so `make test` and `make signoff` build it. The CML copies, the voter and the level converters are added to the same block later.

## Floorplan

The die holds the control region and the margin that the supply ring needs. Each setting is an environment variable of the script:

| Setting | Default | Meaning |
|---|---|---|
| DIE_WIDTH, DIE_HEIGHT | 89.76, 94.50 µm | die size, with its lower-left corner at the origin |
| CONTROL_SITE, CONTROL_ROW | 0, 0 | lower-left corner of the control region, in sites (0.48 µm) and rows (3.78 µm) from the lower-left corner of the core |
| CONTROL_SITES, CONTROL_ROWS | 100, 8 | size of the control region, 48.00 by 30.24 µm |

The core lies 17.5 µm inside the die edge, and OpenROAD moves its lower-left corner onto the site grid (17.76 µm from the west edge, 18.90 µm from the south edge). The default core is therefore 54.24 by 56.70 µm, or 113 sites by 15 rows. Rows are created in the control region only, and the rest of the core is left free for the CML blocks. A control region that does not fit in the core stops the script at the floorplan.

The die is larger than the control region needs. The grid's first TopMetal1 and TopMetal2 stripes sit 13.6 µm into the core, and pdngen refused a 48 µm core because the stripe pair needs 53.6 µm in each direction.

The control region is placed on the west edge of the core. CLK_CTL, RST_N and S1 to S3 are pins on the west edge of the die, on Metal3 and within the height of the control region. EN1 to EN3 are placed on the east edge, facing the CML copies, because they will become internal nets to the cmos2cml cells.

## Supply grid

VDD and VSS use the OpenROAD flow's grid for the kit without change. It has a ring of 5 µm TopMetal1 and TopMetal2 around the core, Metal1 rails along the rows, TopMetal1 and TopMetal2 stripes at a 75.6 µm pitch, and via stacks from Metal1 to TopMetal1 where they cross. The ring shapes are the block's VDD and VSS pins. The Metal1 rails run from the west side of the ring to the east end of the control region and do not enter the CML area.

## Steps

The script runs these steps in order:

1. floorplan, rows in the control region, and the platform's routing tracks
2. supply grid
3. pin placement
4. global placement at a target density of 0.65, then detailed placement
5. global route on Metal2 to Metal5, then antenna repair with sg13g2_antennanp diodes only
6. detailed route
7. filler cells (sg13g2_fill_1 to sg13g2_fill_8), then `global_connect`, which puts the fillers' supply pins on VDD and VSS
8. checks and outputs

Fillers are placed after routing, so that antenna diodes can still find free sites. Decap cells are not used because they can break the kit's M1.b rule.

The script stops with an error when the router's report lists a violation, when a net is left unrouted, or when `check_antennas` finds a violation. The router's report is read by `flow/drt_report.tcl`, which refuses any line it does not know and any violation without its box. The thread count is fixed by `BLOCK_THREADS` in the Makefile (default 2). One and two threads gave the same DEF at commit 79d3993.

The Verilog netlist is written without supply pins and without filler cells, so it compiles under Icarus with the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v` (`iverilog -g2012`). Its module still has VDD and VSS ports, because the grid's pins are ports of the block.

The stream script reads the DEF with the technology LEF and the cells' LEFs, using the kit's KLayout layer map. It then empties every master and fills it from the kit's standard-cell GDS or from `build/gds/CELL.gds`. It fails when a master has no GDS, when the top cell is missing, and when the DEF does not end with `END DESIGN`, because KLayout reads a truncated DEF without a warning.

## Results

These figures come from `make block` at commit 79d3993 with two threads.

| Figure | Value |
|---|---|
| Die | 89.76 by 94.50 µm (8482 µm²) |
| Core | 54.24 by 56.70 µm (3075 µm²) |
| Control region | 48.00 by 30.24 µm (1452 µm²) |
| Cell area | 435 µm², 14 % of the core and 30 % of the control region |
| Instances | 92: 9 logic cells, 83 fillers, no antenna diode |
| Signal wire | 421 µm: 106 µm on Metal2, 310 µm on Metal3, 3 µm on Metal4 |
| Router violations | 0 |
| Antenna violations | 0 |
| Place and route | 9.7 s wall, 17.0 s user and 0.5 s system CPU, of which pin access took 8 s wall and 15 s CPU; 19.8 s wall on one thread |
| Stream | 3.0 s wall |

`signoff run signoff/zivor_cmos.toml --only routed -v` on this GDS passed DRC (no marker in the kit's KLayout deck) and LVS (294 devices match), and found rstsync_ad and sync2_rb used as now drawn. Its items for sync3_rb and rstsync_tmr fail because these cells have no layout yet. The control testbench, run by `tclsh tools/icarus.tcl build/block/zivor_slice.v build/icarus_routed` on the routed netlist, ended with 3585 checks and 0 mismatches.

## CML trial block

`flow/cml_trial.tcl` places four cml_dff_di_1 (two of them mirrored) and a cml_bias as blocks on the 3.36 µm grid, chains them with `flow/cml_trial.v`, and routes the signals with the platform's tracks and layers on two threads. VCC and VSS are connected to the blocks' straps and not routed. It prints the router's warnings, the violations and any unrouted net, and `tests/trial.test` runs it on the committed LEFs (`FLOP_LEF`, `BIAS_LEF` and `TRIAL_DIR` point it at others). Its case in `make test` took 2.7 CPU-seconds in `.ci/run` at commit 0299412.
