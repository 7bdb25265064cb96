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
     - The Vce rows of ``cml_dff_gfc_1`` and ``_2``. Not built yet.
   * - 3
     - A level-B clock pair in the GFC saturates (Vbc = +0.78 V).
     - major
     - Level C for the GFC clock pair.
     - A forward-Vbc figure in the GFC bench. Not built yet.
   * - 4
     - One bias rail cannot give both two-level and three-level tails their own Vre.
     - major
     - One rail and Vre of at least 0.5 V for every cell in this release. The -40 °C corner is deferred.
     - The GFC tail rows (not built yet) and the pending row ``corner:cold``.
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
