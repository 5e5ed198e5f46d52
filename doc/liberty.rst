Liberty and Verilog views
=========================

Every cell with a function is characterised with the project's own ngspice runs on the netlist that ``signoff extract`` writes (build/extracted/NAME.spice), at each corner of the locked limits, with the same model sections that signoff loads there. ``make liberty`` writes one library for each corner, and ``make verilog`` adds the specify block to each Verilog model. ``make views`` copies both over the committed views in lib/ and verilog/.

.. list-table::
   :header-rows: 1

   * - Corner
     - Library
     - Models
   * - typ_1p20V_25C
     - lib/esdualrail_typ_1p20V_25C.lib
     - mos_tt, res_typ, cap_typ, 1.2 V, 25 C
   * - slow_1p08V_125C
     - lib/esdualrail_slow_1p08V_125C.lib
     - mos_ss, res_wcs, cap_wcs, 1.08 V, 125 C

Units and thresholds are the kit's (1 ns, 1 pF, 1 pW, delays at 50 percent, slews from 20 to 80 percent), so that OpenSTA can time esdualrail and sg13g2_stdcell cells in one design. Input edges are straight ramps.

Tables
------

Every table is 5 by 5, with input slews of 0.0186, 0.174, 0.6408, 1.263 and 2.5074 ns and loads of 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF. These are points of the kit's own index, so the tables span the kit's range. They are fixed in esdualrail/characterise.py and never depend on the machine. Both outputs carry the table's load in every run, and max_capacitance is 0.3 pF.

Arcs
----

PC is the clock pin (clock : true). It launches each output on two edge arcs, and each data rail reaches the output it can raise on a combinational arc:

.. list-table::
   :header-rows: 1

   * - Arc
     - timing_type
     - Tables
     - Event
   * - PC to X_T, PC to X_F
     - rising_edge
     - cell_rise, rise_transition
     - evaluation with the inputs already valid
   * - PC to X_T, PC to X_F
     - clear (positive_unate)
     - cell_fall, fall_transition
     - precharge: PC's fall clears the output
   * - each data rail to the output it can raise
     - combinational (positive_unate)
     - cell_rise, rise_transition
     - the last input rail arrives while PC is high
   * - PC to each data rail
     - setup_rising
     - fall_constraint
     - the rail must be back at the spacer this long before PC rises (see Spacer setup)

With edge arcs PC is a clock end in OpenSTA, so a timing run checks PC's min_pulse_width_low, and the outputs are data rather than clock network. A data rail never makes an output fall, because inputs only rise while PC is high, so data arcs have no fall tables. The Liberty functions stay PC & f and PC & !f (for dr_and2, X_T = PC & A_T & B_T and X_F = PC & (A_F | B_F)). signoff's logic, liberty and arcs checks pass with these arcs at both corners.

Each arc is run in every legal side state that its function allows, and the table holds the slowest side state's delay and the largest output slew of those states. For dr_and2 the clock arc to X_F has five side states, and the arcs from A_F and B_F have two each. In a run, PC rises with the inputs already set for a clock arc. For a data arc, PC rises first (50 ps slew) and the rail arrives 1 ns later. The other inputs return to the spacer during the next precharge.

Every input and output pin has max_transition 2.5074 ns, the largest slew of the tables, and so has the library's default_max_transition, so that OpenSTA flags a slew beyond the tables. The kit states the same value on every pin.

Static cells
------------

dr_chk2 and dr_pcdrv have no clock and follow their inputs at all times. dr_pcdrv's A is a single rail (INPUTS in its cell file), with one arc to X and two leakage states. Each input rail has a positive-unate combinational arc to DONE and to ERR, with cell_rise, rise_transition, cell_fall and fall_transition tables. An arc is run in every side state, illegal codes included, in which the output follows the rail (DONE from A_T, for example, only with A_F low and pair B not at the spacer). One run for each rail and slew ramps the rail up and down once in each of its six side states in turn, 12 ns apart where an output switches. The table holds the slowest side state's delay and that same state's slew. An output that must hold its level and crosses half the supply stops the build.

