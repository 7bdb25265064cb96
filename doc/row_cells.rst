Row cells in the OpenROAD flow
==============================

sync2_rb and rstsync_ad are row cells. They are 3.78 µm high on the kit's ``CoreSite``, with VDD and VSS rails and every pin on Metal1, so they are placed in the rows of the OpenROAD flow's ihp-sg13g2 platform beside the kit's sg13g2_stdcell cells and routed like them. This page tells a flow user which files to give the flow and what to write in the design's constraints.

Files
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Flow variable
   * - LEF
     - ``lef/sync2_rb.lef``, ``lef/rstsync_ad.lef`` (committed)
     - ``ADDITIONAL_LEFS``
   * - GDS
     - ``build/gds/sync2_rb.gds``, ``build/gds/rstsync_ad.gds``, written by ``make gds``
     - ``ADDITIONAL_GDS``
   * - Liberty, typical (tt, 1.20 V, 25 °C)
     - ``lib/zivor_cmos_tt.lib``
     - ``ADDITIONAL_TYP_LIBS``
   * - Liberty, slow (ss, 1.08 V, 125 °C)
     - ``lib/zivor_cmos_ss.lib``
     - ``ADDITIONAL_SLOW_LIBS``
   * - Verilog model, for simulation only
     - ``verilog/sync2_rb.v``, ``verilog/rstsync_ad.v``
     -

For a design's ``config.mk``, with ``ZIVOR`` set to the project's root:

.. code-block:: make

   export ADDITIONAL_LEFS = $(ZIVOR)/lef/sync2_rb.lef $(ZIVOR)/lef/rstsync_ad.lef
   export ADDITIONAL_GDS = $(ZIVOR)/build/gds/sync2_rb.gds $(ZIVOR)/build/gds/rstsync_ad.gds
   export ADDITIONAL_TYP_LIBS = $(ZIVOR)/lib/zivor_cmos_tt.lib
   export ADDITIONAL_SLOW_LIBS = $(ZIVOR)/lib/zivor_cmos_ss.lib

The platform builds ``TYP_LIB_FILES``, ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES`` from its own Liberty and the matching ``ADDITIONAL_*_LIBS`` (``platforms/ihp-sg13g2/config.mk``), and ``LIB_FILES``, which Yosys and OpenROAD read, is the typical list. OpenROAD reads the slow and fast lists only when the design sets ``CORNERS``. ``ADDITIONAL_LIBS`` does not reach ``LIB_FILES`` on this platform. With it alone, synthesis stops with "Module `\sync2_rb' ... is not part of the design", because no Liberty defines the cell.

The GDS is not committed. ``make gds`` writes it from the committed layouts, and the flow's final merge takes it from ``ADDITIONAL_GDS``.

There is no fast-corner Liberty yet. The kit's fast corner is 1.32 V at -40 °C, and the -40 °C corner belongs to the next release, so ``ADDITIONAL_FAST_LIBS`` has nothing of ours to take. That stays in ``signoff/pending`` (``corner:cold``) until the corner is characterised.

Constraints
-----------

The cells are instantiated directly in the netlist. Synthesis maps no register onto them, because each has two flip-flop stages. A synchroniser's asynchronous inputs (sync2_rb's D, and the RESET_B of both cells) change at any time against CLK, so the SDC should set them as false paths from their ports, for example:

.. code-block:: tcl

   set_false_path -from [get_ports {S1 S2 S3}]
   set_false_path -from [get_ports RST_N]

The Liberty still holds the setup, hold, recovery and removal tables of those pins, so a path from a register of the same clock domain is timed as usual. rstsync_ad asserts RST_N as soon as RESET_B falls and releases it on the second rising edge of CLK after RESET_B rises.

Synthesis
---------

One user reported that Yosys's ABC step aborted (return code 134, an assertion in ``&verify``) on a module that instantiates a sequential cell directly, the kit's own flip-flops included. It was not reproduced here. The self-check ``&verify`` runs only in Yosys's ``abc_new`` and ``abc9``, which the flow's synthesis script uses instead of ``abc`` when ``SWAP_ARITH_OPERATORS`` or ``SYNTH_WRAPPED_OPERATORS`` is set (the platform's gcd example sets ``SWAP_ARITH_OPERATORS = 1``). There the check passed on such a module, and with plain ``abc`` it does not run. Should it abort, leaving both variables unset, or ``scratchpad -set abc9.verify 0`` before ``abc_new`` in a synthesis script of one's own (``SYNTH_SCRIPT``), lets synthesis go on without the check. The flow has no variable for it.

Checks
------

``tests/mapping.test`` maps a small control block of the project's own (an rstsync_ad, two sync2_rb and a 4-bit register) with Yosys (``read_liberty -lib``, ``synth``, ``dfflibmap``, ``abc``) onto the kit's and the project's Liberty at tt and ss, and reads every project LEF and Liberty into OpenROAD after the platform's technology and standard-cell LEF. It fails on any warning or error that names a project file or cell, on any complaint of Yosys's Liberty parser, and on a Yosys warning count above the warnings it recognises. The run gives the register four sg13g2_dfrbpq_1 and keeps the instantiated cells.
