Cell template
=============

Every esdualrail cell is a double-height row cell. It stacks two kit rows as R0 and MX, so VSS runs along the bottom and top edges and VDD along the middle, and the cell abuts sg13g2_stdcell cells on both sides. The numbers below live once, in esdualrail/template.py, and the layout sources draw only from them and from the kit's rule table.

Rows and tracks
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - DualRailSite, 0.48 um by 7.56 um, CLASS CORE, SYMMETRY X Y
   * - Width
     - a whole number of sites
   * - Rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS), 3.78 um (VDD) and 7.56 um (VSS), across the whole width
   * - NWell
     - one band from y = 1.75 to 5.81 um, 0.24 um past each side edge
   * - pSD
     - PMOS bands y = 1.76 to 3.60 um and 3.96 to 5.80 um, tap bands y = -0.18 to 0.18 um and 7.38 to 7.74 um, 0.07 um past each side edge
   * - Taps
     - ptap Activ under both VSS rails and ntap Activ under the VDD rail (y = 3.63 to 3.93 um), contacted on every Metal2 track outside the gaps that poly crossings leave in the ntap strip
   * - Metal1 tracks
     - horizontal, y = 0.42 k
   * - Metal2 tracks
     - vertical, x = 0.24 + 0.48 k
   * - Rail keep-out
     - no Metal2 or Via1 with y inside -0.46 to 0.46, 3.32 to 4.24 or 7.10 to 8.02 um
   * - Pins
     - Metal1, each covering two clear track crossings on Metal1 tracks 2 to 7 (y = 0.84 to 2.94 um) or 11 to 16 (y = 4.62 to 6.72 um)

Activ that is not a tap strip stays 0.24 um from the side edges, and Metal1 and poly stay at least 0.09 um from them, so that any kit cell can abut.

Power-grid vias
---------------

A block's power grid drops a via stack from a rail to its strap layer wherever a strap crosses the rail, and OpenROAD does not look at a cell's own Metal2 there. The keep-out is the rail's half width plus the wide-metal space Mn.e (0.24 um), 0.46 um on each side of a rail's centre, computed from the kit's rule table (``template.rail_keepout``). That would hold a Metal2 plate as wide as the rail and longer than 1 um. The platform's grid generator drops a smaller one: under a TopMetal1 strap it places five Via1 cuts in a row with a Metal2 plate of 1.84 by 0.29 um (``via1_2_2200_440_1_5_410_410`` in the DEF of a scratch block, whose VIAS section tests/fixtures/pdngen_vias.txt keeps). That plate is not wide metal, so it needs 0.145 + 0.21 = 0.355 um from the rail's centre to other Metal2, and the keep-out leaves 0.105 um of margin. No cell has Metal2 or Via1 inside the keep-out, so a via stack may land anywhere on any rail, as on the kit's own cells.

A router's Via1 on Metal1 track 1, 8, 9 or 17 would land its Metal2 in a keep-out, so a crossing counts for a pin only on tracks 2 to 7 or 11 to 16. A crossing is clear where the router's Via1 lands inside the pin's Metal1 and every Metal2 of another net lies at least a landing and a space (0.355 um) from the crossing's track, or ends that far below it. Every signal pin offers at least two clear crossings. The Metal2 of an input pin's net keeps a full track pitch (0.48 um centre to centre) from the Metal2 of every other net, so that a router via landed on a jumper of the pin still clears its neighbours. The placers check all three on each drawing and stop with a LayoutError where one fails (esdualrail/access.py), and the template rule T.R1 checks the keep-out again on the built GDS.

Nets that must join the two halves of a cell cross the VDD rail on GatPoly between the PMOS devices of the NWell band. The ntap strip under the rail has a gap of 0.27 um at each crossing (the poly and Gat.d on both sides), and a piece of the strip that is left too short for a contact between two gaps is dropped.

