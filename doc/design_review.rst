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
     - The CI run on a clean clone (.ci/run) and the rebuilt check of ``signoff run``, which compares lef/, netlists/, lib/ and verilog/ with build/. The planted fault stale_liberty edits one committed Liberty value in a copy, and rebuilt must fail on it. That fault does not rerun make in the copy.
   * - R2
     - DR.D1 counted the precharge PMOS drains, which sat 0.72 to 1.20 um apart in the shared NWell band. Every clean cell failed the project's own check, and the planted spacing fault could not show.
     - blocks the hardening check
     - The true node's precharge PMOS is placed at Activ y = 2.06 to 2.56 um and the false node's at 5.00 to 5.50 um (esdualrail/template.py). DR.D1 still covers every diffusion.
     - The hardening check (esdualrail/hardening.py) in ``make hardening``, which is part of ``make all`` and fails the build on any violation. It passes on every domino cell, whose closest dynamic-node diffusions are the two precharge drains, 2.44 um apart. signoff refuses the hardening bench because its command reads the built GDS and not the netlist that signoff supplies, so the row hardening_violations stays on signoff/pending with a reason that starts with 'tool:'. The planted fault dynamic_nodes_too_close draws the false node's precharge PMOS 0.6 um nearer the VDD rail in a copy, 1.84 um from the true node's, and is judged by ``make hardening`` in that copy, which must fail and name the two nodes. tests/test_hardening.py runs the check on cases at 1.99 and 2.00 um.
   * - R3
     - A guard ring between the VSS tap and the NWell edge leaves gate room only from about y = 0.48 to 0.88 um (NW.f, pSD.j), so a 0.74 um tree NMOS cannot be one finger inside it.
     - blocks the layout
     - Tree devices inside a ring are single fingers of at most 0.40 um, with their poly contacts in the ring beside each strip. The placer divides the ring into slots of at most two gates, and the foot's fingers sit outside the rings. dr_and2 is 12 sites (43.5 um2), dr_xor2 18 sites (65.3 um2) and dr_ao21 16 sites (58.1 um2).
     - The drc and lvs checks of ``signoff run`` on every domino cell, and DR.G1 of the hardening check. The stretch area rows are printed as missed. tests/test_layout.py draws a three-gate and a four-gate tree from tests/cases and fails a tree device of 0.41 um.
   * - R4
     - The netlist writer and the layout source chose their series order independently. netgen does not permute series devices, so LVS failed on a correct cell.
     - costs a respin of every stacked cell
     - Each cell file lists its stacks in order from the dynamic node to the foot, with finger counts. The netlist writer and the layout source both read that order, and the schematic is still never derived from the layout.
     - The lvs check of ``signoff run`` on every cell. Two planted faults are caught by lvs: foot_contact_removed, and ao21_inputs_swapped, which patches the slot table of dr_ao21's layout source so that A1 sits where B1 was in both rings. The planted fault error_and_of_ors changes dr_chk2's cell file and layout source together, and lvs still passes on it, so the order that both read is shared.
   * - R5
     - The hand value for the precharge-evaluate period summed the PC-to-output delays and a pulse width. With a 50 percent duty cycle the period is about twice the evaluate ripple, so a bench that reported half the period would have agreed.
     - breaks a cross-check
     - The hand value is 2 times (stage 1's PC-to-output delay plus the data-arc delays of stages 2 to 4) from Liberty, within 30 percent.
     - The rate bench's pytest comparison at one corner. Not built yet.
   * - R6
     - signoff does not simulate PC's min_pulse_width for the domino cells, so nothing checked the value that Liberty states.
     - leaves a Liberty value unchecked
     - A bench runs each domino cell at the stated width, where it must work, and at 0.7 of it, where it must fail.
     - The pulse_width benches (benches/pulse_width.py, one for each domino cell) and the project's rows such as dr_and2_pulse_works and dr_and2_pulse_short_fails at both corners, which pass. The bench is a separate deck from the characteriser's and reads the value from each corner's library. At slow_1p08V_125C the cell still gives the right words at 0.7 of the width and fails only by the output rule of S3 (doc/liberty.rst).
   * - R7
     - The critical-charge hand check took the node capacitance from the extracted netlist, which holds wiring only, so it fell far below the simulated charge.
     - fails a correct study
     - C is measured in ngspice as the charge of a small voltage step on a floating dynamic node in the hold window.
     - tests/test_upsets_sim.py at typ_1p20V_25C on dr_and2's dyn_f, struck toward VSS in the hold window with A_T and B_T high. A 0.05 fC step in the study's own deck gives C = 4.79 fF, and a DC sweep of the output inverter puts X_F at VDD/2 at a dyn_f of 0.646 V, 0.596 V below the precharged 1.242 V. C times that swing is 2.86 fC, 11.4 percent under the geometric middle of the study's bracket of 3.13 to 3.32 fC. The limit is 15 percent. The hand value reads low because the node's capacitance grows toward the trip level as X_F starts to move. In a first version of the deck, whose first cycle started from the DC operating point, dyn_f was precharged to 1.217 V and the hand value came out 15.2 percent low. The deck now lets the word evaluate once before the first cycle.
   * - R8
     - A single legal expression over A and B served every domino cell, so signoff refused dr_ao21 (pins A1, A2 and B1) and its logic and arcs checks could not run.
     - blocks dr_ao21's checks
     - Each domino cell has a legal expression over its own pairs. dr_chk2 has none, because it must see the illegal code.
     - Each domino cell has its own legal expression in signoff/esdualrail.toml, dr_ao21's over A1, A2 and B1, and signoff's logic and arcs checks pass on dr_and2, dr_xor2 and dr_ao21 at both corners. dr_chk2 has no legal expression, so logic drives it through all 16 input states. The planted fault error_and_of_ors builds its error network as the AND of the per-pair ORs in both the cell file and the layout source, and the logic check catches it. tests/test_verilog.py drives dr_chk2's Verilog model through the 16 states.
   * - R9
     - With the carry-in tied inside the block, only 256 of the 512 words were reachable, one branch of the first dr_ao21 never conducted, and slices could not be chained.
     - costs later
     - The carry-in is a dual-rail port (CI_T, CI_F), and Icarus runs all 512 words.
     - The block's Icarus and ngspice runs. Not built yet.
   * - R10
     - Counted as first planned, the upset study came to about 10,500 ngspice runs (some 199 CPU-minutes), past signoff's 30-minute bench time-out on 2 cores.
     - blocks CI
     - Each case is struck once at 200 fC, and only unmasked cases are searched by geometric bisection in 7 steps. Several strikes share one transient, and the study is given 12 CPU-minutes.
     - The study prints its strike cycles and CPU-minutes (strike_cycles, cpu_minutes) at each corner and sets its bench time to 30 minutes. In the .ci/run of a clean clone of 8d9f7ce it took 12.60 CPU-minutes at typ_1p20V_25C and 8.15 at slow_1p08V_125C, over the budget that P3 raised to 16, because it now strikes every node in each word and window (U1). The row plan:budget:upsets in signoff/pending holds the excess.
   * - R11
     - The time budget overran its target with nothing set aside for setup and tests. Characterisation alone needed about 83 CPU-minutes, and smaller tables on 2-core machines would have broken the rebuilt check between machines.
     - blocks CI on 2 cores
     - The budget is kept in CPU-minutes with a total of 90. Table sizes are fixed in the source.
     - The table axes and the bisection step count are constants in esdualrail/characterise.py. The builder records its ngspice CPU time in build/lib/characterisation.txt: dr_and2 took 4.56 CPU-minutes at both corners in the run that wrote the committed libraries (doc/liberty.rst). The CI time of each landing is read from the CI log.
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

Second review
-------------

A second reading of the plan and the specification gave five more cases. Each was run as the shortest simulation that shows it, where the part exists. The figures name the bench of ``signoff run`` that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan's leakage check used a node behind two off transistors, but in evaluation the foot is on and the false node of dr_and2 leaks through A_F and B_F in parallel. Nothing stated how long PC may stay high.
     - leaves a limit unstated
     - The cells keep no keeper. With PC held high for 400 us and every input at the spacer, the false node settles at 0.80 V (typ_1p20V_25C) and 0.84 V (slow_1p08V_125C), where the precharge PMOS's own leakage holds it, and the outputs stay below 0.3 percent of VDD. The documents first stated a limit of 400 us of PC high and now withdraw it. With a following stage, a word held after a different word, typical devices at 125 C or device mismatch, scratch runs outside the repository lost a held word within 400 us, so README and doc/template.rst (Evaluation time) say to keep PC high only for the evaluation and to stop the clock with PC low. The fast corner needs the same bench when it is added.
     - The retention bench and the project's rows dr_and2_retention, dr_xor2_retention and dr_ao21_retention (outputs at most 10 percent of VDD) at both corners, with A_T high and every other input low (dr_ao21: A1_T and B1_F). They hold one input state of a lone cell with nominal devices, and no bench of the project holds a word with a following stage.
   * - S2
     - A receiver that captures the word on DONE's rise can take a valid but wrong word when a strike on the last pair's node shows the other code before the true rail arrives, with ERR still low.
     - passes a wrong word silently
     - One capture rule for the documents and the benches: both rails, DONE and ERR are sampled at the end of a fixed evaluation time that covers the slowest data and checker path, never on DONE's rise (README).
     - Not built yet. The block's ngspice run and the upset study must sample by this rule (signoff/pending).
   * - S3
     - A min_pulse_width taken from the dynamic nodes alone leaves a heavily loaded output high when PC rises, so the next stage evaluates on a stale rail.
     - breaks a Liberty constraint
     - The width is the time until both nodes are restored and both outputs are below 10 percent of VDD, at the largest load and the slowest PC slew, and the bench checks it with a following domino cell. The precharge_restore bench shows the gap on dr_and2 with 300 fF on each rail: the node is back at 90 percent of VDD 125 ps (typ) and 194 ps (slow) after PC falls, while X_T needs 1491 ps and 1920 ps to fall to 10 percent.
     - min_pulse_width_low is characterised by this rule with 0.3 pF on both outputs, the fastest and slowest PC slews and a following dr_and2 (doc/liberty.rst). The pulse_width bench checks the stated value at both corners. The precharge_restore bench still reports the two times.
   * - S4
     - A Metal1 rail fed at both ends droops by only a few mV for one precharge edge of 16 cells, so the droop row passes with no decap and nothing sizes the tile from the current peak.
     - leaves a cell unsized
     - The droop bench feeds the straps through a stated grid and package impedance, sizes the dr_decap tile from the measured current peak under that supply, and places at least one tile per dr_pcdrv group.
     - Not built yet (signoff/pending).
   * - S5
     - The energy rows divide the domino cell's energy per cycle by the kit cell's energy per transition, but a full cycle of a kit cell holds a rise and a fall, so a bench that takes both over one cycle halves every ratio.
     - halves a reported figure
     - The kit cell's full-cycle energy is divided by its two output transitions before the ratio is formed, and a test with known energies checks that factor.
     - The thesis bench (benches/thesis.py) and its tests test_kit_energy_is_half_its_cycle, test_known_ratios and test_switch_energies in tests/test_thesis.py, which fail for a divisor of 1 or 4.

Third reading of the plan
-------------------------

A third reading of the plan, after the first cells were characterised, gave five more cases (P1 to P5). Each was worked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Leakage stated for PC-high states takes a floating node's DC operating point. At slow_1p08V_125C the false node of dr_and2 floats to 0.84 V, where the output inverter draws 52 nA against 0.44 nA at the precharged level, and at typ_1p20V_25C the PC-high states gave 1.58 uW, so dr_and2's cell_leakage_power read 353,528 pW at typ against 15,336 pW at slow.
     - blocks CI
     - Leakage is stated for PC-low states only, where the precharge PMOS holds every dynamic node, and cell_leakage_power is their mean (esdualrail/characterise.py, leakage_states).
     - signoff's arcs check at both corners, which compares three stated states with the DC operating point; tests/test_leakage.py, which reads each cell's typ leakage below its slow leakage and checks dr_and2's PC-low states against the sum of the off devices' currents in a DC run of the schematic.
   * - P2
     - OpenSTA checks a width only at a clock end, and PC had combinational arcs to X_T and X_F, so a block whose PC low phase was 1.0 ns against dr_and2's 3.257 ns reported nothing. With those arcs every domino output was clock network, so max-capacitance checks vanished under an ideal clock and report_power booked all power as Clock.
     - a Liberty limit goes unchecked
     - PC reaches X_T and X_F through a rising_edge arc (evaluation) and a clear arc (the precharge fall), so the outputs are data. OpenSTA 3.1 also computes a Liberty width as 0 unless the pin clocks another check, so each data rail has a setup_rising check from PC on its fall: the rail must be back at the spacer before PC rises. The setup is characterised by bisection and checked by benches/spacer_setup.py. doc/liberty.rst gives the timing recipe.
     - tests/test_sta.py, a two-cell OpenSTA run on the built typical library that must report a 1.0 ns PC low phase and one 0.01 ns under the stated width, and must not report one at the stated width; signoff's logic, liberty and arcs checks with the edge arcs; the spacer_setup benches of ``signoff run``.
   * - P3
     - With four precharge and two spacer strike times and a following stage, the upset study grows to about 850 cases a corner and 25 to 50 CPU-minutes, past its budget of 12.
     - breaks the budget
     - Strike times of one node and word share one transient; only the hold window is searched at both corners; the other windows are classified at 200 fC and searched at two times only; the budget line is 16.
     - The study's own count, 2,187 strike cycles at typ_1p20V_25C and 1,473 at slow_1p08V_125C in the .ci/run of a clean clone of 8d9f7ce, with 20.75 CPU-minutes in all. The strikes of one cell and word at one charge share a transient, only the hold window is searched at the slow corner, and the solver runs at a relative tolerance of 2e-4 with a 400 ps largest step. On an earlier version of the study (487 cases a corner, before U1, U3 and U6), two scratch runs of all of it at typ_1p20V_25C, one at these settings and one at 1e-4, chgtol 1e-16 and 100 ps, put 213 of 230 searched brackets in the same place and the other 17 one bisection step apart. Those runs are not in the repository. tests/test_upsets_sim.py repeats the comparison on one node. The row plan:budget:upsets holds the excess over 16.
   * - P4
     - A router Via1 on the track next to a rail has its Metal2 landing 0.10 to 0.17 um from a strap's Metal2 landing on the rail, below the spacing, because a landing longer than 1 um takes the wide-metal spacing of 0.24 um. A pin whose only clear crossings lie on those tracks cannot be reached under a strap.
     - routed DRC fails for some placements
     - Pins offer their two clear crossings on Metal1 tracks 2 to 7 or 11 to 16, and the keep-out is the rail's half width plus 0.24 um (template rule T.R1, doc/template.rst).
     - T.R1 in ``make hardening`` on every cell and the drawers' own checks (esdualrail/access.py, tests/test_access.py). A scratch block passed signoff's routed check (rows V1 to V6 below); the block of doc/block.rst passes it with 22 row-cell instances under straps of both nets (.ci/run at 37784d1).
   * - P5
     - Dropping the kit's decap cells from the block's fill would hide a cell whose side-edge Metal1 breaks M1.b beside them.
     - costs a respin
     - None needed: signoff's abutment check already lays sg13g2_decap_4 beside every cell (L3), and the block's fill stays plain fill cells.
     - The abutment check of every ``signoff run``.

Later reviews
-------------

Work that changes the architecture gets the same kind of review, and its rows are added here.

A narrowed NWell band (withdrawn)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the first dr_and2 was drawn, the template was proposed with its NWell band narrowed to y = 2.44 to 5.12 um, so that the guard rings could hold 1.0 um tree fingers. The proposal was withdrawn, and the template keeps the kit's band.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With 1.0 um trees and PC held high at the spacer, the false node of dr_and2 settles at 0.41 V (typ) and 0.27 V (slow), and X_F passes 10 percent of VDD after about 101 us (typ) and 13 us (slow). With A_T high alone, a 1.0 um B_T pulls the true node to 0.57 V and X_T rises. Wide trees buy speed only by breaking retention.
     - blocks a requirement
     - The band change is withdrawn. Trees stay at 0.40 um, and the speed comes from a wider foot in fingers and an output inverter skewed toward its rising edge. The retention row is unchanged.
     - The retention bench (benches/retention.sp) with A_T high and every other input low, on every resized cell at both corners: rows dr_and2_retention and dr_xor2_retention of ``signoff run``.
   * - L2
     - The proposed PMOS band left 0.18 um of pSD beyond a gate (pSD.i asks 0.30) and a poly end 0.03 um from the ntap (Gat.d asks 0.07).
     - costs a respin
     - Withdrawn with L1. Any later band change has a largest PMOS finger of 0.55 um there.
     - Not applicable, because the band is unchanged.
   * - L3
     - Several kit cells reach further past their side edges than the three that the abutment check laid: NWell by 0.30 um (sg13g2_slgcp_1, sg13g2_dlhq_1) and 0.29 um (sg13g2_o21ai_1), and pSD by 0.16 to 0.30 um (sg13g2_decap_4, sg13g2_ebufn_2). A keep-out sized for 0.24 um passes the check and fails in a user's block.
     - costs later
     - The locked abutment list now holds these five kit cells as well.
     - The abutment check of every ``signoff run``, which lays all eight locked kit neighbours beside dr_and2, dr_xor2 and dr_tap and passes. The block's filler list must include sg13g2_decap_4 when the block is built.
   * - L4
     - A two-site cell with the narrowed band between two kit cells leaves a 0.48 um NWell notch (NW.b asks 0.62).
     - costs a respin of narrow cells
     - Withdrawn with L1. Any cell narrower than 4 sites keeps the kit's band.
     - The abutment check on dr_tap (3 sites, the kit's band), and on the narrow core cells when they are drawn.

General placer and resized cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The domino placer was made general (slots in the ring, Metal1 rows above it, a shared gate on one Metal2 column across the VDD rail), the foot's fingers were split between the halves with FOOT on one Metal2 column over the ring's right bar, the precharge PMOS was allowed below its 0.50 um band, and dr_and2 and the new dr_xor2 were resized (doc/template.rst). One reviewer with no part in this work read the requirements, the plan and the changed floorplan and worked the cases below with ngspice runs on the extracted cells and with the kit's DRC and LVS on twelve more cells that the placer drew, among them dr_ao21 in both series orders. It worked the state before and after the fixes of the same landing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A 0.30 um precharge PMOS leaks too little to hold the false node of dr_and2 while PC stays high. The node ends at 0.51 V and X_F at 98 percent of VDD after 400 us at slow_1p08V_125C (11 percent at typ_1p20V_25C), with every input at the spacer as well as with A_T high.
     - blocks a requirement
     - The precharge PMOS stays at 0.50 um in dr_and2 and dr_xor2 (0.03 percent at slow). The placer still accepts a narrower one, so every resized domino cell must join the retention bench.
     - The rows dr_and2_retention and dr_xor2_retention of ``signoff run`` at both corners, which failed at 97 percent in the run that showed the fault.
   * - M2
     - An inverter PMOS of 1.30 um leaves its gate 0.24 um inside the PMOS pSD band's edge at y = 3.60 um, where pSD.i asks 0.30 um, so the kit's DRC failed on every domino cell.
     - blocks sign-off
     - The inverter PMOS is 1.24 um, and the placer stops with a LayoutError for anything taller.
     - The drc and abutment checks of ``signoff run``, and test_inverter_pmos_past_the_psd_band_fails in tests/test_layout.py.
   * - M3
     - doc/template.rst gave the false node's retention voltage of the earlier cells (0.80 V at typ), not that of the resized ones.
     - documentation only
     - The section now quotes the run of this landing (0.838 V).
     - Not applicable.

The reviewer found sound: the split foot under DR.G1 and DR.D1, because FOOT is no dynamic node and is held at VSS while PC is high; the inverter's noise margin (its output reaches 10 percent of VDD at an input of 0.684 V typ and 0.617 V slow); start-up with PC high; charge sharing into dr_xor2's contacted inner nodes; and the stated min_pulse_width_low, which a rerun of the characteriser matched. It did not check the upset study, the fast corner, antenna rules, or whether the block's power grid can drop vias on the VDD rail where a gate, PC or FOOT crosses it on Metal2. The block must be checked for that.


dr_ao21, dr_chk2 and the static drawer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

dr_ao21 was added with a fixed slot table in its layout source, and dr_chk2 with a new static drawer (esdualrail/layouts/static.py) and a table of its gate columns and strips. One reviewer with no part in this work read the requirements, the plan and the uncommitted cells, and worked the cases below with ngspice on the extracted netlists, the kit's DRC and LVS through a scratch signoff configuration, and short Python probes. The reviewer did not read the characterisation of dr_chk2, which was still being written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - dr_chk2 raises ERR only at a higher rail voltage than a domino stage needs to read that rail as 1. With A_F at VDD, ERR crosses VDD/2 when A_T reaches 0.555 V (slow_1p08V_125C) or 0.613 V (typ_1p20V_25C), while a dr_and2 whose A_T is held at 0.50 V raises X_T within 3 ns at slow. A 2.7 fC strike on DYN_T of a dr_and2 that holds X = 0 leaves X_T at 0.505 V at slow. ERR of the checker on that pair stays at 8 uV, and a following dr_and2 ends with both outputs high. An upset study that reads only the struck cell's rails and its checker counts this as masked.
     - costs later
     - The upset study classifies each strike by the load stages that it already drives too, and counts a load that holds the illegal code with ERR low as an unflagged illegal. The datasheet states ERR's trip level. If such cases are found, the AOI22 of ERR is skewed toward its NMOS.
     - The upset study (esdualrail/upsets.py) reads every strike on the struck pair, a following copy of the cell and ERR, and counts a follower that holds (1, 1) at the capture with ERR low as an unflagged illegal. tests/test_upsets.py holds such a reading. The study finds these cases (doc/upsets.rst), so the stretch row unflagged_illegal is missed. The datasheet and the skewed AOI22 are not done yet.
   * - N2
     - The static drawer holds one gate per half whose columns drive a device in all four strips. A three-pair checker has no order of its six columns that gives one NMOS and one PMOS strip in a half, and a chainable checker with an input in one half only is refused.
     - costs later
     - A static cell holds one two-pair gate in each half. Wider checks are trees of dr_chk2 outputs merged by kit gates, as the plan already builds them (doc/template.rst).
     - Not applicable until a wider static cell is planned.
   * - N3
     - doc/template.rst said that A2 arrives last in a lookahead tree. At the first level A1 is P from dr_xor2 and A2 is G from dr_and2, so A1 arrives last there, and with A2_T at the node that arc is 3 percent slower (268 against 259 ps at slow, 167 against 162 ps at typ, 12 fF load).
     - documentation only
     - The section now says that A2_T at the node gains on the carry path above the first level and on the carry-in, and costs the first level's A1 arc about 3 percent.
     - Not applicable.

The reviewer found sound: dr_chk2's outputs in all 16 input states at slow_1p08V_125C on the extracted netlist; both planted faults (in a patched copy, error_and_of_ors left LVS passing and failed logic on ERR at both corners, and ao21_inputs_swapped failed LVS); the slot table against the search's choice; the LEF of both new cells against a rebuild; DR.D1 of 2.44 um on dr_ao21; dr_ao21's outputs for all 27 legal words at both corners; and its retention over all 27 words, at most 0.108 percent of VDD, with A1_T and B1_F the highest at typ and within 2 percent of the highest at slow. The reviewer did not run a router on the pins, the pulse-width bench of dr_ao21, or the thesis bench on the final dr_ao21.


Rail keep-out and poly crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every cell was redrawn so that a power grid's via stack may land anywhere on its rails: no Metal2 or Via1 within 0.46 um of a rail's centre (template rule T.R1), PC, FOOT and the gates of both trees crossing the VDD rail on GatPoly, two clear track crossings for every pin, and Via1 obstructions in the LEF (doc/template.rst, Power-grid vias). One reviewer with no part in this work read the requirements, the plan, the later review P1 to P5 and the two commits of the change (b78908d and db66249), and worked the cases below on a clean clone of db66249 with ``make all``, signoff, ngspice on the extracted netlists, OpenROAD blocks under the platform's unchanged grid and the kit's DRC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Pin access is proven on the template's tracks (Metal1 at y = 0.42 k, Metal2 at x = 0.24 + 0.48 k), while the platform's make_tracks.tcl puts Metal1 tracks at a 0.48 um pitch and Metal2 tracks at 0.42 um from the die's origin. The project's own router test routes one instance of each cell at one place, with no power grid. dr_chk2's A_F pin takes a Via1 only for centres in x = 0.675 to 0.765 um of the cell, which a 0.42 um track grid hits in about one placement of five, so the router must reach it off its tracks. It did in the reviewer's sweep (330 instances in 55 double rows under the unchanged grid, 660 nets, 0 violations, routed check passed), so the fault is that nothing of the project checks access under a strap at every placement.
     - costs later
     - The block states which track grid it uses, and its routed check covers cells at many site shifts under both strap nets.
     - The routed check of the block (doc/block.rst), on the platform's make_tracks.tcl grid: 22 row-cell instances under TopMetal1 straps, 8 under VDD and 14 under VSS, every kind under both nets, at 2 to 7 offsets a kind (.ci/run at 37784d1). That is many shifts, not every shift; the row plan:case:every_site_shift holds the rest open (review B3).
   * - V2
     - The documents said that the grid's via stack lands a Metal2 plate as wide as the rail, so that the wide-metal space applies. The DEF that pdngen writes for the platform's grid has a 1 by 5 array (``via1_2_2200_440_1_5_410_410``) with a Metal2 plate of 1.84 by 0.29 um, which is no wide metal and needs 0.355 um from the rail's centre. The 0.46 um keep-out holds it with 0.105 um to spare.
     - documentation only
     - doc/template.rst gives the measured plate and calls the rest margin. The keep-out stays as the plan defines it.
     - tests/test_access.py reads the VIAS section of such a DEF (tests/fixtures/pdngen_vias.txt) and checks every Metal1-to-Metal2 plate against the keep-out, with a rail-wide plate of 0.44 um that fits and one of 0.45 um that does not.
   * - V3
     - doc/template.rst gave the PC line as 3.44 um (26.5 squares, about 185 ohms). From the PC pin's poly contact to the farthest gate, the upper foot finger, it is 4.505 um (34.7 squares), 243 ohms typical and 362 ohms at the kit's high resistor corner and 125 C. With the upper precharge PMOS and one foot finger of dr_and2 behind 362 ohms, PC to X_F grew by 0.33 ps in evaluation and 0.68 ps in precharge at slow_1p08V_125C.
     - documentation only
     - doc/template.rst gives the resistance to the farthest gate and this run.
     - Not applicable.
   * - V4
     - The Taps row of doc/template.rst said the ntap strip is contacted on every Metal2 track. The gaps for the poly crossings leave, for example, no contact at x = 0.72 to 2.16 um in dr_chk2.
     - documentation only
     - The row now says every track outside the gaps.
     - Not applicable. The kit's DRC, with its latch-up rules, and DR.T1 pass on every cell.
   * - V5
     - doc/template.rst said that the hardening script also runs as a bench of ``signoff run`` and that the row hardening_violations holds its count at 0. signoff refuses that bench, so T.R1 is held only by ``make hardening`` in ``make all`` and by the planted fault.
     - documentation only
     - doc/template.rst and the bench's comment in signoff/esdualrail.toml say that ``make hardening`` gates the rules and that the row stands open with its 'tool:' reason.
     - ``make hardening`` in ``make all``, and the fault rail_metal2_crossing.
   * - V6
     - The first lines of tests/faults/rail_metal2_crossing.patch said that dr_chk2 gets back its Metal2 jumper. The patch draws a Metal2 strip with no Via1, which joins nothing.
     - documentation only
     - The patch's first lines call it a floating Metal2 strip where the jumper ran.
     - The fault still fails T.R1 with one violation.

The reviewer found sound: drc, abutment, lvs, lef and original on every cell; the retention row at slow (0.2 percent of VDD at most, the lowest dynamic node at 0.84 V after 400 us); the three pulse-width benches at both corners; all seven planted faults (foot_contact_removed leaves both foot drains floating, ao21_inputs_swapped fails LVS, rail_metal2_crossing passes ``make layout`` and fails T.R1 alone); the via stacks, whose Via1 cuts land only where a strap wholly crosses a rail, with cell Metal2 at 0.315 um from a plate passing the kit's DRC; the exclusion of Metal1 tracks 1, 8, 9 and 17, where a router via would come 0.13 to 0.175 um from a plate; router access of every input pin under a VSS and a VDD strap on both track grids; the FOOT link (330 ohms at slow adds 1.4 to 1.5 ps); charge sharing into dr_xor2's contacted inner nodes (DYN_T falls to 0.936 V at slow and X_T stays under 3 mV); input-to-input coupling (dr_xor2 A_T to B_F 0.355 fF, the worst pair dr_ao21 A1_T to B1_T at 0.426 fF, dr_chk2's pairs down from 1.07 to 0.28 fF); antenna ratios inside the cells (at most 9.7 for poly and 16.5 for Metal1 and Metal2 against the kit's 200) and the kit's antenna deck on the four logic cells; and the ntap pieces between gaps (the smallest 0.126 um2 against Act.d's 0.122). The reviewer did not rebuild the 17-site dr_xor2 of b78908d, run signoff's logic, liberty, arcs and rebuilt checks (it compared the rebuilt views byte for byte instead), run LVS of its 42-instance block, or check density, block-level antennas, the fast corner or the upset study.

Edge arcs and spacer setup
--------------------------

PC's arcs became a rising_edge and a clear arc, each data rail got a setup_rising check from PC on its fall (the spacer setup), leakage is stated for PC-low states only, and every pin got max_transition (doc/liberty.rst). One reviewer with no part in this work read the requirements, the plan, review rows P1 and P2 and commit afbce58, rebuilt the views in a clean clone of it (byte for byte the committed ones), and worked the cases below with ngspice on the extracted netlists, OpenSTA, Icarus Verilog and OpenROAD.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - OpenSTA's write_sdf on tests/cases/sta_two_cells.v gives PC to X_F two IOPATH entries: ``(IOPATH PC X_F () (0.122::0.122))`` from the clear arc and ``(IOPATH PC X_F (0.072::0.072))`` from the edge arc, whose one value covers both edges. Icarus annotated with it takes 0.072 ns from PC's fall to X_F's fall instead of 0.122 ns. With combinational arcs the entry was ``(0.072::0.072) (0.122::0.122)`` and Icarus took 0.122 ns.
     - costs later
     - Open. doc/liberty.rst tells users to annotate gate-level runs with the models' specify delays, which join both arcs of PC into one path, and not with OpenSTA's SDF.
     - Nothing runs yet; a test that writes the SDF, annotates it in Icarus and compares PC's fall delay with the clear arc's table would.
   * - E2
     - OpenROAD treats every domino cell as a register: in a placed chain of six domino cells and a dr_chk2 with PC from sg13g2_buf_4, ``all_registers`` lists the six cells, and clock_tree_synthesis reports 6 sinks on pc and inserts three sg13g2_buf_8 and a dummy load between the driver and the PC pins. ORFS runs CTS in every flow, so the plan's two dr_pcdrv on PC would not survive unchanged. With the combinational arcs of the parent commit, CTS built the same tree on PC and more trees on data nets.
     - costs later
     - The block's script (esdualrail/block.py) runs no clock tree synthesis, resizer or repair_timing, and the block's test checks which cell drives every PC pin. repair_timing's pin swaps in the same run exchanged rails of different pairs (dr_ao21 A1_T with A2_T, dr_chk2 B_T with B_F); the reviewer showed no wrong word from it, and the block's script should keep them off.
     - tests/test_block.py: every PC pin of the routed final.v hangs on a dr_pcdrv output, and no driver takes more than 16; in a case with a kit buffer between them the reader finds a PC net that no dr_pcdrv drives. A user's own flow that runs CTS is not covered; doc/block.rst says why the script runs none.
   * - E3
     - The leakage hand check accepted a library with dr_and2's leakage halved, because the off devices' sum is 0.77 to 0.80 of the stated value and the window was a factor of 2 either way. Its second run uses the same models and analysis as the builder, so it is a check of the builder's bookkeeping, not of the models.
     - the test claimed more than it checked
     - tests/test_leakage.py needs the off devices' sum between 0.6 and 1.0 of the stated value and the deck's supply within 10 percent of it, and checks that half and twice the stated value fail. doc/liberty.rst says what kind of check it is.
     - tests/test_leakage.py, with cases just past each limit.
   * - E4
     - doc/liberty.rst gave the typical setups from -0.14 ns; the library goes down to -0.165 ns (dr_xor2 B_T and B_F, dr_ao21 A1_T and A1_F, at 0.6408 ns).
     - documentation
     - Corrected.
     - None.

The reviewer found sound: the spacer setup of every rail of the three domino cells at both corners at PC slews from 0.0186 to 2.5074 ns and rail slews between the table points, with PC at the fastest slew the worst (at 20 ps past the stated setup, dr_xor2 at typ_1p20V_25C failed six cases with the fastest PC and none with slower ones); the wrong output's worst peak, 0.113 V against 0.12 V, with dr_xor2's old node falling mostly by charge sharing once the new word arrives; OpenSTA on the slow library and a four-stage chain with a 0.15 ns low phase, which reported the precharge paths and all four widths, and a required width of 0.00 once the setup groups were removed; Yosys and OpenROAD reading both libraries with no warning; the Verilog writer, whose swapped rise and fall fail five tests in tests/test_verilog.py (signoff's liberty and logic checks pass such a swap); and signoff's logic, liberty and arcs checks and the spec rows. The reviewer did not check drc, lvs, lef, rebuilt or the planted faults, run an ORFS flow or routing, OpenROAD's SDF with routed parasitics, the upset study's use of a drooped node, the fast corner or PC's high time.

Precharge driver and routed slice
---------------------------------

dr_pcdrv was added, drawn by the static drawer in the lower half only, and the 4-bit slice of doc/block.rst was placed and routed with OpenROAD (no clock tree or resizer), checked by signoff's routed check, simulated over all 512 words in Icarus and timed in OpenSTA. One reviewer with no part in this work read the requirements, the plan and commit 578d066, ran ``make all`` in a clean clone of it (the rebuilt views byte for byte the committed ones), and worked the cases below with Icarus on patched copies of the netlist, ngspice on the extracted cells, OpenROAD and signoff's routed check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The Icarus run did not test the checker tree: with error_merge fed err0 twice (err1, the checker of S2 and S3, left out), and with four more checker faults made by editing final.v, the run passed with no wrong sum, missing DONE or false ERR. The one illegal word, on the carry-in, also made S0 illegal, so ERR rose through the first checker whatever the others did.
     - the test claimed more than it checked, on the product's purpose
     - The run forces each checked pair to the illegal code and to the spacer on a valid word, and the illegal carry-in once with S0 forced valid; ERR must rise and DONE fall. A planted fault, checker_merge_dropped, drops err1 from the merge.
     - tests/test_block.py and the fault checker_merge_dropped. On the two mutants tried after the fix (err1 and done2 left out of their merges), the run reported illegal_missed 2 and spacer_missed 1.
   * - B2
     - The fault carry_rails_swapped was judged by the word "wrong_sums", which the failing test prints for any failure: a copy with done_merge reading err2 failed with wrong_sums 0 and missing_done 512 and would have passed for the fault.
     - a planted fault could pass for the wrong reason
     - The fault is judged by "wrong word", which the bench prints only for a wrong sum.
     - the faults check of ``signoff run``
   * - B3
     - V1 did not hold: in the block of 578d066, dr_pcdrv sat under VSS straps only, s2_xor and s3_xor under no strap, and the strap offsets covered 1 to 5 of the 7 phases in which the platform's 0.42 um Metal2 tracks meet the 0.48 um sites. The commit had dropped the row plan:case:rail_via_clearance. The reviewer's sweep blocks (dr_pcdrv at 10 shifts and dr_chk2 at 13, under all three straps of both nets) routed with 0 violations and passed the routed check.
     - costs later
     - The script places the kinds in turn and the instances of a kind under VDD and VSS by turns, so every kind sits under both nets; doc/block.rst names the platform's track grid. The shifts that the block leaves out stay open in the row plan:case:every_site_shift.
     - the routed check of the block; the row plan:case:every_site_shift
   * - B4
     - The Icarus run samples 10 ns after PC rises and precharges for 10 ns, against a typical evaluation of 1.51 ns and a width of 3.37 ns, and the kit's gates have zero delay in their models; the reviewer's runs passed at a 1.6 ns sample and failed at 1.3 ns (missing DONE) and 1.1 ns (wrong sums), so a path about 8 ns slower would have passed.
     - the stated period was never simulated
     - A second run of the 512 words precharges for the typical width and samples at the typical evaluation time of the block's report. doc/block.rst says that the kit's gates run with zero delay and that the run is no timing sign-off.
     - tests/test_block.py
   * - B5
     - PC's Liberty capacitance is taken with the inputs at the spacer. With a word waiting at the inputs, the extracted dr_pcdrv driving 16 extracted dr_ao21 and 30 fF gave a rising PC slew of 425 ps at typ_1p20V_25C and 634 ps at slow_1p08V_125C, against 378 and 567 ps from Liberty; it adds 4 to 10 ps to PC to X_T.
     - a stated figure is 12 percent low
     - Open. README quotes both figures. PC's capacitance with a word waiting is not stated yet.
     - Nothing yet; a comparison of that deck with Liberty at one point would.
   * - B6
     - Bookkeeping: the committed block report was older than the script, doc/block.rst promised figures it did not give, doc/liberty.rst repeated a sentence, plan:budget:characterisation still said "before dr_pcdrv is added", and the statement of work puts committed routed results out of scope.
     - documentation
     - The block report is no longer committed and doc/block.rst gives the figures of one named run; the sentence and the row are mended. The picture of the block stays, because the block's issue asks for it.
     - none

The reviewer found sound: the Sklansky netlist, read in full, and all 512 words in Icarus; rail swaps at the drivers of g21, p21, c1 and g3, which failed with 448, 160, 512 and 384 wrong sums; signoff's routed check (8 of 8, LVS 324 devices, no DRC violation) and drc, abutment, lvs, lef, original, logic, liberty and arcs with dr_pcdrv, and T.R1 and DR.T1 on it; every PC pin on pc0 or pc1, nine each, with no clock tree or resizer; the timing method (94 endpoints: 12 outputs, 46 internal spacer setups and 36 input setups, with the driver's 0.23 ns latency, the kit gates and the clear arcs present and nothing counted twice); min_pulse_width_low characterised at PC slews up to 2.5074 ns, beyond dr_pcdrv's 0.634 ns; and ``make block`` at 1.60 CPU-minutes on an idle machine with the Icarus run at 1.8 CPU-seconds. The reviewer did not simulate a domino cell at its stated width with PC from dr_pcdrv, model the PC wire as distributed RC, run the whole ``signoff run`` or LVS on a planted fault's block, or check density, antennas, the fast corner or E1, and the slow timing run uses the SPEF of the platform's one typical RC model.

The upset study
~~~~~~~~~~~~~~~

The upset study of doc/upsets.rst was added as the bench seu (benches/seu.py and esdualrail/upsets.py). One reviewer with no part in this work read the requirements, the plan's section on upsets, review rows R7, R10, P3 and N1 and the uncommitted study, read a full run of it at both corners, and worked the cases below with single-case runs of the study's own code at both corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Struck only away from its level, a node with one diffusion that sits at the supply of that diffusion was never struck: the foot of every logic cell in no word or window, mid_t of dr_and2 and each mid node of dr_xor2 in one word only. Such a node pulled past its supply turns on the tree devices whose source it is. At slow_1p08V_125C, the foot of dr_xor2 struck toward VSS at the precharge time -0.3 ns with 200 fC left an unflagged illegal code, and the foot of dr_ao21 at -0.1 ns and its mid_f at four strike times gave the other valid word.
     - blocks a requirement
     - Every node is struck once in each word and window: away from its level where it has the diffusion for that, and otherwise in the sense of the one diffusion it has. The cases rise from 487 to 852 a corner.
     - tests/test_upsets.py (the polarity rule); the full study of ``signoff run``, whose misses now hold the foot and inner-node cases.
   * - U2
     - The reading at a fixed capture, 2.0 ns after the hold strike, hides a partial rail that the follower takes up later. At slow_1p08V_125C, 2.62 fC on dyn_t of dr_and2 with the word 0 is masked at the study's capture but leaves an unflagged illegal code with PC high for 6 ns, and 2.40 fC does so with PC high for 40 ns.
     - breaks a figure
     - The study keeps its capture time, which is longer than the block's own evaluation at both corners. doc/upsets.rst says that its figures hold for that capture time only and that a longer evaluation turns smaller charges into illegal codes.
     - tests/test_upsets_sim.py, test_masked_charge_stays_masked_in_a_longer_evaluation, which fails and is listed in tests/misses.txt.
   * - U3
     - The warm-up before the first cycle was a 1.0 ns evaluation, shorter than a study cycle, so an inner node isolated during precharge started the first cycle at another level (mid_t of dr_and2 at 0.316 V against 0.348 V). At typ_1p20V_25C, 3.527 fC on dyn_t of dr_and2 with A_T and B_F high read illegal flagged alone and illegal unflagged as the second case of a transient.
     - breaks a figure
     - The transient begins with a whole unstruck cycle like the first struck one. doc/upsets.rst says that a strike can still leave an inner node at another level for the next cycle.
     - The full study of ``signoff run``; tests/test_upsets_sim.py runs single cases in the first cycle.
   * - U4
     - The full run took 18.0 CPU-minutes at both corners against the plan's 16, and nothing recorded the excess.
     - costs later
     - The row plan:budget:upsets in signoff/pending gives the cost of the last clean-clone run.
     - signoff/pending
   * - U5
     - Only dr_and2 was compared with the netlist that signoff supplies. A copy of build/extracted/dr_xor2.spice with one device widened passed unseen.
     - costs later
     - The bench extracts dr_and2, dr_xor2, dr_ao21 and dr_chk2 from the built GDS itself, with ``signoff extract`` on one core into its own run folder, and its dr_and2 must equal the netlist that signoff supplies. A first fix required each netlist in build/extracted to be newer than its GDS; it did not catch the failing case, because an edited copy is newer than its GDS.
     - tests/test_upsets.py, test_extract and test_extract_fails; the study of ``signoff run``.
   * - U6
     - The inputs of the precharge and spacer windows arrived at +1.2 ns, not at the latest time that the evaluation allows. With them at +2.2 ns the unstruck cycle still read right at both corners, and the least charge that gave a wrong word at spacer +0.2 ns on dyn_t of dr_and2 fell from 3.53 to 2.95 fC at slow_1p08V_125C.
     - documentation only
     - The inputs now arrive at +2.0 ns, 0.8 ns before the capture, and doc/upsets.rst says so.
     - The unstruck cycles of every study run, which must read the right word.

The reviewer found sound: the strike source's sense and shape; the time marks at each strike's start and 0.1 ns later; the load (the follower repeating the first pair, three more Liberty inputs on each rail, dr_chk2 with its other pair at a valid 1, the kit gate's input on DONE and ERR); the wrong-word reading, with no false wrong found and the single-rail case giving one; the search (200 fC and 7 steps, brackets in order) and the figures' definitions against the limits file; that no miss line can be read as a figure; that a failed simulation, a run that stops before the last capture, a missing netlist or a missing Liberty fails the bench; and the cost counting, with ngspice's CPU time agreeing with the reaped children's. The reviewer did not read tests/test_upsets.py, run either pytest file or ``make test``, check the strike's charge at the study's step beyond the project's tests, or check the checker in the precharge and spacer windows or the fast corner.
