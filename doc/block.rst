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
#. Each logic row cell in turn is fixed under a TopMetal1 strap of either net in a free double row, each further instance of a cell kind with the strap three sites further along the cell, so that the routed check sees the grid's via stacks over many places of every cell (review V1). Cells that find no free place are left to the placer.
#. Global placement at a density of 0.5, detailed placement and check_placement; the kit's plain fill cells (sg13g2_fill_1, 2, 4 and 8) and check_placement again.
#. Global routing and detailed routing on Metal2 to Metal5, with a fixed seed.
#. final.odb, final.def and final.v, then parasitics with the platform's rcx_patterns.rules (final.spef), after the database and DEF are written.
#. KLayout's def2stream.py streams final.gds with a technology file that names every LEF by its absolute path, and render.py draws final.png.

The script runs no clock tree synthesis, resizer or repair_timing. OpenROAD takes the domino cells for registers, because PC reaches their outputs on edge arcs, and a clock tree on PC would stand between the dr_pcdrv and the PC pins (review E2). tests/test_block.py checks in final.v that every PC pin hangs on a dr_pcdrv output and that neither driver takes more than 16.

signoff's routed check reads final.odb and final.gds ([routed] in signoff/esdualrail.toml): the block uses every row cell as now drawn, and passes the kit's DRC and LVS.

Figures
-------

The figures of the routed block are added from the make all of a clean-clone CI run of this change.

.. image:: block.png
   :alt: The routed slice: the double rows with the logic cells, taps and fill, the three TopMetal1 straps and the pins on the lower edge.

doc/block.png and doc/block_report.txt are copied from build/block/ by ``make views``; the picture's text chunk and the report's first line say what wrote them.

Timing
------

The timing runs follow the recipe of doc/liberty.rst on final.v with final.spef, at typ_1p20V_25C and slow_1p08V_125C, with the kit's Liberty of the same corner: the clock on PC_IN, propagated through the dr_pcdrv; every data input arriving at PC's rise; every output captured at PC's fall; clear arcs enabled; inputs with 0.1 ns slews and 10 fF on every output. The high phase must cover the slowest evaluation path. The low phase must cover the largest PC width that OpenSTA requires, with the clock's skew, and the slowest precharge path, from PC's fall through a clear arc to a spacer setup at the next rise. The PC period is their sum.

The timing figures are added from the same run.

Icarus run
----------

tests/test_block.py simulates final.v with the project's and the kit's Verilog models under Icarus Verilog (with their specify delays) over all 512 words of A, B and the carry-in. Each word starts with a precharge of 10 ns with every input at the spacer, after which every output and DONE must be 0; then the word is applied, PC rises 2 ns later, and every pair, DONE and ERR are sampled 10 ns after PC's rise (second review, case S2). The sums and the carry-out must equal A + B + CI, DONE must be 1 and ERR 0. A last word with the illegal code (1,1) on the carry-in must raise ERR. The test fails on any wrong sum, missing DONE, false ERR, output left high by a precharge, or an unflagged illegal carry-in.

The planted fault carry_rails_swapped patches a copy of the block script so that the dr_ao21 of c2 drives the two rails of c2 the wrong way round. The netlist and the layout change together, so LVS passes, and the Icarus run must fail with wrong sums.