.. list-table::
   :header-rows: 1

   * - Net
     - How it crosses the VDD rail
   * - PC
     - The gate of the lower precharge PMOS runs on as one poly line to the gate of the upper one. Each half's foot finger hangs from its precharge gate. The PC pin is a Metal1 bar in the lower half with a poly contact beside the DYN_T row.
   * - FOOT
     - A poly line at the FOOT column (right of the last slot) joins the FOOT rows of both halves through a poly contact under each row's via.
   * - A gate of both trees (dr_xor2)
     - The pin is drawn in one half, with a poly contact under its via, and the other half has an unlabelled Metal1 pad with a poly contact under the via of that half's jumper. A straight poly line joins the two contacts.
   * - Gates of dr_chk2
     - Each gate column's poly runs straight from the lower NMOS through both PMOS to the upper NMOS.

The extraction that the characterisation and the sign-off simulate (``signoff extract``, parasitics "c") carries no wire resistance, and the kit's Magic extraction rules give GatPoly no sheet resistance at all. The drawn FOOT link is 3.33 um of 0.13 um poly (25.6 squares), about 180 ohms at the 7.0 ohms per square that the kit's ngspice models give silicided GatPoly (rsil, typical). The PC line runs 4.505 um (34.7 squares) from the pin's poly contact to the farthest gate, the upper foot finger, which is 243 ohms typical and 362 ohms at the kit's high resistor corner and 125 C. Each half keeps its own foot finger, so the link carries only the current that one half's tree draws through the other half's finger. In a scratch ngspice run at typ_1p20V_25C on dr_and2's extracted netlist, with the false tree and one foot finger moved to a second FOOT node behind a 180 ohm resistor (20 fF loads, 30 ps input ramps), the link added 0.7 ps (0.5 percent) to the series evaluation from A_T and 0.8 ps (0.7 percent) to the parallel one from B_F. That run's folder was not kept. In the review of this change (doc/design_review.rst, V3), 330 ohms in the FOOT link at slow_1p08V_125C added 1.4 to 1.5 ps (0.5 to 0.8 percent), and with the upper precharge PMOS and one foot finger behind 362 ohms, PC to X_F of dr_and2 grew by 0.33 ps in evaluation (122.4 to 122.8 ps) and 0.68 ps in precharge (164.8 to 165.5 ps).

Hardening rules
---------------

These rules are the project's own and apply to every cell with a dynamic node. Each dynamic node carries a Metal1 label, DYN_T or DYN_F, so that a rule script can find it on the drawn shapes.

.. list-table::
   :header-rows: 1

   * - Rule
     - Requirement
   * - DR.G1
     - Every n+ diffusion of a dynamic node lies inside a closed ptap guard ring tied to VSS, one ring for each node of a pair. The ring is Activ under pSD, at least 0.30 um wide, contacted at least every 1.0 um.
   * - DR.D1
     - Any diffusion of the true dynamic node is at least 2.0 um from any diffusion of the false dynamic node.
   * - DR.T1
     - Every cell has a ptap under each VSS rail and an ntap under the VDD rail.

The script also checks one template rule on every cell, domino, static and tap alike.

.. list-table::
   :header-rows: 1

   * - Rule
     - Requirement
   * - T.R1
     - No Metal2 or Via1 lies within a rail's half width plus Mn.e of the rail's centre (the keep-out of Power-grid vias).

esdualrail/hardening.py checks these rules on every built GDS. It runs under KLayout in ``make hardening``, which is part of ``make all`` and fails the build on any violation. It prints each violation with the cell, the rule and the place, and ends with the count. The hardening bench of the signoff configuration would hold the project's row hardening_violations at 0, but signoff refuses a bench whose command reads the built GDS rather than the netlist that signoff supplies, so that row stands open in signoff/pending with a reason that starts with 'tool:'.

Domino stage floorplan
----------------------

Each half of a domino cell holds, from left to right, the output inverter, the guard ring around that half's tree and a column with the precharge PMOS. The true half lies below the VDD rail and the false half above it. The domino placer (esdualrail/layouts/domino.py) draws every domino cell from the ordered stacks of its cell file, so a layout source only calls it. A layout source may instead pass the slots of both rings as a table, which the placer draws as written with the widths of the cell file, and LVS then compares the table with the schematic (dr_ao21 below).

The guard ring's bottom bar is the tap strip under the VSS rail, and its top bar ends at y = 1.51 um (NW.f). Gate room inside the ring is then y = 0.48 to 0.88 um (pSD.j), so tree devices are single fingers of at most 0.40 um. A gate cannot leave the ring in poly over or under a strip, so the ring is divided into slots. Each slot has a gate contact at its left end and one at its right end, and between them one strip with two gates or two strips with one gate each. The left gate leaves over its strip to the left contact and the right gate leaves under its strip to the right contact. The ring grows in x by one slot for each pair of gates.

