Design review
=============

This table follows each finding of the architecture's design review and each case of the second review of the plan to the test or run that covers it. A finding whose test does not exist yet says so, and its item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One bias cell per copy could not carry the base current of 38 to 75 tails. With a plain mirror fed from 50 µA the tail fell from 0.45 mA to 0.19 mA at wcs and 125 °C, while each cell's own fixture with one tail passed.
     - blocker
     - ``cml_bias`` drives VBIAS through a beta-helper follower. Every CML bench and the ``fixture`` of ``signoff/zivor_cml.toml`` hold ``cml_bias`` with a 320 µA sink on VBIAS (75 tails at 1.0 mA and β = 237).
     - ``benches/cml_bias.sp`` (row ``cml_bias_load``, at most 3 %), the tail and swing rows of ``benches/cml_dff_di_1.sp`` and the rate row of ``benches/cml_dff_di_1_rate.sp`` on the extracted netlist. All three run in ``make signoff``. The Liberty of ``cml_dff_di_1`` is characterised by ``char/run.tcl`` on the same fixture, and signoff's arcs check simulates it there again. The other CML cells' rows are pending until the cells exist.
   * - 2
     - The GFC storage loop puts 2 Vbe across the off storage transistor (1.70 V while switching at 27 °C).
     - blocker
     - A common-base cascode, base at VCC, above each GFC storage transistor.
     - The Vce rows of ``cml_dff_gfc_1`` and ``_2`` on the extracted netlist (``benches/cml_dff_gfc_1.sp`` and ``_2``, run by ``make signoff``): 1.222 and 1.251 V at ss and 3.465 V, and at most 1.397 V over the stretch settings.
   * - 3
     - A level-B clock pair in the GFC saturates (Vbc = +0.78 V).
     - major
     - Level C for the GFC clock pair.
     - The project's rows ``cml_dff_gfc_1_vbc`` and ``cml_dff_gfc_2_vbc`` (forward Vbc of every clock transistor, at most 0.4 V at tt and ss): 0.340 and 0.327 V at tt on the extracted netlist. At -40 °C and at 25 °C with 3.135 V the schematic netlist gave up to 0.543 V, which belongs to the cold corner (``corner:cold``).
   * - 4
     - One bias rail cannot give both two-level and three-level tails their own Vre.
     - major
     - One rail and Vre of at least 0.5 V for every cell in this release. The -40 °C corner is deferred.
     - The project's rows ``cml_dff_gfc_1_vre`` and ``_2`` (0.516 and 0.515 V at tt) and ``cml_dff_gfc_1_tail_vce`` and ``_2`` (the three-level tail's own Vce, at least 0.45 V: 0.501 and 0.470 V at ss), on the extracted netlist with ``cml_bias`` in the bench, and the pending row ``corner:cold``.
   * - 5
     - The binding Vce row never ran at 3.465 V, and a plain mirror left Vre at 0.38 V, so a tail reached 1.58 V.
     - major
     - The locked Vce rows run at ss with ``at = {vdd = [3.3, 3.465]}``, and Re is sized for Vre of 0.5 V or more with the real bias cell.
     - Row ``cml_dff_di_1_vce`` on the extracted netlist with ``cml_bias`` in the bench, and the project's own row ``cml_dff_di_1_vre`` (Vre of 0.5 V or more at tt and ss). The other cells' rows are pending.
   * - 6
     - Skewed select lines lose data for one CLK_CTL period when copies are changed.
     - major
     - Make-before-break, with the wait stated in the datasheet.
     - An Icarus case with one synchroniser a cycle late. Not built yet for the slice (``slice:select_skew``). The case will run ``verilog/sync2_rb.v``, whose two registers match the cell in signoff's logic check at tt and ss (``make signoff``). The control block's bench (``flow/tb/zivor_slice_tb.v``, run on the routed netlist by ``tests/block.test``) has a case where S1 changes 0.1 ns before a CLK_CTL edge and S2 0.1 ns after it, and EN2 rose one period (10 ns) after EN1 (``tclsh tools/icarus.tcl build/block/zivor_slice.v`` on the netlist of ``make block``, at commit cca5b80).
   * - 7
     - ``cmos2cml`` had no legal input stage for a 1.2 V input.
     - major
     - A cross-coupled sg13_hv stage shifts the input to 0 to VCC before a level-A pair.
     - The logic check at ss and the ``cmos2cml`` Vce and MOS-stress rows. Not built yet.
   * - 8
     - The 32-bit ngspice check of the slice ended before any enable rose.
     - major
     - Reset and enables settle with CK held, then 48 bits are clocked and the last 32 compared.
     - The extracted-slice run. Not built yet (``slice:ngspice``).
   * - 9
     - The redundancy campaign struck only copy 1, never the voter or the shared port nets.
     - major
     - Shared nodes are struck in their own row and every upset there is printed.
     - The redundancy report's shared-node row. Not built yet (``study:redundancy``).
   * - 10
     - The upset rows as planned would take CI past 60 minutes on two cores.
     - blocker
     - CI strikes only each node's recorded worst case. The full study is a make target.
     - The CI time on two cores, measured by each issue that adds runs. ``.ci/run`` on a clean clone at commit 42eaab4 took 109 s under ``taskset -c 0,1`` and 45 s on eight cores. The characterisation of ``cml_dff_di_1`` (``make lib``) adds 240 CPU-seconds for both corners (124 s on two cores, at commit 4d771b0), and the PRBS7 rate search adds about 55 CPU-seconds to each of the 18 runs of the cell's bench. ``.ci/run`` on a clean clone at commit b97f846 took 915 s under ``taskset -c 0,1``, of which signoff's spec check took 596 s. A rate search of that cost in every CML cell's bench would take CI past 60 minutes on two cores, so the search must be made cheaper before the other cells' benches take it up. The characterisation of ``sync2_rb`` (``make lib``, at commit ebe282f) adds 724 CPU-seconds for both corners, 100 s on eight cores, and the check of its constraint tables (``tests/constraints.test``) about 45 CPU-seconds. ``.ci/run`` on a clean clone at commit b542591, with ``sync2_rb`` built and characterised, took 1214 s under ``taskset -c 0,1``. ``.ci/run`` on a clean clone at commit d0ea02a, with ``rstsync_ad`` characterised and the control block placed and routed (``make block``), took 2478 s under ``taskset -c 0,1``. The CMOS characterisation took 799 s of it on two cores (1088 job-seconds for ``sync2_rb`` and 506 for ``rstsync_ad``), and place and route 9.9 s. The 1088 job-seconds of ``sync2_rb`` are 1.5 times the 718 CPU-seconds that its characterisation took at JOBS=6 on eight cores (commit f2b32fe), so the next cells' characterisation and benches must be budgeted from two-core runs. No upset run exists yet.
   * - 11
     - The extracted-slice run did not fit 10 CPU-minutes.
     - major
     - KLU with one cross-check against the default solver, and a 15 CPU-minute budget.
     - The measured time printed by the extracted-slice run. Not built yet.
   * - 12
     - The redundancy campaign as planned needed 26 CPU-hours.
     - major
     - Each cell is struck alone and its wrong bits are replayed into the extracted voter.
     - The run time printed in the campaign's report. Not built yet.
   * - 13
     - Steps of the order of work held many items each.
     - major
     - Each step ends in a command that runs in CI.
     - The issues as filed.

