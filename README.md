# Zivor

Zivor is a radiation-hardened current-mode logic (CML) cell library for the IHP SG13G2 BiCMOS process, and the triple-redundant 16-bit CML shift-register slice that it exists for. The flip-flops follow the dual-interleaved and gated-feedback techniques of the RHBD shift-register paper (Krithivasan et al., "Application of RHBD Techniques to SEU Hardening of Third-Generation SiGe HBT Logic Circuits", section III.A). Every CML pin swings 300 mV below VCC (3.3 V), and every tail is an npn13G2 mirrored from one bias cell per copy. A small CMOS side on VDD (1.2 V) synchronises the control inputs.

## Cells

| Cell | Function | State |
|---|---|---|
| cml_dff_di_1 | dual-interleaved D flip-flop, 0.5 mA tails | schematic, layout (54.24 by 37.80 µm), LEF, Liberty at tt and ss, Verilog, bench and datasheet |
| cml_bias | bias reference with a beta-helper follower | schematic, layout (13.44 by 45.36 µm), LEF and bench |
| cml_dff_std_1, _2 | baseline master-slave D flip-flop | not built |
| cml_dff_di_2 | dual-interleaved D flip-flop, 1.0 mA tails | not built |
| cml_dff_gfc_1 | gated-feedback D flip-flop, 0.5 mA tails | schematic, layout (101.76 by 37.80 µm), LEF, Liberty at tt and ss, Verilog, benches |
| cml_dff_gfc_2 | gated-feedback D flip-flop, 1.0 mA tails | schematic, layout (123.84 by 41.58 µm), LEF, Liberty at tt and ss, Verilog, benches |
| cml_vote3 | majority of three | not built |
| cml_clkbuf_gfc | hardened clock buffer | not built |
| cml_and2 | AND of data and enable | not built |
| cmos2cml | CMOS to CML level converter | not built |
| sync2_rb | two-flop synchroniser with an asynchronous reset, row cell | schematic, layout (18.24 by 3.78 µm), LEF, Liberty at tt and ss, Verilog and datasheet |
| sync3_rb | three-flop synchroniser with reset | not built |
| rstsync_ad | reset synchroniser, asserts at once and releases on the second clock edge, row cell | schematic, layout (17.76 by 3.78 µm), LEF, Liberty at tt and ss, Verilog and datasheet |
| rstsync_tmr | three reset synchronisers and a majority voter | not built |

The slice's control side (three rstsync_ad, three sync2_rb and three of the kit's AND gates) is placed and routed by `make block`, and `flow/README.md` describes it. `doc/row_cells.rst` tells how to use the row cells in the OpenROAD flow's ihp-sg13g2 platform.

Every item that is not met or not built stands in `signoff/pending` with its reason. The slice's rules are in `doc/slice.rst`, the rules that let CML blocks be butted and routed, and the extraction that they are signed off with, are in `doc/blocks.rst`, and `doc/design_review.rst` follows each review finding to the test that covers it.

## Tools

The project needs these tools on the PATH, as the `chip` machine has them: `signoff`, Magic 8.3, KLayout, xschem, ngspice 45, Netgen, OpenROAD, Yosys, Icarus Verilog 13 (iverilog and vvp), tclsh, python3 with its venv module and GNU time (`/usr/bin/time`), the IHP SG13G2 kit in `$PDK_ROOT`, and the OpenROAD flow's ihp-sg13g2 platform folder in `/opt/orfs/flow/platforms/ihp-sg13g2`, from which the control block takes its technology LEF, the standard-cell LEF, the routing tracks and the supply grid. `make test` installs liberty-parser into `build/venv` for the check of the reset arcs (`tools/liberty_arcs.py`). The users asked for xschem 3.4. The machine serves xschem 3.4.7, and the schematics are written for it.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make signoff` | builds every view from source into `build/` and runs `signoff run` on `signoff/zivor_cml.toml` and `signoff/zivor_cmos.toml` |
| `make test` | builds the views and runs the tests of the project's own code (`tests/run.tcl`) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | regenerates each committed .mag from its `layout.tcl` |
| `make lib` | characterises the cells on the netlists that `signoff extract` writes and builds `build/lib/zivor_cml_tt.lib`, `zivor_cmos_tt.lib` and their `_ss` twins; `JOBS` sets how many ngspice runs go side by side (default: every core) |
| `make block` | places and routes the slice's control side and writes `build/block/zivor_slice.odb`, `.def`, `.gds` and a Verilog netlist without supply pins |
| `make update-views` | copies freshly built CDL, LEF, Liberty and Verilog over the committed ones after a change |
| `make datasheets` | writes `doc/datasheets/CELL.md` for each characterised cell from the Liberty, the cell notes, the spec values of the last `make signoff` and, for a synchroniser, the kit's Liberty |
| `make study-review` | runs the second-review cases R1 and R3 and writes `studies/review/report.md` |
| `make study-kit` | runs cml_dff_di_1 and the kit's sg13g2_dfrbp_1 at tt and writes `studies/kit_compare/report.md` |
| `make ledger` | prints the cost ledger of the last `.ci/run` (`tools/ledger.tcl`) |

`bash .ci/run` installs the Debian packages that the build calls and builds the views. It then runs `make test` and `make signoff` side by side, so that two cores stay busy, and prints `signoff/pending` and the cost ledger. It fails when a test fails, either `signoff run` ends in FAIL or ERROR, or the ledger finds a record missing or garbled.

## Cost ledger

CI must end within 60 minutes on two cores, so every build step records its CPU time. GNU time writes one record for each view recipe (`build/cost/views/`), each characterisation job (`time.txt` in its folder under `build/char/`), place and route, the test run and each `signoff run`, and the test runner records each case's CPU time from `/proc` (`build/tests/cost.tsv`). A `signoff run` is timed whole. Its CPU time is shared among its tool runs in proportion to each run's wall time, which signoff's own folder gives as the times its command file and log were written.

The ledger charges each cell with its characterisation jobs, its bench runs, signoff's logic and arcs runs and its drawn checks (extraction and LVS) in signoff, and its own test cases. The fixed steps are the views, place and route, the other test cases and the rest of each `signoff run`. The budgets are those of the architecture: 300 CPU-seconds a cell, 600 for the fixed steps, and 100 CPU-minutes projected for the whole library, with each cell not built yet at the costliest built cell of its side and the slice run and upset rows at their budgets. An item over its budget is marked over, and the ledger's last line names it unless `signoff/pending` lists it as `ci:budget:ITEM`. A missing or garbled record fails the ledger, and with it CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/NAME/ | schematic (.sch), layout (.mag), its Tcl generator (layout.tcl) and the cell's notes |
| cells/cml_abut/ | the abutment array of every CML cell, its layout script and the list of cells it butts (array.tcl), which also writes its schematic |
| cells/devices/ | scripts that read the kit's npn13G2 and draw the rppd resistors for Magic |
| cdl/, lef/, lib/, verilog/ | generated views, committed |
| char/ | the characteriser (Tcl driving ngspice) and the Verilog writer |
| benches/ | ngspice benches that print the specification's figures |
| flow/ | the slice's structural netlist, its place-and-route script, the GDS stream script and the testbench |
| signoff/ | configurations, the locked limits and the pending list |
| tools/ | netlisting, layout export, LEF clean-up and the ngspice runner |
| studies/ | studies with their decks and short reports |
| tests/ | tests of the project's own code, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the review table, the slice's rules and the cells' datasheets |
