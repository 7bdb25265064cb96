CML blocks
==========

Every CML cell is a block (LEF ``CLASS BLOCK``) whose boundary lies on the 0.48 µm by 3.78 µm site grid. Its own wiring uses Metal1 to Metal3, which the LEF obstructs, VCC and VSS are straps on Metal4, and Metal5 and the top metals stay free for the slice. This page holds the rules that let blocks be butted and routed, and the extraction that the library is signed off with. The cells' layout scripts take the numbers below from ``cells/common.tcl``.

Boundary
--------

Blocks may be butted on their left and right edges. Every metal shape except a supply strap stays at least 0.12 µm inside the boundary, which is more than half of the widest spacing of Metal1 to Metal5 (0.21 µm, and 0.24 µm next to a wide wire), so two butted cells keep their metal apart whatever lies on the other side. Supply straps run from edge to edge on Metal4 and join the neighbour's strap of the same net. A strap may reach an edge only where every other CML cell has either the same net's strap or no Metal4 at that height.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - VCC straps (y, µm)
     - VSS strap (y, µm)
   * - cml_dff_di_1
     - 54.24 by 37.80
     - 0.40 to 2.00, 35.80 to 37.40
     - 15.63 to 22.17
   * - cml_bias
     - 13.44 by 45.36
     - 41.20 to 42.80
     - 43.76 to 45.24
   * - cml_dff_gfc_1
     - 101.76 by 37.80
     - 0.40 to 2.00, 35.80 to 37.40
     - 15.63 to 22.17
   * - cml_dff_gfc_2
     - 123.84 by 41.58
     - 0.62 to 2.22, 39.36 to 40.96
     - 16.30 to 25.28

Blocks are not butted above or below. cml_bias keeps its resistor implants (pSD) only 0.07 µm from its top and bottom edges, and no array checks those junctions, so a block placed above or below another keeps a gap.

Pins
----

A signal pin is a box of its own, 0.24 µm across and 0.60 µm deep, at the edge and 0.12 µm inside it, on Metal2 (Metal3 for VBIAS and IREF). The wire behind it is obstruction in the LEF, which ``lef write -hide -pinonly`` writes. A pin's centre lies on a Metal3 track of the platform (a multiple of 0.48 µm from the cell's origin), and a left-edge pin's centre lies on the Metal2 track at 0.42 µm. Neighbouring pins are two Metal3 tracks apart, because a Via2 pad next to a pin on the adjacent track breaks the 0.21 µm spacing. A block placed with its origin on the 3.36 µm grid (the common multiple of the 0.42 and 0.48 µm pitches) then has a legal via straight onto every pin, mirrored (MY) or not. VBIAS is a Metal3 spine along the right edge, 0.30 µm wide on the flip-flops and 0.60 µm on cml_bias, crossed by many tracks.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Layer
     - Centre (x, y in µm)
   * - cml_dff_di_1
     - D, D_N
     - Metal2
     - 0.42, 30.24 and 0.42, 29.28
   * - cml_dff_di_1
     - CK, CK_N
     - Metal2
     - 0.42, 23.52 and 0.42, 13.92
   * - cml_dff_di_1
     - Q, Q_N
     - Metal2
     - 53.76, 3.84 and 53.76, 2.88
   * - cml_dff_gfc_1
     - D, D_N
     - Metal2
     - 0.42, 30.24 and 0.42, 29.28
   * - cml_dff_gfc_1
     - CK, CK_N
     - Metal2
     - 0.42, 23.52 and 0.42, 13.92
   * - cml_dff_gfc_1
     - Q, Q_N
     - Metal2
     - 101.28, 4.32 and 101.28, 3.36
   * - cml_dff_gfc_2
     - D, D_N
     - Metal2
     - 0.42, 33.60 and 0.42, 32.64
   * - cml_dff_gfc_2
     - CK, CK_N
     - Metal2
     - 0.42, 26.88 and 0.42, 14.88
   * - cml_dff_gfc_2
     - Q, Q_N
     - Metal2
     - 123.36, 5.28 and 123.36, 4.32
   * - cml_bias
     - IREF
     - Metal3
     - 0.42, 27.84

