# esdualrail

esdualrail is a dual-rail domino (DCVSL) cell library for the IHP SG13G2 process, built for detector read-out data paths that must flag an upset instead of passing it on. Every signal travels on a true and a false rail, every cell evaluates once per precharge cycle, and the cells are built so that a single-node upset produces the spacer (0,0) or the illegal code (1,1), which the checker cell flags. The upset study (doc/upsets.rst) finds no strike during evaluation that turns a valid word into the other one, and lists the strikes that still get past the checker. The circuits follow the footed DCVSL of the thesis Evaluation of Error-Detectable Dual-Rail Domino Circuits (section 1.3).

Cells are double-height row cells, 7.56 um tall on their own 0.48 um site (DualRailSite), with VSS on both outer Metal1 rails and VDD in the middle, so that they abut the kit's sg13g2_stdcell rows. No cell has Metal2 or Via1 within 0.46 um of a rail's centre, so a power grid's via stack may land anywhere on any rail, as on the kit's cells. Each dynamic node's n+ diffusion sits inside its own ptap guard ring, and the true and false nodes of a pair are drawn at least 2.0 um apart.

## Cells in this release

| Cell | Function | Sites |
|---|---|---|
| dr_and2 | X = A & B, one footed DCVSL stage, PC is the precharge clock | 12 |
| dr_xor2 | X = A ^ B, one footed DCVSL stage, PC is the precharge clock | 18 |
| dr_ao21 | X = (A1 & A2) \| B1, the carry-lookahead generate term, one footed DCVSL stage | 16 |
| dr_chk2 | DONE = (A_F \| A_T) & (B_F \| B_T), ERR = (A_F & A_T) \| (B_F & B_T), static CMOS | 9 |
| dr_pcdrv | X = A, the precharge driver: a single-rail buffer for the PC pins of up to 16 domino cells | 6 |
| dr_tap | guard-ringed substrate and well tap | 3 |

Each cell has a schematic (netlists/), LEF (lef/), Liberty at typ_1p20V_25C and slow_1p08V_125C (lib/) and a Verilog model (verilog/). dr_chk2 has no PC pin. It follows its inputs at all times, shows DONE = 0 on the spacer and raises ERR on the illegal code (1,1) of either pair, and its Liberty has combinational arcs from every input rail to DONE and ERR. dr_pcdrv drives PC: its A is a single rail, and at 16 PC pins and 30 fF of wiring its output slew is 0.37 ns rising and 0.32 ns falling at typ_1p20V_25C and 0.56 and 0.52 ns at slow_1p08V_125C (committed libraries, 0.174 ns input slew), inside the domino cells' tables, which reach 2.5074 ns. The Liberty capacitance of PC is taken with the inputs at the spacer; with a word waiting at the inputs the cells load PC more, and a review's ngspice run of the extracted dr_pcdrv driving 16 extracted dr_ao21 and 30 fF gave 0.425 ns at typ_1p20V_25C and 0.634 ns at slow_1p08V_125C (doc/design_review.rst, B5). The other cells of the plan, the datasheets and most benches are listed in signoff/pending until they are built.

The demonstrator block, a routed 4-bit dual-rail carry-lookahead slice with its completion and error checker, is built by `make block` and described in doc/block.rst.

## Using the cells

A pair is written (X_F, X_T): (0,0) is the spacer, (1,0) is 0, (0,1) is 1 and (1,1) is illegal. While PC is low, every cell precharges and its outputs show the spacer. While PC is high, exactly one rail of each output rises once the inputs are valid, and inputs may only rise. The cells have no keeper, so a word held with PC high is not kept. With a following stage, a held word was lost long before 400 us at typical devices and 125 C, and within 400 us with device mismatch at both corners (doc/template.rst, Evaluation time). Keep PC high only for the evaluation, and stop or slow the clock with PC low, also because a cell held in evaluation draws microamperes once its floating node has drifted (doc/liberty.rst).

PC is the clock pin in Liberty. It launches the outputs on edge arcs (a rising_edge arc for evaluation and a clear arc for the precharge fall), so OpenSTA checks PC's low pulse against min_pulse_width_low, which covers the fall of an output loaded with 0.3 pF (3.257 ns for dr_and2, 3.364 ns for dr_xor2 and 3.380 ns for dr_ao21 at typ_1p20V_25C). Each data rail must be back at the spacer a setup before PC rises, which is stated as a setup_rising check and is mostly negative. Every pin takes slews up to 2.5074 ns. doc/liberty.rst gives a recipe for timing a block in OpenSTA and says what OpenSTA does not check.

Capture a word by sampling both rails of every pair, DONE and ERR at the end of a fixed evaluation time that covers the slowest data and checker path. Never capture on DONE's rise, because a strike on the last pair can show the other valid code before the true rail and ERR arrive.

## Upsets

The upset study (benches/seu.py, the bench seu of `signoff run`) strikes every node of dr_and2, dr_xor2, dr_ao21 and dr_chk2 but the supplies and input pins with a double-exponential current, at both corners, on the extracted netlists. Each logic cell drives a following copy of itself and a dr_chk2, and each strike is read at the struck cell, the follower and ERR. Strikes come during evaluation once the word is valid (hold), in the last 1.0 ns of precharge, and after PC rises before late inputs arrive (spacer). The gated rows are the hold-window rows: no strike may turn a valid word into the other one. doc/upsets.rst, which `make upsets-doc` writes from the last signoff run, gives the method, the least critical charge of every node and the misses, and `make test` prints every miss.

