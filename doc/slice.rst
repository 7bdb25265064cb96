The slice
=========

The slice is a 16-bit CML master-slave shift register built three times, with a majority voter at the output. Each copy takes its serial data through a ``cml_and2`` whose second input is the copy's enable, so a disabled copy shifts in zeros and the voter follows the other two. The slice is not built yet. This page holds the rules that its netlist, testbenches and datasheet must follow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Direction
     - Function
   * - D, D_N
     - CML
     - in
     - serial data
   * - CK, CK_N
     - CML
     - in
     - line clock, one bit per rising edge
   * - Q, Q_N
     - CML
     - out
     - voted serial data
   * - S1, S2, S3
     - CMOS
     - in
     - select of copy 1, 2, 3, asynchronous, active high
   * - RST_N
     - CMOS
     - in
     - asynchronous reset, active low
   * - CLK_CTL
     - CMOS
     - in
     - control clock, 100 MHz or less
   * - IREF1 to IREF4
     - analog
     - in
     - 50 µA bias references, one per bias cell

Reset
-----

No CML flip-flop has a reset pin. RST_N lowers every enable, so each copy shifts in zeros while CK runs. The register is cleared once RST_N has been held low for at least 16 CK cycles and three CLK_CTL periods with CK running. With CK stopped, Q keeps its old value and up to 16 old bits leave the register when CK starts again. The reference model of the Icarus testbench clears the register by this rule only.

The reset reaches the CML side through the enables alone, so the slice has three ``cmos2cml`` cells, one for each enable.

Each copy has its own ``rstsync_tmr`` and its own synchronised reset net, which feeds only that copy's ``sync2_rb`` and AND gate. A strike on one reset voter then disturbs one copy, and the CML voter masks it.

Changing copies
---------------

Selects are changed make-before-break: enable the new copy, wait at least 16 line clocks and three CLK_CTL periods, then disable the old one. Two S lines that change together resolve in separate synchronisers, possibly a CLK_CTL period apart, and for that time only one copy takes in data.

Shared nodes
------------

The D, D_N, CK and CK_N ports fan out to all three copies, and the voter and its bias cell are single. A strike on a copy's input cell can forward-bias the struck transistor's base-collector junction and pull the shared port down. With three bare input pairs on ports driven through 50 Ω, a 1 pC strike on copy 1 turned copy 2's input to the wrong level at ss (``make study-review`` at commit 1109ab5, ``studies/review/report.md``). Each copy's data and clock inputs must therefore be isolated from the shared ports, for example by emitter followers of its own. The redundancy study strikes copy 1's ``cml_and2`` and master clock buffer with all three copies' input cells on 50 Ω ports, and strikes every shared CMOS control node in its shared-node row.

Control side testbench
----------------------

``flow/tb/zivor_slice_tb.v`` runs the control side (module ``zivor_slice``) under Icarus with the cells' specify delays, CLK_CTL at 100 MHz. EN1 to EN3 are compared with a reference model 1 ns after every rising edge of CLK_CTL and 0.5 ns after every edge of RST_N. The model follows each copy's ``rstsync_ad`` and ``sync2_rb`` flop by flop. A fall of RST_N clears every copy at once. A change of an S line, or a rise of RST_N, within 0.2 ns of a rising edge may be taken by that edge or by the next one, so the model keeps both outcomes of that sample and drops each one as soon as a check rules it out. A change outside that window must be taken by the next edge. This allows the one-cycle uncertainty of a sample inside the window and no more. The 0.5 ns reset check lies between the clear delay of ``rstsync_ad`` and that delay plus the clear delay of ``sync2_rb``, so an enable that falls only when its select synchroniser is cleared is caught.

The stimulus runs from a fixed seed and covers reset assertion at offsets across the cycle, reset release with S held in every pattern, each S line alone, the pairs with a make-before-break change, all three lines, changes on and around the clock edge, and a random phase. The bench prints one line per case and ends with ``zivor_slice_tb: N checks, M mismatches``, followed by ``$fatal`` when M is not zero.

Icarus runs none of the cells' timing checks and models no metastability, so every sample in simulation takes the value present at the edge. The bench cannot tell a copy's reset net from another copy's, or a reset synchroniser bypassed ahead of the AND gate, because both give the same enables. ``tests/block.test`` runs the bench on the netlist and on edited copies (``tests/cases/block/``), each of which must pass or fail as its description says.
