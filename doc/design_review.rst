Design review
=============

Before any design work, reviewers with no part in the plan worked concrete cases through it and reported only the faults they could show, each with its failing case.
The architecture was then fixed for every finding in the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The build copied its views over the committed ones before signoff ran, so the ``[[rebuilt]]`` check compared a file with itself and a stale view passed. A fresh clone had nothing built, because ``make test`` did not depend on the build.
     - blocks a requirement
     - ``make test`` depends on the build, and every make target writes only under build/. ``make views`` copies to the committed paths and CI never runs it. The ``[[rebuilt]]`` entries pair each committed view with its build/ copy.
     - The CI run on a clean clone (.ci/run) and the rebuilt check of ``signoff run``, which compares lef/ and netlists/ with build/. The test that edits a committed Liberty value in a copy is not built yet, because Liberty comes in a later issue.
   * - R2
     - DR.D1 counted the precharge PMOS drains, which sat 0.72 to 1.20 um apart in the shared NWell band. Every clean cell failed the project's own check, and the planted spacing fault could not show.
     - blocks the hardening check
     - The true node's precharge PMOS is placed at Activ y = 2.06 to 2.56 um and the false node's at 5.00 to 5.50 um (esdualrail/template.py). DR.D1 still covers every diffusion.
     - The hardening check passing on clean cells and failing on the planted spacing fault. Neither is built yet, because the hardening script does not exist yet.
   * - R3
     - A guard ring between the VSS tap and the NWell edge leaves gate room only from about y = 0.48 to 0.88 um (NW.f, pSD.j), so a 0.74 um tree NMOS cannot be one finger inside it.
     - blocks the layout
     - Tree and foot devices inside a ring are fingers of at most 0.40 um, with their poly contacts inside the ring. dr_and2 grows to about 9 sites (32.7 um2).
     - The kit's DRC in ``signoff run`` (drc check) on dr_and2. The area row is a stretch row of 27.2 um2, and its result is printed. The hardening check on the ring is not built yet.
   * - R4
     - The netlist writer and the layout source chose their series order independently. netgen does not permute series devices, so LVS failed on a correct cell.
     - costs a respin of every stacked cell
     - Each cell file lists its stacks in order from the dynamic node to the foot, with finger counts. The netlist writer and the layout source both read that order, and the schematic is still never derived from the layout.
     - The lvs check of ``signoff run`` on dr_and2. The planted input-swap fault on dr_ao21 is not built yet.
   * - R5
     - The hand value for the precharge-evaluate period summed the PC-to-output delays and a pulse width. With a 50 percent duty cycle the period is about twice the evaluate ripple, so a bench that reported half the period would have agreed.
     - breaks a cross-check
     - The hand value is 2 times (stage 1's PC-to-output delay plus the data-arc delays of stages 2 to 4) from Liberty, within 30 percent.
     - The rate bench's pytest comparison at one corner. Not built yet.
   * - R6
     - signoff does not simulate PC's min_pulse_width for the domino cells, so nothing checked the value that Liberty states.
     - leaves a Liberty value unchecked
     - A bench runs each domino cell at the stated width, where it must work, and at 0.7 of it, where it must fail.
     - The pulse-width bench at both corners. Not built yet.
   * - R7
     - The critical-charge hand check took the node capacitance from the extracted netlist, which holds wiring only, so it fell far below the simulated charge.
     - fails a correct study
     - C is measured in ngspice as the charge of a small voltage step on a floating dynamic node in the hold window.
     - The upset study's pytest comparison at one node. Not built yet.
   * - R8
     - A single legal expression over A and B served every domino cell, so signoff refused dr_ao21 (pins A1, A2 and B1) and its logic and arcs checks could not run.
     - blocks dr_ao21's checks
     - Each domino cell has a legal expression over its own pairs. dr_chk2 has none, because it must see the illegal code.
     - signoff's logic and arcs checks on dr_ao21. The expressions come with the Verilog models and Liberty in a later issue, so this is not built yet.
   * - R9
     - With the carry-in tied inside the block, only 256 of the 512 words were reachable, one branch of the first dr_ao21 never conducted, and slices could not be chained.
     - costs later
     - The carry-in is a dual-rail port (CI_T, CI_F), and Icarus runs all 512 words.
     - The block's Icarus and ngspice runs. Not built yet.
   * - R10
     - Counted as first planned, the upset study came to about 10,500 ngspice runs (some 199 CPU-minutes), past signoff's 30-minute bench time-out on 2 cores.
     - blocks CI
     - Each case is struck once at 200 fC, and only unmasked cases are searched by geometric bisection in 7 steps. Several strikes share one transient, and the study is given 12 CPU-minutes.
     - The study's run time in its own report, within budget. Not built yet.
   * - R11
     - The time budget overran its target with nothing set aside for setup and tests. Characterisation alone needed about 83 CPU-minutes, and smaller tables on 2-core machines would have broken the rebuilt check between machines.
     - blocks CI on 2 cores
     - The budget is kept in CPU-minutes with a total of 90. Table sizes are fixed in the source.
     - Characterisation is not built yet. The CI time of each landing is read from the CI log, and no measurement is recorded yet.
   * - R12
     - A decap that alone holds one precharge edge of 16 cells within 5 percent needs about 2.4 pF (some 870 um2), more than the cells it serves, and the block had only one.
     - costs a lot later
     - dr_decap is a fixed tile. A droop bench models a Metal1 rail segment between two grid straps, and the block and datasheet use the number of tiles per dr_pcdrv group that it finds.
     - The decap bench at both corners. Not built yet.
   * - R13
     - The noise sweep rose in 10 mV steps with no step limit (about 750 runs) and never ended at a frequency that showed no error below VDD.
     - breaks the step-count rule
     - Bisection over 0 to VDD in 7 steps. A frequency with no error up to VDD is printed with VDD as its value.
     - The noise bench's pytest case with no error below VDD. Not built yet.

Later reviews
-------------

If your work changes the architecture, it gets the same kind of review, and its rows are added here.