``flow/cml_trial.tcl`` places four cml_dff_di_1 (two of them mirrored) and a cml_bias on the 3.36 µm grid with the platform's tracks and routing layers, chains them, and routes them with OpenROAD. ``tests/trial.test`` runs it on the committed LEFs and fails on any detailed-route violation, unrouted net or router warning that names a block pin. The router still reaches many Metal2 pins with a short Metal2 wire from the gap beside the block rather than a via, which is its own choice under the platform's layer settings.

Abutment array
--------------

``cells/cml_abut/array.tcl`` lists the CML cells that are drawn, and every new cell is added there. From that list it makes chains of instances that butt each cell's right edge against its own left edge and against its own right edge (R0 with MY), its left edge against its own left edge, and each edge of a cell against each edge of every other cell, each junction once. ``cells/cml_abut/layout.tcl`` places the chains as rows with a 5 µm gap between rows and labels each placed supply strap, and the same script writes the schematic (``cdl/cml_abut.cdl``), where VCC and VSS are shared and every other pin is a net of its own. The array is the cell ``cml_abut`` in ``signoff/zivor_cml.toml``, so signoff's drc and lvs judge every junction. With four cells it has 36 junctions in 4 chains of 40 instances, and its wiring is extracted with capacitance only, because no bench simulates it. Its fault (``tests/faults/abut_vbias_edge.patch``) runs one VBIAS landing of cml_dff_di_1 back out to 0.05 µm from the edge, and drc on the array catches it as M2.b.

signoff's lvs of the array matches its devices and its 2 ports (300 devices with cml_dff_di_1 and cml_bias, 2080 with the two gated-feedback flip-flops added), but it also reads the schematic of every listed cell, and the first cell not drawn yet makes it report an error. That item stays in ``signoff/pending`` with a 'tool:' reason. ``tools/abut_check.tcl`` stands in: in ``make test`` it extracts the array with Magic and fails on any connection between two instances that is not VCC to VCC or VSS to VSS. With the cells of commit 6ecaa59, before the boundary rule, the array had 6 M2.b and 2 V2.b errors (``signoff run --only drc,lvs`` with the array added, uncommitted), and the check found 11 signal joins (D, D_N, CK, CK_N, Q, Q_N and VBIAS of butted flip-flops, and IREF and VBIAS of butted bias cells).

Extraction
----------

The CML cells are signed off and characterised on the netlist that ``signoff extract`` writes with ``parasitics = "rc"``. Only that netlist carries the vias and metal between each rppd's contacts and the wiring it joins. With wiring capacitance alone (``"c"``) every load of cml_dff_di_1 came out 5.8 % and every tail 3.2 % short of the resistance that the kit's model and the drawn vias give, while under rc the Q loads and tails are within 0.2 % and the other loads within 2 %.

The kit's rppd model gives the body as 260 Ω/sq (286 at ss) times l over w + 0.012 µm, and adds 35 Ω·µm over w at each end for the salicided head and its contact bar. With ``postsim = 1`` the model takes 4.5 Ω·µm over w off each end and leaves the contacts to the extraction. signoff sets ``postsim = 1`` only where Magic has built a resistance network on both nets of the resistor, which Magic does on labelled nets (the pins and the npn13G2 emitters), so in cml_dff_di_1 the Q and Q_N loads, the tails and the clock-follower pull-downs carry the flag, and the six loads on inner collector nets do not. The resistance that the model and the drawn vias give for a load at tt and 25 °C is the model's 596.6 Ω, 27 Ω for the single Via1, Via2 and Via3 up to the Metal4 strap at 9 Ω each, and about 10 Ω for the Metal1 stub and Via1 down to the collector track.

