The demonstrator block
======================

The block is a routed 4-bit dual-rail carry-lookahead slice with its completion and error checker, the statement of work's demonstrator. It shows that the cells abut, take the platform's power grid and route in a real block. ``make block`` builds it with esdualrail/block.py, which writes the structural Verilog (build/block/cla4.v) and an OpenROAD script (build/block/flow.tcl), runs them, streams the routed GDS with KLayout, renders the picture below and times the block at both corners. It needs the built LEF, GDS and Liberty, so it runs last in ``make all``.

Netlist
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
   * - P and G of each bit
     - dr_xor2 (P) and dr_and2 (G) on A and B
   * - Carries, a Sklansky tree over positions -1 to 3 with the carry-in as G of position -1
     - c1 = G0 | P0 CI, G21 = G2 | P2 G1 and c2 = G1 | P1 c1 on dr_ao21; P21 = P2 P1 on dr_and2; c3 = G21 | P21 c1 and CO = G3 | P3 c3 on dr_ao21
   * - Sums
     - S0 to S3 = P XOR carry on dr_xor2
   * - Checker
     - three dr_chk2 over (S0, S1), (S2, S3) and (CO, CI), merged by sg13g2_and3_1 into DONE and sg13g2_or3_1 into ERR
   * - Precharge
     - two dr_pcdrv from PC_IN, each driving the PC pins of nine of the eighteen domino cells

The ports are PC_IN, the pairs A_T/A_F[3:0], B_T/B_F[3:0], CI_T/CI_F, S_T/S_F[3:0] and CO_T/CO_F, and DONE and ERR. The carry-in and carry-out are pairs, so that slices chain into a wider adder.

The block does not yet hold the plan's decap, tie, antenna diode, spare or fill cells of the project, because those cells are not drawn; the row plan:block:row_cells in signoff/pending stays open for them.

Flow
----

The script uses the platform's files where they lie in ``$FLOW_HOME``: the technology LEF, the kit's cell LEF and typical Liberty, make_tracks.tcl and pdn.tcl.

#. ``initialize_floorplan -site CoreSite -additional_sites DualRailSite``: a die of 133.44 by 98.28 um and a core of 96 by 60.48 um, 16 kit rows, so that every double row starts on a VSS rail. 96 um puts three TopMetal1 straps (VDD, VSS, VDD) of the platform's grid over the core.
#. make_tracks.tcl, pins on Metal2 and Metal3, and ``tapcell`` with dr_tap every 20 um in the double rows.
#. The platform's pdn.tcl, unchanged, with no placement blockage.
#. The logic row cells, the kinds in turn and first instances first, are fixed under TopMetal1 straps in free double rows: the instances of a kind under a VDD and a VSS strap by turns, each further instance with the strap three sites further along the cell, so that the routed check sees the grid's via stacks over many places of every cell under both nets (reviews V1 and B3). A cell that finds no free place is left to the placer. The routing tracks are the platform's (make_tracks.tcl): Metal2 at a 0.42 um pitch, which meets the 0.48 um sites in 7 phases.
#. Global placement at a density of 0.5, detailed placement and check_placement; the kit's plain fill cells (sg13g2_fill_1, 2, 4 and 8) and check_placement again.
#. Global routing and detailed routing on Metal2 to Metal5, with a fixed seed.
#. final.odb, final.def and final.v, then parasitics with the platform's rcx_patterns.rules (final.spef), after the database and DEF are written.
#. KLayout's def2stream.py streams final.gds with a technology file that names every LEF by its absolute path, and render.py draws final.png.

The script runs no clock tree synthesis, resizer or repair_timing. OpenROAD takes the domino cells for registers, because PC reaches their outputs on edge arcs, and a clock tree on PC would stand between the dr_pcdrv and the PC pins (review E2). tests/test_block.py checks in final.v that every PC pin hangs on a dr_pcdrv output and that neither driver takes more than 16.

signoff's routed check reads final.odb and final.gds ([routed] in signoff/esdualrail.toml): the block uses every row cell as now drawn, and passes the kit's DRC and LVS.

Figures
-------