These runs use trapezoidal integration, which takes about a fifth fewer steps than the domino runs' gear method. Its current rings after each ramp, so each window ends on a source corner 0.3 ns before the next edge, where ngspice takes a backward Euler step and the standing current is read clean. Against a run with tight tolerances, delays agreed within 0.2 percent, slews within 1.9 percent and energies within 3 percent (a scratch comparison by the helper that wrote the runs, on the schematic at typ_1p20V_25C).

tests/test_characterise.py compares the table's DONE delay from A_T at one grid point with a separate hand-written deck (tests/cases/chk2_done_delay.sp) that runs the three side states and takes the slowest, within 3 percent. Rise and fall differ by about 12 percent there, so a swapped edge fails as well as a factor of 2.

Power, capacitance and leakage
------------------------------

Energy is taken from the cell's own VDD source in each run, less the standing current at the end of the window.

* The output's internal power from PC is the evaluation energy less the load's C V squared (rise_power) and the precharge energy (fall_power), averaged over the side states. Their sum is what the supply gives over a whole cycle less C V squared, which is the definition that signoff's arcs check uses.
* A data arc's rise_power is its evaluation energy less C V squared.
* PC's own internal power is the energy of a clock cycle with every input at the spacer, so that no output switches.
* Pin capacitance is the charge that the input's source delivers over the swing, averaged over the pin's rising and falling edges in every run, at the fastest slew and the lightest load.
* Leakage is the supply power of a DC operating point in each legal word of a domino cell with PC low (each pair at the spacer, 0 or 1; 9 states for dr_and2), and in all 16 input states of dr_chk2. cell_leakage_power is their mean.
* A static arc's rise_power is the energy while the output rises less C V squared, and its fall_power the energy while it falls, averaged over the side states.

Leakage is stated for PC-low states only (review P1). With PC low the precharge PMOS holds every dynamic node, and the DC operating point is the state the cell really holds. With PC high a node that no input pulls down floats, and its DC operating point is a drifted level: the node settles near 0.8 V (as the retention bench also shows) and the output inverter then draws about 2 uA (2.4 uW at typ_1p20V_25C). Before this change those states made dr_and2's cell_leakage_power 353,528 pW at typ_1p20V_25C against 15,336 pW at slow_1p08V_125C. With PC-low states only it is 176.1 pW at typ and 1,201.5 pW at slow, and dr_xor2 and dr_ao21 are alike (169.7 and 1,163.6 pW, 174.1 and 1,189.8 pW), in the libraries committed at afbce58, which the ``make all`` of .ci/run on a clean clone of that commit rebuilt unchanged (signoff's rebuilt check). If you stop the clock for long, stop it with PC low.