.. list-table::
   :header-rows: 1

   * - Path, tt, 25 °C
     - Model and vias
     - c
     - rc
   * - Q or Q_N load, VCC strap to collector track
     - 633.6 Ω
     - 596.6 Ω
     - 634.4 to 634.7 Ω
   * - load on an inner net, slave latch
     - 633.6 Ω
     - 596.6 Ω
     - 629.2 to 629.6 Ω
   * - load on an inner net, master latch
     - 633.6 Ω
     - 596.6 Ω
     - 646.8 Ω
   * - tail, emitter to VSS strap
     - 1027.6 Ω
     - 994.7 Ω
     - 1028.6 Ω

The resistances were read from the two netlists of cml_dff_di_1 at commit 6ecaa59 and checked against ngspice on the kit's models. Under rc a load on an inner net counts its VCC contact bar twice (5 Ω), because the model keeps the whole head without ``postsim``, and misses the collector tap, because Magic builds no network on an unlabelled net. A master load carries 18 Ω more than a slave load, because the extracted VCC is one node on the lower strap and the upper strap is fed through the two Metal3 spines. In the slice the grid feeds both straps. Neither extraction gives the wiring a temperature coefficient. A second extraction with klayout-pex (2.5D, RC) of one load gave 2.8 Ω for the contact bar and 9 Ω a via, as that figure takes them, but it could not extract the whole cell, because its technology data does not know the npn13G2 emitter window layer.

.. list-table::
   :header-rows: 1

   * - cml_dff_di_1 (``signoff run --only spec`` at 148d8a2)
     - tt, c
     - tt, rc
     - ss, c
     - ss, rc
   * - swing_v (V)
     - 0.3189
     - 0.3353
     - 0.3299
     - 0.3458
   * - tail_min_ma (mA)
     - 0.5186
     - 0.5030
     - 0.5072
     - 0.4925
   * - vre_min_v (V)
     - 0.5173
     - 0.5225
     - 0.5608
     - 0.5654
   * - vce_max_v at 3.3 and 3.465 V (V)
     -
     -
     - 1.2395, 1.3993
     - 1.2372, 1.3970
   * - rate_gbps (Gb/s)
     - 15.25
     - 14.5
     - 12.75
     - 12.25
   * - rate_eye_v (V)
     - 0.3250
     - 0.3437
     - 0.3330
     - 0.3479

The c figures come from a copy of ``signoff/zivor_cml.toml`` without the ``parasitics`` line. Under rc each tail carries 3 % less current, because its emitter path holds 43 Ω of wiring, and the Q loads are 6 % larger, so the swing rises by 5 % and the rate falls by 0.5 to 0.75 Gb/s. The main bench reads a tail's current as its transistor's collector current, because its old reading (the emitter voltage over a copy of the tail resistor) left the wiring out and gave 0.525 mA under rc where 0.504 mA flowed. vre_min_v is the emitter's height above VSS, across the resistor and its wiring, which is the Vre of the headroom rule. The drop across the resistor alone, by the model at 6ecaa59, is 0.497 V at tt with ``postsim``.

Under rc, KLU finds no operating point in two runs where the default solver does: the main bench at tt, 25 °C and 3.465 V, and the rate search at ss with the clock pair exactly level. The benches therefore shunt every node with 1e15 Ω (a thousandth of gmin), and the rate search starts the clock pair 10 mV short of level. With those, both give the default solver's figures (vce_max_v 1.28039 V in the first, 12.25 Gb/s in the second, on decks that ``signoff run`` wrote with rc at 6ecaa59 and on the tree that became b2e9754, run outside make).

Against c, rc makes the Liberty's delays 3 to 5 % and its slews 5 to 8 % longer, raises setup by up to 1 ps and lowers hold by up to 1.5 ps, and lowers the leakage power by 2.9 % with the tail current. The cost is 4.7 CPU-seconds for ``signoff extract`` of cml_dff_di_1 against 3.6, and 169 CPU-seconds for its characterisation at both corners (``JOBS=2 tclsh char/run.tcl``) against 131, both at 148d8a2.