In the .ci/run of a clean clone of 8d9f7ce, no hold-window strike gave the other valid word at either corner. The least critical charge was 2.78 fC at typ_1p20V_25C and 2.62 fC at slow_1p08V_125C, both on dr_and2's dyn_t struck toward VSS with the word 0, with the same word in the cycle before. After another word, an inner tree node left discharged lowers the held node, and smaller charges upset dr_xor2 and dr_ao21. These strikes still get past the checker:

| Miss | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| a strike just before or after PC rises, before the inputs arrive, shows the other valid word until the right rail fires | 263 cases | 263 cases |
| an illegal code at the capture with ERR low, mostly a follower that took up a partial rail or an output strike | 53 cases | 48 cases |
| a dr_chk2 strike raises ERR on a valid word, or lowers DONE | 16 and 16 cases | 16 and 16 cases |

Strikes from 0.3 ns before PC rises to the inputs' arrival gave the wrong words, none 1.0 ns before. Such a strike can therefore make the next domino stage take up the other word. The readings hold for a capture 2.0 ns after a hold strike. Hold PC high longer and a partial rail turns into an illegal code from smaller charges (tests/misses.txt).

## Building

On a fresh machine, from the repository root:

```
make        # the library: rule table, layouts, GDS, LEF, schematics, extraction, Liberty and Verilog under build/
make test   # the build, the pytest tests, then signoff run
```

`make` writes only under build/. The committed views (netlists/, lef/, lib/ and verilog/) are copied from build/ with `make views`, which you run before a commit. CI never runs it, so a view that was not refreshed fails signoff's rebuilt check.

| Target | Writes |
|---|---|
| rules | build/rules.json, the kit's rule values and layer map |
| layout | build/magic/NAME.tcl and .mag, build/gds/NAME.gds, build/lef/NAME.lef (Magic's LEF with every Via1 cut added as an obstruction) and the site LEF |
| netlists | build/netlists/NAME.spice, the schematic written from the cell file |
| extract | build/extracted/NAME.spice, by `signoff extract` |
| liberty | build/lib/esdualrail_CORNER.lib and build/lib/characterisation.txt, from ngspice runs on the extracted netlists |
| verilog | build/verilog/NAME.v, the model with its specify block from the typical library |
| hardening | build/hardening.out, the project's rules DR.G1, DR.D1 and DR.T1 and the template rule T.R1 (the rail keep-out) checked by esdualrail/hardening.py under KLayout |
| block | build/block/: cla4.v, flow.tcl, final.odb, final.def, final.v, final.gds and final.png of the routed slice, its timing runs and report.txt (esdualrail/block.py) |
| upsets-doc | doc/upsets.rst from the upset study's cases.json of each corner in the last `signoff run`, naming the run given as RUN; run by hand, never in CI |

## Tools

The build needs Python 3.11 with venv, Magic 8.3, KLayout with its Python module, netgen, ngspice 45, Icarus Verilog, patch and the IHP SG13G2 kit under `$PDK_ROOT`. The tests also need OpenROAD, OpenSTA (`sta`) and the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME`, which read the LEFs, route each cell's pins, place and route the block and time the libraries. `make` installs numpy, scipy and pytest into .venv from requirements.txt. `.ci/run` installs make, patch and python3-venv when they are missing and calls `make test`.

Sign-off is the machine's `signoff` command, which the project needs and does not carry. It is configured in signoff/esdualrail.toml. The specification's limits are the locked copy signoff/esdualrail.limits.toml, which is never edited. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and CI accepts it while the library is under construction. The locked list of open rows, which `signoff run` compares with this file, allows only rows of signoff's own items (esdualrail:CHECK:ITEM), rows of the plan's parts that are not built yet (plan:...) and rows whose reason starts with 'tool:'. A stretch row gates nothing in `signoff run`, but each missed one has its own esdualrail:spec row, whose reason starts with 'stretch row, missed'. Test cases that fail are listed in tests/misses.txt.

## Layout sources

Each cell has a cell file (esdualrail/cells/NAME.py) with its ports, function and ordered stacks, and a layout source (esdualrail/layouts/NAME.py). The netlist writer reads only the cell file. The layout sources of the domino cells call the domino placer (esdualrail/layouts/domino.py), which reads only the pins and the ordered stacks of the cell file and places and wires the devices with its own geometry, drawn from the kit's rule values and the template in esdualrail/template.py. The layout sources of dr_ao21 and dr_xor2 hand the placer a fixed table of slots, which it draws as written. dr_chk2's layout source holds a table of its gate columns and strips, which the static drawer (esdualrail/layouts/static.py) draws. The Tcl writer turns the drawing into a Magic script that Magic runs in batch. A wiring fault in the placer or a layout source therefore shows in LVS. doc/template.rst describes the floorplan and how the sizes were chosen.

`make extract` also extracts sg13g2_and2_1, sg13g2_xor2_1, sg13g2_a21o_1 and sg13g2_inv_1, which the thesis bench (benches/thesis.py) runs beside the domino cells.

The Liberty builder (esdualrail/liberty.py and esdualrail/characterise.py) and the Verilog models are described in doc/liberty.rst. The design review of the plan and its follow-up are kept in doc/design_review.rst.