The placer searches every way of splitting a tree into strips and slots. Two devices share a strip where they share a net, and a strip's inner net gets a contact only where it joins a third device. A gate that drives a device in both trees must sit in the same column in both halves, because its poly link runs straight across the VDD rail. Among the arrangements that satisfy this, the placer takes the narrowest one whose rows, pins and pads fit. A cell file that it cannot draw stops the build with a LayoutError that names the cell and the stack.

Every net that leaves a ring climbs on a Metal2 jumper that ends below the VDD rail's keep-out. Above each ring, Metal1 rows run at y = 1.725 um (the dynamic node), 2.115 um, 2.52 um and 2.94 um (FOOT and inner nodes). Input pins sit over the pin tracks at 2.52 and 2.94 um, either upright on one Metal2 track or flat across two, and every pin keeps two clear track crossings. A gate contact keeps a full Metal2 pitch from the strip contacts and gate contacts beside it, which costs 0.05 um on each side of a slot against a plain Metal1 space. Two gates of both trees that face each other across a slot boundary climb side by side in both halves, so their contacts get two pitches (0.96 um) between them. In dr_xor2 with one pitch, A_T and B_F coupled by 0.94 fF in the extraction, and B_F rising lifted the A_T rail that a stage's NMOS held low by 0.123 V in the thesis bench at slow_1p08V_125C (the other rail of stage 6, against the bench's 10 percent of VDD). With two pitches the coupling is 0.36 fF and the same rail rose by 0.056 V, for one more site. Both were scratch runs of the bench's xor2_equal deck on cells extracted with signoff extract, whose folders were not kept. A gate whose contact lies under its strip lands its via high on the contact's pad, clear of the VSS rail's keep-out. For a gate of both trees, the placer tries every split of the pins between the halves and takes the first whose pins, pads and rows fit in both, with a count limit on the pin shapes it tries.

The foot's fingers are split between the halves, the first half in the lower column and the rest in the upper one, each under its half's precharge PMOS and sharing its poly. In each half, FOOT crosses the ring's bare right bar on Metal1 under the ring's top strap to reach the foot, and climbs on one Metal2 column over that bar to its row, where the poly link to the other half starts.

Magic grows the ring's pSD across the 0.22 um gap to the PMOS band and, where a PMOS sits beside the ring, about 0.5 um beyond the ring. The inverter NMOS and each foot finger next to the ring are therefore at most 0.70 um wide (FINGER_MAX_BESIDE_RING), so that their gates keep 0.30 um from that pSD.

The precharge PMOS fits the band from Activ y = 2.06 um towards the VDD rail (2.06 to 2.56 um at most), and the false one is its mirror image (at most 5.00 to 5.50 um). The closest diffusions of the two dynamic nodes are therefore at least 2.44 um apart, which is the distance in the present cells with their 0.50 um precharge PMOS. The tree diffusions are further apart still.

Sizes
-----

The trees stay at 0.40 um, which the retention row allows (review case L1). The foot, inverter and precharge widths of dr_and2 were chosen from runs of the thesis bench (benches/thesis.py) at typ_1p20V_25C. Each run drew dr_and2 with the row's sizes, extracted it with signoff extract and ran the bench's dr_and2 and sg13g2_and2_1 decks on it. For some rows the retention deck (benches/retention.sp, dr_and2 alone) was also run at slow_1p08V_125C, and the table gives its highest output as a share of VDD. These were scratch runs of 2026-12-19 made from the bench's own functions, and their folders were not kept. The delay is the mean of the series and parallel evaluations, and the energy is per cycle against the kit cell's energy per transition.

.. list-table::
   :header-rows: 1

   * - Foot
     - Inverter NMOS
     - Inverter PMOS
     - Precharge PMOS
     - Delay ratio
     - Energy ratio
     - Output at 400 us, slow
   * - 0.70 um, 1 finger
     - 0.70 um
     - 1.12 um
     - 0.50 um
     - 1.258
     - 1.72
     - 0.015 %
   * - 1.00 um, 2 fingers
     - 0.40 um
     - 1.12 um
     - 0.50 um
     - 1.142
     - 1.68
     - not run
   * - 1.20 um, 2 fingers
     - 0.40 um
     - 1.12 um
     - 0.50 um
     - 1.125
     - 1.68
     - not run
   * - 1.40 um, 2 fingers
     - 0.40 um
     - 1.12 um
     - 0.50 um
     - 1.112
     - 1.69
     - 0.026 %
   * - 1.20 um, 2 fingers
     - 0.55 um
     - 1.12 um
     - 0.50 um
     - 1.159
     - 1.72
     - not run
   * - 1.20 um, 2 fingers
     - 0.40 um
     - 1.30 um
     - 0.50 um
     - 1.092
     - 1.72
     - not run
   * - 1.20 um, 2 fingers
     - 0.40 um
     - 1.12 um
     - 0.40 um
     - 1.113
     - 1.67
     - not run
   * - 1.20 um, 2 fingers
     - 0.40 um
     - 1.12 um
     - 0.30 um
     - 1.100
     - 1.66
     - not run
   * - 1.20 um, 2 fingers
     - 0.40 um
     - 1.30 um
     - 0.30 um
     - 1.068
     - 1.69
     - not run
   * - 1.40 um, 2 fingers
     - 0.40 um
     - 1.30 um
     - 0.40 um
     - 1.068
     - 1.71
     - not run
   * - 1.40 um, 2 fingers
     - 0.30 um
     - 1.30 um
     - 0.40 um
     - 1.046
     - 1.69
     - not run
   * - 1.40 um, 2 fingers
     - 0.40 um
     - 1.30 um
     - 0.30 um
     - 1.056
     - 1.70
     - not run
   * - 1.40 um, 2 fingers
     - 0.30 um
     - 1.30 um
     - 0.30 um
     - 1.034
     - 1.67
     - not run
   * - 1.40 um, 2 fingers
     - 0.40 um
     - 1.24 um
     - 0.30 um
     - 1.065
     - 1.69
     - 97.1 %
   * - 1.40 um, 2 fingers
     - 0.40 um
     - 1.24 um
     - 0.40 um
     - 1.077
     - 1.70
     - 0.83 %
   * - 1.20 um, 2 fingers
     - 0.40 um
     - 1.24 um
     - 0.50 um
     - 1.101
     - 1.71
     - 0.029 %
   * - 1.40 um, 2 fingers
     - 0.30 um
     - 1.24 um
     - 0.50 um
     - 1.067
     - 1.69
     - 0.038 %
   * - 1.40 um, 2 fingers
     - 0.40 um
     - 1.24 um
     - 0.50 um
     - 1.089
     - 1.71
     - 0.029 %

The first row is the dr_and2 of the earlier landing. A wider foot gains little past 1.2 um. A wider inverter PMOS and a narrower NMOS and precharge PMOS each take load off the edge that evaluation uses, but each costs something else:

* The inverter PMOS cannot grow past 1.24 um, where pSD would enclose its gate by less than 0.30 um (pSD.i). A layout with a 1.30 um PMOS failed the kit's DRC on pSD.i in a ``signoff run``, so the rows with 1.30 um only show the trend.
* A 0.30 um precharge PMOS leaks too little to hold the false node of dr_and2 up while PC stays high. The node fell to 0.51 V at slow_1p08V_125C and X_F rose to 97 percent of VDD, so the retention row fails. At 0.40 um the output reached 0.83 percent, and at 0.50 um 0.03 percent.
* A 0.30 um inverter NMOS pulls a heavily loaded output down slowly in precharge. With it, the characteriser stated a min_pulse_width_low of 4.381 ns (typ_1p20V_25C) and 7.318 ns (slow_1p08V_125C) for dr_and2, against 3.495 ns and 5.767 ns with a 0.40 um NMOS, both with a 1.40 um foot, a 1.30 um inverter PMOS and a 0.30 um precharge PMOS (build/lib/characterisation.txt of the two ``make all`` runs with these sizes).

dr_and2 and dr_xor2 therefore use the last row: a 1.40 um foot in two 0.70 um fingers, an inverter of NMOS 0.40 um and PMOS 1.24 um, and a 0.50 um precharge PMOS. None of these sizes reaches the stretch row's delay ratio of 0.8, which the plan already expected without a keeper. The figures of the committed cells at both corners come from the thesis bench in ``signoff run`` and are listed in doc/liberty.rst.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area
     - Stretch row
   * - dr_and2
     - 12
     - 43.5 um2
     - 27.2 um2, missed
   * - dr_xor2
     - 18
     - 65.3 um2
     - 43.5 um2, missed
   * - dr_ao21
     - 16
     - 58.1 um2
     - 38.1 um2, missed
   * - dr_chk2
     - 9
     - 32.7 um2
     - none

dr_ao21
~~~~~~~

dr_ao21 computes the dot operator's generate term X = (A1 & A2) | B1, where A1 is P, A2 is the generate term of the group below and B1 is G. Above the first level of a lookahead tree, and on a chained carry-in, A2 arrives last, so the true tree's series pair has A2_T at the dynamic node, where it finds the node below already discharged once A1_T is on. At the first level A1 is P from dr_xor2 and arrives after G from dr_and2, and there the A1 arc is about 3 percent slower than with A1_T at the node (review case N3). The false tree is B1_F in series with A1_F and A2_F in parallel, and B1_F sits at the foot, so that the parallel pair hangs straight from the dynamic node. In a reviewer's scratch runs of the placer work, DYN_F kept 0.77 V at slow_1p08V_125C with B1_F at the foot against 0.73 V with B1_F at the node, and the cell was one site narrower. Its layout source holds the placer's slots as a table, so that a later change to the search cannot move its devices. tests/test_layout.py checks that the table is still the search's own choice.

dr_ao21 was sized by the same thesis-bench runs as dr_and2, chained on A2 with A1 = 1 and B1 = 0 beside sg13g2_a21o_1 at typ_1p20V_25C, with the retention deck at both corners (A2_T and B1_F high). These were scratch runs of 2026-12-20 made from the bench's own functions on cells extracted with signoff extract, and their folders were not kept. The trees stay at 0.40 um and the inverter and precharge PMOS at the sizes of dr_and2.

.. list-table::
   :header-rows: 1

   * - Node device of the true series pair
     - Foot
     - Sites
     - Delay ratio
     - Energy ratio
     - Output at 400 us, slow
   * - A1_T
     - 1.40 um, 2 fingers
     - 16
     - 1.202
     - 1.82
     - 0.030 %
   * - A1_T
     - 2.10 um, 3 fingers
     - 18
     - 1.178
     - 1.84
     - 0.030 %
   * - A1_T
     - 2.80 um, 4 fingers
     - 18
     - 1.166
     - 1.86
     - 0.030 %
   * - A1_T, inverter NMOS 0.30 um
     - 1.40 um, 2 fingers
     - 16
     - 1.182
     - 1.79
     - 0.039 %
   * - A2_T
     - 2.10 um, 3 fingers
     - 18
     - 1.136
     - 1.82
     - 0.030 %
   * - A2_T
     - 1.40 um, 2 fingers
     - 16
     - 1.157
     - 1.79
     - 0.030 %

The first row of the A1_T order repeats the thesis bench's own figure of that cell in a ``signoff sim`` run (1.2017). A wider foot gains 2 percent for two more sites, and a 0.30 um inverter NMOS costs precharge time (Sizes above), so dr_ao21 uses the last row: A2_T at the node, a 1.40 um foot in two fingers, an inverter of NMOS 0.40 um and PMOS 1.24 um and a 0.50 um precharge PMOS, on 16 sites.

dr_xor2
~~~~~~~

Every input of dr_xor2 drives a device in both trees, so all four gates cross the VDD rail. Its layout source holds the slots that the placer's search chose for it, and tests/test_layout.py checks that the search still chooses them. In each ring the two A devices share the dynamic node in one strip and the two B devices share FOOT in another, so the inner nodes are strip ends with a contact and a row each. All four pins are in the lower half and the upper half has the pads. The cell was 19 sites wide with Metal2 crossings of the rail, 17 with the poly links and one track pitch between A_T and B_F, and is 18 with the two pitches of Domino stage floorplan.

Static cell floorplan
---------------------

dr_chk2 is static CMOS and has no dynamic node, so it has no guard ring and only DR.T1 applies. DONE is an OAI22 and an inverter in the lower half, and ERR an AOI22 and an inverter in the upper half, mirrored about the VDD rail. The static drawer (esdualrail/layouts/static.py) draws both halves from a table in the layout source, which names the gate columns (A_F, A_T, B_T and B_F from the left) and, for each half, the diffusion nets beside and between the columns in its NMOS and PMOS strip. It takes each device's width from the cell file and stops with a LayoutError when the table draws a device that the cell file lacks, or leaves one out.

Each gate column carries the NMOS and the PMOS of one input in both halves, and its poly runs straight through both halves across the VDD rail. Its contact sits in the lower half on an upright Metal1 pin bar over the nearest Metal2 track, across the Metal1 tracks at 1.68 and 2.10 um. The cell has no Metal2 and no Via1. Contacts drop to their rail or run on Metal1 to a row beside their strip, one row between the strip and the gate contacts and one between the strip and the rail. The inverted net (DONE_B or ERR_B) climbs on one Metal1 column between the gate and the inverter and carries the inverter's gate contact. The rows beside the rails keep the wide-metal space of M1.e (0.22 um).

The gates use NMOS of 0.42 um and PMOS of 0.70 um and the inverters NMOS of 0.42 um and PMOS of 0.84 um, all single fingers. The cell is 9 sites wide. A static cell holds one two-pair gate in each half, whose gate columns each drive a device in all four strips (review case N2). Wider checks are trees of dr_chk2 outputs merged by kit gates.

dr_pcdrv, the precharge driver, is drawn by the same drawer with one half only: its one gate column, A, drives an inverter of NMOS 0.42 um and PMOS 0.70 um onto X_B, and X_B drives the output inverter of NMOS 0.68 um and PMOS 1.18 um onto X, all below the VDD rail. The upper half holds only the taps. The output devices are as wide as single fingers of the lower half allow (an NMOS over 0.68 um ends past the limit under the NWell, and a PMOS over 1.18 um starts under the gate contacts), and the cell is 6 sites wide. No poly crosses the VDD rail, so its ntap strip has no gap.

Evaluation time
---------------

The cells have no keeper, so a word held with PC high is not kept. Keep PC high only for the evaluation, and stop or slow the clock with PC low.

The retention bench (benches/retention.sp) holds one input state of each domino cell alone, with nominal devices, for 400 us with PC high at both corners, and gates the outputs at 10 percent of VDD. dr_and2 and dr_xor2 have A_T high and every other input low, so that each true node shares its charge with the node under A_T. dr_ao21 has A1_T and B1_F high, which leaves two off devices under each of its nodes. In scratch runs over nine input states of dr_ao21 on its extracted netlist (2026-12-20, folders not kept), that state gave the highest output at typ_1p20V_25C (0.108 percent of VDD, against 0.086 percent with A2_T and B1_F) and one within 2 percent of the highest at slow_1p08V_125C (0.0297 against 0.0302 percent). The reviewer's run over all 27 legal words agreed (review case N3). In the ``signoff run`` of the .ci/run of a clean clone of 7bab2cd, the false node of dr_and2 fell to 0.838 V at typ_1p20V_25C and 0.839 V at slow_1p08V_125C, where the precharge PMOS's own leakage holds it. The highest output was 0.20 percent of VDD (typ) and 0.03 percent (slow) for dr_and2, 0.11 and 0.03 percent for dr_ao21, and 0.005 and 0.011 percent for dr_xor2. A 0.30 um precharge PMOS does not hold the node (Sizes), so every new domino cell joins this bench.

The bench shows that a lone cell keeps its outputs low, not that a held word survives a data path. It has no following stage, no word held after a different word, no typical devices at 125 C and no device mismatch. A node that no input pulls down floats near 0.8 V, where its output inverter leaves a small voltage on the low rail. That rail is the gate of an NMOS in the next stage whose partner is on, so the next stage's floating node leaks down until its own wrong rail rises. In scratch runs on the extracted cells, each held after a different word with a following copy of the cell and a dr_chk2 as its load, a held word was lost long before 400 us at typical devices, 1.2 V and 125 C, and within 400 us in some seeds of device mismatch at typ_1p20V_25C and slow_1p08V_125C. Those runs are not in the repository.