tests/test_leakage.py checks that each cell's typ leakage is below its slow leakage, that a domino cell states only PC-low states and that cell_leakage_power is their mean. It also compares dr_and2's nine PC-low states at typ_1p20V_25C with a second simulation of another kind: a DC operating point of the schematic, in which the currents of the off devices that join a rail (the foot NMOS and the two output PMOS) are summed. The sum is 0.77 to 0.80 of the Liberty value; the rest is gate leakage of devices that are on, mostly the precharge PMOS and the output NMOS (a helper's run of the test on the library above). The test needs the sum between 0.6 and 1.0 of the stated value and the same deck's supply within 10 percent of it, and it checks that half or twice the stated value would fail. The deck's supply agreed with the library within 3 percent (164.9 against 160.2 pW in the spacer state). Both runs use the same models and the same kind of analysis, so the test catches a wrong sum, sign or state in the builder rather than a wrong model.

Precharge pulse width
---------------------

PC carries min_pulse_width_low, the shortest low pulse after which the cell has restored itself for the next word. A pulse of width W (PC's 50 percent fall to its 50 percent rise) works when all of these hold:

* at PC's rise, both dynamic nodes are at least 0.9 VDD and both outputs at most 0.1 VDD,
* at the end of the next evaluation, the cell and a second dr_and2 driven by it show the next word, with the right rail at least 0.9 VDD and the other at most 0.1 VDD,
* the wrong rail of either cell stays below 0.5 VDD after PC's rise.

The outputs carry 0.3 pF and the following cell, PC has the fastest and the slowest table slew, and both word orders (1 then 0, 0 then 1) are run. The width is found by bisection between 0 and 8 ns in 10 steps (about 8 ps), after a first run at 8 ns that must work. The stated value is the working end of the last bracket plus 5 percent, rounded up to 1 ps, so that a rerun of the same definition in another deck still works.

signoff does not simulate min_pulse_width_low, with the edge arcs either: its arcs check notes "entry types that are not simulated: min_pulse_width". Written as a min_pulse_width timing group instead, the width is noted "not simulated, since no allowed input sequence shows them: dr_and2 pulse/PC-PC/fall": signoff holds the word across the pulse, and a short precharge shows only when the word changes (a trial of both forms with signoff's arcs check on libraries rewritten by hand from the built ones). The project's pulse_width benches (benches/pulse_width.py, once for each domino cell) therefore stay. They read the stated value from each corner's library and run their own deck with it and with 0.7 of it, and the rows dr_and2_pulse_works, dr_and2_pulse_short_fails and the same rows of dr_xor2 and dr_ao21 need the first to work and the second to fail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - min_pulse_width_low
     - Output at PC's rise, stated width
     - Output at PC's rise, 0.7 of it
     - Words right at 0.7 of it
   * - dr_and2
     - typ_1p20V_25C
     - 3.257 ns
     - 0.092 V
     - 0.366 V
     - yes
   * - dr_and2
     - slow_1p08V_125C
     - 5.472 ns
     - 0.083 V
     - 0.320 V
     - yes
   * - dr_xor2
     - typ_1p20V_25C
     - 3.364 ns
     - 0.091 V
     - 0.373 V
     - yes
   * - dr_xor2
     - slow_1p08V_125C
     - 5.603 ns
     - 0.082 V
     - 0.324 V
     - yes
   * - dr_ao21
     - typ_1p20V_25C
     - 3.380 ns
     - 0.089 V
     - 0.370 V
     - yes
   * - dr_ao21
     - slow_1p08V_125C
     - 5.620 ns
     - 0.081 V
     - 0.323 V
     - yes

These figures come from the pulse_width, pulse_width_xor2 and pulse_width_ao21 benches in the ``signoff run`` of .ci/run on a clean clone of commit db66249 (build/signoff/esdualrail/spec/BENCH/CORNER/command.log), the cells that keep their Metal2 off the rails. The heavily loaded output's fall sets the width at both corners, as the second review (case S3) expected. The resized cells pull that output down with a 0.40 um NMOS instead of 0.70 um, so the widths grew from the 2.224 ns and 3.306 ns of the first dr_and2. At 0.7 of the width every cell still gives the right words, because an output at 0.37 V stays below the following cell's threshold, so the stated width is set by the 0.1 VDD output rule rather than by a wrong word.

Spacer setup
------------

Each data rail of a domino cell has a setup_rising check from PC with a fall_constraint: the time by which the rail's return to the spacer (its 50 percent fall) must come before PC's 50 percent rise. A rail that is still high when PC rises lets the old word's tree discharge its node, and the old word's output rises in the new evaluation. The check is real for a chain on one PC, where the previous cell's outputs fall on its clear arc during the precharge. It also gives OpenSTA what it needs to take PC's width: OpenSTA 3.1 computes a Liberty width as 0 unless the pin also clocks another check (a trial on the two-cell netlist of tests/test_sta.py reported "0.00 required pulse width (low)" with edge arcs alone, and 3.26 with the setup arcs).

The search (esdualrail/characterise.py, spacer_setup) runs every rail in every full word in which it is high and the outputs change when its pair flips. The rail falls at the trial setup before PC rises, the other rail of its pair rises 3 ns after PC, and the cell works when the old word's output stays below 0.1 VDD from PC's rise on and the new word's output ends above 0.9 VDD, each output loaded with 10 fF. PC rises at the fastest slew, which in a scratch sweep of dr_and2 at typ_1p20V_25C needed the longer setup of the two table ends. The setup table has its own index, 0.0186, 0.6408 and 2.5074 ns of the rail's slew. All instances are bisected at once between 0.6 ns after PC's rise and 1.0 ns before it, in 7 steps of 12.5 ps after a first run at 1.0 ns that must work, and the stated value is the working end plus 10 ps, rounded up to 1 ps, the longest over the rail's words.

Most setups are negative: the rail may still fall a little after PC rises, because the precharge PMOS must turn off and the foot turn on before the node moves. In the libraries committed at afbce58 they run from -0.165 to +0.235 ns at typ_1p20V_25C (the largest, dr_xor2's A_T at the slowest slew) and from -0.39 to +0.035 ns at slow_1p08V_125C.

signoff does not simulate the setups ("not simulated, since no allowed input sequence shows them"). The project's spacer_setup benches (benches/spacer_setup.py, once for each domino cell, with their own deck and .meas lines) read every rail's setup at the middle slew, 0.6408 ns, and run all the cases with it and 50 ps later. The rows dr_and2_setup_works and dr_and2_setup_short_fails, and the same rows of dr_xor2 and dr_ao21, need every case to work at the stated setup and a case of every rail to fail 50 ps later. A fixed 50 ps replaces the 0.7 of the pulse-width benches, because a setup near 0 would move by almost nothing.

The benches passed for all three cells at both corners in the ``signoff run`` of .ci/run on a clean clone of commit afbce58 (build/signoff/esdualrail/spec/BENCH/CORNER/command.log). The old word's output peaked at 0.036 to 0.103 V at the stated setups (the highest, dr_xor2 at typ_1p20V_25C, 17 mV under its 0.12 V limit) and at 0.67 to 0.89 V 50 ps later.

The criterion is the outputs', not the node's. At the stated setup the old word's dynamic node falls to 0.62 to 0.73 V in these benches (the lowest, dr_xor2 at slow_1p08V_125C, 0.62 V), so a cell whose rail returns this late has spent most of its noise margin for that evaluation. The upset study must take a late spacer into account or assume the full setup plus margin.

Timing a block in OpenSTA
-------------------------

tests/test_sta.py times a two-cell netlist (tests/cases/sta_two_cells.v: two dr_and2 in series and a dr_chk2 on both results) with OpenSTA 3.1 on the built typical library. Each point below names the test that shows it.

1. Put the clock on the precharge driver's input and propagate it: ``create_clock -name pc -period P -waveform {0 H} [get_ports clock]`` and ``set_propagated_clock [all_clocks]``. PC is then a clock end in every domino cell, and ``report_check_types -min_pulse_width -violators -verbose`` checks each cell's PC low time against min_pulse_width_low. With PC through a kit sg13g2_buf_4, only core/u1/PC and core/u2/PC are reported, each with "3.257000 required pulse width (low)" against "1.008273 actual pulse width" (test_propagated_clock_through_kit_buffer). With an ideal clock a 1.0 ns low phase reads "u1/PC (low) 3.257000 1.000000 -2.257000 (VIOLATED)", one 0.01 ns under the width is reported, and one at the width is not (test_short_low_phase, test_width_limit). Without ``-max_count`` the report lists only the worst pin.
2. Capture a word at a fixed evaluation time, never on DONE: ``set_output_delay D -clock pc -clock_fall`` on the captured rails, DONE and ERR, so that every evaluation path from PC's rise must arrive by the capture time. The path to ERR runs u1/PC, u1/X_T, u2/X_T, u3/ERR and is checked at the clock's fall edge (test_evaluation_capture).
3. Time the precharge: ``set sta_preset_clear_arcs_enabled 1``. OpenSTA disables clear arcs by default, and then no falling output is timed at all. With it, the path from PC's fall through u1/X_F (falling) to u2/A_F is checked against u2's setup at PC's next rise (test_precharge_path). The low phase must cover the slowest clear arc into the next stage plus its setup.
4. The outputs are data, so load and slew limits hold under a clock: with 0.5 pF on the outputs and create_clock present, max-capacitance violations are listed on u2/X_T, u2/X_F, u3/DONE and u3/ERR (test_output_capacitance_with_clock), and report_power books nothing as Clock (test_power_not_all_clock). In the trial that opened this work, on the library with combinational PC arcs, create_clock removed all four violations and report_power booked all 51.9 uW as Clock.

OpenSTA does not check:

* that inputs only rise while PC is high: the setups have only a fall_constraint, and the cells have no hold or no-change check, so a rail that falls during evaluation is accepted (a helper's scratch run with ``set_input_delay 0.5`` on a_t reported the late fall as met);
* how long PC stays high: the library states no high-time limit, and a word held with PC high is not kept (doc/template.rst, Evaluation time), so keep PC high only for the evaluation (a helper's scratch run with 500 us of PC high reported only the low width);
* the code on a pair: timing sees arcs, not levels, so the illegal code (1,1) and ERR's value are never checked;
* charge sharing and coupling, which are in no table.

Run and width times of OpenSTA are 32-bit floats, so a low phase exactly equal to the width may be reported as violated by one rounding step; the test sets the clean case one part per million above the width.

Thesis comparison
-----------------

The thesis bench (benches/thesis.py) repeats the comparison of the thesis (Evaluation of Error-Detectable Dual-Rail Domino Circuits, section 2.1) beside the kit's cells, both extracted by signoff extract. Six stages of one cell are chained, each with a fan-out of 4, and the 10 to 90 percent slew at the fifth stage's output drives the timed stage. Delay is 50 to 50 percent. For a domino cell it is the mean of its two evaluations (dr_and2: the series and the parallel tree; dr_xor2: the differing and the equal word; dr_ao21, chained on A2 with A1 = 1 and B1 = 0: the true and the false node, each through a series pair), and for a kit cell the mean of the output's rise and fall. Energy is taken from the timed stage's own supply over one full cycle. The domino cell's figure is per cycle, and the kit cell's is its full-cycle energy over its two output transitions (second review, case S5).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Stretch row
   * - dr_and2 delay, series and parallel
     - 116.8 and 87.5 ps
     - 194.2 and 143.9 ps
     -
   * - sg13g2_and2_1 delay, mean of rise and fall
     - 95.1 ps
     - 152.6 ps
     -
   * - and2_delay_ratio
     - 1.074
     - 1.108
     - at most 0.8, missed
   * - dr_and2 energy per cycle, sg13g2_and2_1 per transition
     - 23.12 and 13.99 fJ
     - 18.65 and 11.09 fJ
     -
   * - and2_energy_ratio
     - 1.653
     - 1.681
     - at most 2.0, met
   * - dr_xor2 delay, differing and equal word
     - 167.1 and 163.9 ps
     - 276.0 and 270.9 ps
     -
   * - sg13g2_xor2_1 delay, mean of rise and fall
     - 192.0 ps
     - 304.5 ps
     -
   * - xor2_delay_ratio
     - 0.862
     - 0.898
     - at most 0.8, missed
   * - dr_xor2 energy per cycle, sg13g2_xor2_1 per transition
     - 35.99 and 18.40 fJ
     - 29.05 and 14.40 fJ
     -
   * - xor2_energy_ratio
     - 1.956
     - 2.017
     - at most 2.0, met at typ_1p20V_25C and missed at slow_1p08V_125C
   * - dr_ao21 delay, true and false node
     - 140.5 and 135.9 ps
     - 235.5 and 227.3 ps
     -
   * - sg13g2_a21o_1 delay, mean of rise and fall
     - 127.5 ps
     - 204.2 ps
     -
   * - ao21_delay_ratio
     - 1.084
     - 1.133
     - at most 0.8, missed
   * - dr_ao21 energy per cycle, sg13g2_a21o_1 per transition
     - 25.86 and 15.89 fJ
     - 20.67 and 12.59 fJ
     -
   * - ao21_energy_ratio
     - 1.627
     - 1.641
     - at most 2.0, met

These figures come from the thesis bench in the ``signoff run`` of .ci/run on a clean clone of commit db66249 (build/signoff/esdualrail/spec/thesis/CORNER/command.log). It took 56.9 CPU-seconds at typ_1p20V_25C and 61.2 at slow_1p08V_125C. The cells of the previous landing, which crossed the VDD rail on Metal2, had delay ratios of 1.089, 0.953 and 1.157 for dr_and2, dr_xor2 and dr_ao21 at typ_1p20V_25C in the same bench. The redraw changed every cell's wiring and dr_xor2's and dr_ao21's slots, and no run separated the causes. tests/test_thesis.py compares the bench's dr_and2 data-arc delays with the typical library at the same slew and load (within 15 percent) and checks the factor of 2 on the kit cell's energy with known energies.

Verilog models
--------------

verilog/NAME.v holds the function, written by hand from the thesis's formulas (Evaluation of Error-Detectable Dual-Rail Domino Circuits, section 1.3). In a domino cell PC low forces both outputs to 0. tests/test_verilog.py runs dr_chk2's model under Icarus Verilog through all 16 input states, the illegal code on one pair beside the spacer on the other among them, and compares DONE and ERR with the two formulas. The specify block between the two marker comments is written by esdualrail.verilog from the typical library, one path for each related pin and output, with every delay taken at the table's second slew (0.174 ns) and second load (0.0234 pF). PC's path takes its rise from the rising_edge arc and its fall from the clear arc, and the setups are not written. Annotate gate-level runs with these specify delays, not with an SDF that OpenSTA writes: OpenSTA's write_sdf gives the clear arc its own IOPATH entry and the edge arc a second entry whose one value covers both edges, and Icarus then takes 0.072 ns for dr_and2's PC fall to X_F instead of the clear arc's 0.122 ns (review E1, on tests/cases/sta_two_cells.v at typ_1p20V_25C). Edit the function in verilog/NAME.v and run ``make verilog views`` to refresh the block.

Run time
--------

The builder runs one ngspice process for each side state and slew, with one thread, each in its own folder under build/characterise/CORNER/CELL/, on as many workers as the machine has cores. It writes build/lib/characterisation.txt with the number of runs and the CPU time of ngspice for each cell and corner. A static cell takes one run for each rail and slew, through all its side states. The pulse-width search takes 11 runs and the spacer setup search 8 for each domino cell and corner. In the ``make all`` of .ci/run on a clean clone of commit afbce58, the four cells took 802 runs and 28.89 CPU-minutes at both corners: dr_and2 4.4, dr_xor2 7.7, dr_ao21 12.9 and dr_chk2 3.9. That machine was also building the same commit for a review. A ``make liberty`` of the same sources on a machine shared with three test runs took 35.88, and before the setup search an idle machine took 21.32 (.ci/run at 67eb79a), so the figure grows by a third to a half when the machine is shared. The plan allows 30 CPU-minutes for every cell at both corners, and the row plan:budget:characterisation in signoff/pending stays open until the runs are cheaper on a shared machine too.