Second review
-------------

These cases were found by reading the plan. Each holds for the plan as written, and none of the parts involved is built yet. R1 and R3 were simulated on bare CML stages by ``make study-review`` at commit 1109ab5 (``studies/review/report.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 24 38

   * - #
     - Failing case
     - Rule for the part
     - Covered by
   * - R1
     - ``cml_clkbuf_gfc`` is judged with 10 Gb/s PRBS data, but it must carry a 10 GHz clock. A single-pole output that opens a PRBS eye to half the swing (τ = 72 ps) swings only 33 % at 10 GHz.
     - The clock buffer is judged with a 10 GHz clock at tt and ss, loaded as a master and as an intermediate, and must swing at least half the level-A swing. A stronger master is added if it fails.
     - A stage with 600 Ω loads and 100 fF swung 0.110 V at 10 GHz against 0.300 V at 1 GHz (tt), and 33 % at ss. Rows ``cml_clkbuf_gfc_clock_master`` and ``cml_clkbuf_gfc_clock_leaf`` of ``signoff/zivor_cml.toml`` stay pending until the buffer exists.
   * - R2
     - One strike on the single voted reset of ``rstsync_tmr`` lowers all three enables at once, so all three copies take in zeros and the voter agrees on wrong bits.
     - Each copy has its own ``rstsync_tmr`` and reset net, feeding only that copy's synchroniser and AND gate. Any CMOS control node still shared is struck in the shared-node row.
     - The shared-node row of the redundancy study, pending under ``study:redundancy``. The routed control block (``make block``) gives each copy its own ``rstsync_ad``, standing in for ``rstsync_tmr``, and its own reset net. The block's Icarus bench cannot tell one copy's reset net from another's, because the nets move together in simulation, so those wiring faults stay in ``tests/misses``.
   * - R3
     - A 1 pC strike on copy 1's ``cml_and2`` data transistor forward-biases its base-collector junction and pulls the shared D port down by more than the swing, so all three copies can capture a wrong bit.
     - Each copy's data and clock inputs are isolated from the shared ports (for example by emitter followers), and the port strike is repeated on the slice's own input cells.
     - With three bare input pairs behind 50 Ω at ss, 1 pC on copy 1 dropped D by 1.22 V and turned copy 2's input to the wrong level (margin -0.33 V). At tt ngspice stopped 2 ps after the strike, with D already 1.07 V down. The port-strike row of the redundancy study stays pending under ``study:redundancy``.
   * - R4
     - RST_N does not clear the register. No CML flip-flop has a reset, so the old bits stay until CK runs, and the fourth ``cmos2cml`` has no load.
     - The reset state is reached by holding RST_N low for at least 16 CK cycles and three CLK_CTL periods with CK running, which shifts zeros through every copy. The fourth ``cmos2cml`` is dropped, since the reset acts through the enables.
     - ``doc/slice.rst`` states the rule, and the Icarus reference model of the slice will use it (pending under ``slice:icarus``).

Later review: the CI budget
---------------------------

These findings were made after three cells were characterised, when one CI run cost 77.6 CPU-minutes. The figures below are from ``.ci/run`` on a clean clone at commit e0a4e3e, made beside the project, with an empty HOME and under ``taskset -c 0,1``. It passed 402 tests with 0 failed and took 1249 s of wall time for 2479 CPU-seconds, a packing of 99 %, against 2478 to 2918 s for 77.6 CPU-minutes at a0893af. Its cost ledger (``tools/ledger.tcl``, printed by ``.ci/run`` and ``make ledger``) was:

.. list-table::
   :header-rows: 1
   :widths: 16 10 54 10 10

   * - Cell
     - CPU-s
     - Parts (CPU-s)
     - Budget
     - State
   * - cml_dff_di_1
     - 384
     - characterisation 155, benches 109, logic and arcs 99, drawn checks 1, tests 19
     - 300
     - over
   * - cml_bias
     - 8
     - benches 6, drawn checks 1, tests 1
     - 300
     - within
   * - sync2_rb
     - 1126
     - characterisation 973, logic and arcs 115, drawn checks 1, tests 37
     - 300
     - over
   * - rstsync_ad
     - 548
     - characterisation 489, logic and arcs 47, drawn checks 1, tests 11
     - 300
     - over

The fixed steps came to 374 CPU-seconds against 600: views 29, place and route 25, the tests that belong to no cell 79, and the rest of the two ``signoff run`` (33 of zivor_cml's 249 and 208 of zivor_cmos's 371). The projection for the whole library is 150.7 CPU-minutes against 100, with the 9 CML cells not built yet at cml_dff_di_1's 384 CPU-seconds and the 2 CMOS cells at sync2_rb's 1126. A ``signoff run`` is timed whole, and its share for each cell is an estimate, because it is split among its tool runs by their wall time.

A second run of ``.ci/run`` in the same way, at commit 079c11d, which differs from e0a4e3e only in the ledger's exit status, one more ledger test and documents, passed 403 tests and took 1195 s for 2347 CPU-seconds (98 %). Its ledger gave cml_dff_di_1 345 (characterisation 141, benches 93, logic and arcs 93, tests 17), cml_bias 12, sync2_rb 1117 (characterisation 921, logic and arcs 160) and rstsync_ad 489 (characterisation 454, logic and arcs 23), fixed steps 346 and a projection of 142.6 CPU-minutes. The shares of logic and arcs moved between the two runs by up to a factor of two for a CMOS cell, which shows how rough the split of a ``signoff run`` is.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The rate search sat in the bench that signoff runs 16 times, so cml_dff_di_1's spec check cost 2058 CPU-seconds.
     - blocker
     - The search is in ``benches/cml_dff_di_1_rate.sp``, which signoff runs at tt and ss only. It starts from a bracket around the last result of each corner and widens when it misses.
     - The ledger's bench table: 16 runs of ``cml_dff_di_1`` for 85 CPU-seconds and 2 runs of ``cml_dff_di_1_rate`` for 24. The search gives 15.25 and 12.75 Gb/s as the full bisection does, and ``tests/benches.test`` runs it on a stand-in with the guess right, too low, too high, far from 19.75 and from 0, and with no guess.
   * - 15
     - A cell cost 3.6 times its budget (cml_dff_di_1 865 CPU-seconds all-in, a CMOS cell about 880).
     - blocker
     - Budgets are runs times the measured run. The main bench runs KLU at a 1 ps step on a shorter pattern, the characteriser resumes its setup and hold searches from snapshots and places each run from the measured margin, and the CMOS searches aim at the first stage's margin.
     - The ledger above. cml_dff_di_1 fell from 865 to 384 CPU-seconds and is still over its 300. sync2_rb (1126) and rstsync_ad (548) are over, because their 4 by 4 constraint and pulse-width searches take most of the time at the 1 ps resolution. The locked pending list has no ``ci:budget`` key, so these are not listed in ``signoff/pending``. The ledger marks them over and names them on its last line in every run.
   * - 16
     - 100 CPU-minutes did not fit 60 minutes on two cores at 80 to 94 % packing.
     - major
     - The views are built with ``make -j``, then the tests and both configurations run side by side (``.ci/steps``).
     - The packing that the ledger prints: 99 % in the run above.
   * - 17
     - The extracted slice run would take 3,270 CPU-seconds if it settled at the clocked step.
     - blocker
     - Settle at a large step and start the clocked part from the settled state.
     - Not built yet (``slice:ngspice``). The ledger's projection counts it at its budget of 600 CPU-seconds.
   * - 18
     - The CI upset rows need about 7 runs a node from a bracket of half and twice the charge.
     - major
     - CI strikes only each flip-flop's least-charge node, from a bracket of 0.9 to 1.1 times.
     - Not built yet (``study:upset``). The ledger's projection counts the rows at their budget of 300 CPU-seconds.
   * - 19
     - Two of a main bench's 16 runs repeat the plain ss conditions.
     - minor
     - Counted in the ledger.
     - The ledger's bench table: 2 of cml_dff_di_1's 16 runs (23 CPU-seconds) and 2 of cml_bias's 16 repeat another run's conditions. ``tests/ledger.test`` (``ledger_bench_repeats``) checks the count.

``tests/ledger.test`` runs the ledger on small project trees. A job's time record that is missing or garbled fails it, a cell at 300.5 CPU-seconds and fixed steps at 601 are shown as over while 300 is within, a projection past 100 CPU-minutes is shown as over, and the costlier of two built cells is taken for the cells not built yet in both orders of the list and of the costs.

Later review: CML blocks in a trial block
-----------------------------------------

These findings came from a trial block in which OpenROAD placed and routed four cml_dff_di_1 and a cml_bias, and from the question of which extraction carries the rppd resistors faithfully. ``doc/blocks.rst`` holds the rules that came of them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Two cml_dff_di_1 butted side by side broke M2.b: the Metal2 landings under the VBIAS vias ended 0.05 µm inside the right edge, level with the next cell's CK and CK_N pins. No check saw it, because signoff's abutment check covers row cells only.
     - major
     - Every metal shape but the supply straps stays 0.12 µm inside the boundary, in both CML cells. The abutment array ``cml_abut`` butts each CML cell against itself (R0 with R0, R0 with MY, MY with R0) and against each other cell.
     - signoff's drc and lvs on ``cml_abut``: no violation, and 300 devices and 2 ports match, where the array of the old cells had 6 M2.b and 2 V2.b errors. The lvs item stays listed with a 'tool:' reason, because signoff also reports the schematics of cells not drawn yet as errors of the array, and ``tools/abut_check.tcl`` (``tests/abut.test``) stands in, failing on any join of two instances other than VCC or VSS (11 signal joins in the old cells). The fault ``abut_vbias_edge`` puts a landing back at 0.05 µm, and drc on the array fails it as M2.b. signoff's faults check can't see a drc catch, so its item is listed too, and ``make signoff`` reads the catch from the fault's own run (``tools/fault_caught.tcl``, ``tests/fault_caught.test``).
   * - 21
     - Every signal pin was a 0.20 µm Metal2 strip off the track grid, and the router warned DRT-0419 on each and reached them with sideways stubs.
     - minor
     - Each signal pin is a 0.24 by 0.60 µm box 0.12 µm inside the edge, centred on a Metal3 track and on the left edge on a Metal2 track, two tracks from its neighbour. The LEF holds the box alone (``lef write -hide -pinonly``).
     - ``tests/trial.test`` routes ``flow/cml_trial.tcl`` (four flip-flops, two mirrored, and a bias cell on the 3.36 µm grid) and fails on a violation, an unrouted net or a router warning that names a block pin. The committed LEFs give none, and the strip pins of before give 25 DRT-0419.
   * - 22
     - With wiring capacitance only, every load of cml_dff_di_1 came out 5.8 % and every tail 3.2 % short of the resistance that the kit's model and the drawn vias give, because the vias and metal between the rppd contacts and the wiring were left out.
     - major
     - The CML cells are extracted with ``parasitics = "rc"``. The main bench reads each tail's collector current, the benches shunt every node with 1e15 Ω so that KLU starts, and the rate search starts the clock pair 10 mV short of level.
     - ``doc/blocks.rst``, Extraction: the model-and-via figures against both netlists, and the spec figures under both. The spec rows, arcs and Liberty now run on the rc netlist.

Later review: the row cells in a flow user's design
---------------------------------------------------

These findings came from a trial of sync2_rb and rstsync_ad in the OpenROAD flow's ihp-sg13g2 platform, with a small design of the user's own. Placement, routing, the kit's DRC and OpenSTA's checks went through. ``doc/row_cells.rst`` is the manual page that came of it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Yosys's dfflibmap printed "unrecognised character 1 while parsing Liberty expression 1" for rstsync_ad's ``next_state : "1"``, with no "Warning:" prefix, so signoff's liberty check stayed clean.
     - minor
     - The tied first stage's next state is ``IQ1 | !IQ1``, which is 1 and which Yosys parses. The reset pin, also 1 whenever the clear lets the stage clock, made signoff's liberty check ask for setup and hold of RESET_B on both edges, and its fall clears the stage at any time, so no fall constraint exists to write. The Verilog is unchanged, and the datasheet reads either form.
     - ``tests/mapping.test``: the committed Liberty maps with no message, and a copy with the constant 1 fails on the parser's complaint. ``tests/char.test`` (``char_liberty_sync_tied``) checks the written next state, and ``tests/datasheet.test`` that the page is the same. signoff's liberty, logic and rebuilt checks pass on the new Liberty.
   * - 24
     - OpenROAD warned LEFPARS-2008 (NOWIREEXTENSIONATPIN is obsolete) once for every project LEF.
     - minor
     - ``tools/lef.tcl`` drops the statement from every LEF.
     - ``tests/lef.test`` (``lef_no_wire_extension``), and ``tests/mapping.test``, which reads every committed LEF into OpenROAD and fails on a LEF that holds the statement.
   * - 25
     - With ``ADDITIONAL_LIBS`` alone, synthesis stopped with "Module `\sync2_rb' ... is not part of the design", and no page said which variable takes which corner.
     - minor
     - ``doc/row_cells.rst``: the Liberty, LEF and GDS variables, the missing fast corner, and false paths for the asynchronous inputs.
     - The page, linked from the README. The fast corner stays in ``signoff/pending`` under ``corner:cold``.
   * - 26
     - Yosys's ABC step was reported to abort in ``&verify`` on a module that instantiates a sequential cell directly.
     - minor
     - Not reproduced. The page says where the check runs and how to leave it out.
     - ``tests/mapping.test`` runs ``abc`` on such a module at tt and ss.
   * - 27
     - GFC datasheets gave the strike row without its stopped clock and the swing row without saying it is settled.
     - minor
     - The strike text is narrowed, and the notes give a swing label and two sentences.
     - ``tests/datasheet.test`` (``datasheet_notes_*``).