These figures come from ``make block`` in the ``make all`` of .ci/run on a clean clone of commit 37784d1 (build/block/report.txt). The flow is deterministic: a ``make block`` of the same sources before that run gave the same placement, wire length, router iterations and timing, and differed only in CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die, core
     - 133.44 by 98.28 um, 96 by 60.48 um (5,806 um2)
   * - Cells
     - 8 dr_xor2, 5 dr_and2, 5 dr_ao21, 3 dr_chk2, 2 dr_pcdrv, 22 dr_tap, one sg13g2_and3_1 and one sg13g2_or3_1, and kit fill cells
   * - Design area and utilisation
     - 1,437 um2, 25 percent of the core (OpenROAD's report_design_area)
   * - Row cells under a TopMetal1 strap
     - 22 of the 23 logic cells and drivers (s3_xor found no free place): 8 under a VDD strap and 14 under a VSS strap. Every cell kind sits under a strap of each net. The straps cross dr_xor2 at 7 different offsets, dr_and2 and dr_ao21 at 5, dr_chk2 at 3 and dr_pcdrv at 2, of 18, 12, 16, 9 and 6 site positions
   * - Signal wire length
     - 5,631 um (Metal2 to Metal5)
   * - Router
     - 3 optimisation iterations, 0 violations
   * - signoff's routed check
     - 8 of 8 items: every row cell as now drawn, LVS 324 devices match, the kit's KLayout DRC no violation (the ``signoff run`` of the same CI run)
   * - CPU time of ``make block``
     - 2.45 CPU-minutes: OpenROAD 138.6 s, streaming 4.1 s, the picture 3.8 s, both timing runs 0.4 s. The two Icarus runs of tests/test_block.py take about a second. The plan allows 6 CPU-minutes for both. For the earlier placement of commit 578d066, OpenROAD took 74.8 s in its CI run and 1.60 CPU-minutes for the whole ``make block`` in the review's run, so the figure moves by tens of seconds from run to run.

.. image:: block.png
   :alt: The routed slice: the double rows with the logic cells, taps and fill, the three TopMetal1 straps and the pins on the lower edge.

doc/block.png is copied from build/block/final.png by ``make views``; its text chunk says what wrote it.

Timing
------

The timing runs follow the recipe of doc/liberty.rst on final.v with final.spef, at typ_1p20V_25C and slow_1p08V_125C, with the kit's Liberty of the same corner: the clock on PC_IN, propagated through the dr_pcdrv; every data input arriving at PC's rise; every output captured at PC's fall; clear arcs enabled; inputs with 0.1 ns slews and 10 fF on every output. The high phase must cover the slowest evaluation path. The low phase must cover the largest PC width that OpenSTA requires, with the clock's skew, and the slowest precharge path, from PC's fall through a clear arc to a spacer setup at the next rise. The PC period is their sum.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slowest evaluation
     - PC width required
     - Slowest precharge path
     - PC period
   * - typ_1p20V_25C
     - 1.481 ns, p0_xor to DONE
     - 3.370 ns
     - 0.287 ns, to s2_xor/A_T
     - 4.851 ns
   * - slow_1p08V_125C
     - 2.396 ns, p0_xor to DONE
     - 5.619 ns
     - 0.467 ns, to s2_xor/A_T
     - 8.014 ns

These come from the timing runs of the same ``make block`` (build/block/sta_CORNER.log). The slowest evaluation runs from p0_xor's launch through the carry tree and the sums to the checker and DONE. The low phase is set by the PC width, dr_ao21's min_pulse_width_low with the clock's skew, and not by the precharge paths, whose spacer setups are mostly negative. The width covers the fall of an output loaded with 0.3 pF, and the block's outputs carry far less, so the period is pessimistic for this block; a width characterised at a smaller load would shorten it.

Icarus run
----------

tests/test_block.py simulates final.v with the project's and the kit's Verilog models under Icarus Verilog over all 512 words of A, B and the carry-in. Each word starts with a precharge of 10 ns with every input at the spacer, after which every output and DONE must be 0; then the word is applied, PC rises 2 ns later, and every pair, DONE and ERR are sampled 10 ns after PC's rise (second review, case S2). The sums and the carry-out must equal A + B + CI, DONE must be 1 and ERR 0. A word with the illegal code (1,1) on the carry-in must raise ERR, once as it comes and once with S0 forced valid, so that only the checker of the carries sees it. Then each checked pair (S0 to S3 and CO) is forced in turn to the illegal code and to the spacer on a valid word: ERR must rise and DONE must fall (review B1). The test fails on any wrong sum, missing DONE, false ERR, output left high by a precharge, or missed illegal code or spacer.

The project's models carry specify delays taken at one table point (doc/liberty.rst); the kit's sg13g2_and3_1 and sg13g2_or3_1 have none, so the run checks function first. A second run of the 512 words precharges for the typical PC width and samples at the typical evaluation time of the block's report (build/block/report.txt), and must pass too (review B4). It is no timing sign-off: the delays of the models are not the routed loads'.

In the CI run above both runs passed all 512 words and every forced code. Two planted faults patch a copy of the block script, and the Icarus run must fail on each. carry_rails_swapped patches a copy of the block script so that the dr_ao21 of c2 drives the two rails of c2 the wrong way round. The netlist and the layout change together, so LVS cannot tell; the fault is judged by the Icarus run alone, which must fail with wrong sums. In the ``signoff run`` of the same CI run the fault's copy failed it and printed wrong_sums. LVS was not run on the fault's copy. checker_merge_dropped merges ERR from err0, err0 and err2, so that the checker of S2 and S3 reaches no output; every sum stays right, and only the forced illegal codes on S2 and S3 show it (review B1).

