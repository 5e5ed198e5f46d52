.. Written by benches/seu.py --doc from the cases.json of each corner; rerun it rather than edit.

Upset study
===========

The study strikes every node of dr_and2, dr_xor2, dr_ao21 and dr_chk2 except the supplies and the input pins, on the netlists that ``signoff extract`` writes, at both corners. It is the bench seu of signoff/esdualrail.toml (benches/seu.py, with the method in esdualrail/upsets.py).

A strike is a current source with I(t) = Q / (tf - tr) (exp(-t / tf) - exp(-t / tr)), tr = 50 ps and tf = 200 ps. Its sense comes from the diffusions that the extracted devices give the node, an n+ drain or source pulling toward VSS and a p+ one toward VDD. A node is pulled away from the level that an unstruck run gives it at the strike time where it has the diffusion for that. Otherwise it is pulled the way of the one diffusion it has, past the supply that it sits at: a floating foot or inner tree node pulled below VSS turns on the devices whose source it is, with their gates at 0 V. Every node is struck once in each word and window.

Load and cycle
--------------

The struck logic cell drives a following copy of itself on its outputs, with its other pairs tied so that it repeats the struck pair, three more inputs of that pin's Liberty capacitance on each rail, and a dr_chk2 whose other pair holds a valid 1. The follower carries four inputs on each rail, and DONE and ERR carry the larger of the kit's sg13g2_and3_1 and sg13g2_or3_1 input, as in the block. dr_chk2 is struck with its two pairs driven by ramps, on each of its four valid words.

Each cycle precharges for 1.6 ns and evaluates for 2.9 ns, with 0.1 ns ramps. Times below are counted from PC's rise, at every corner alike.

.. list-table::
   :header-rows: 1

   * - Window
     - Strike times (ns)
     - Inputs arrive (ns)
   * - hold
     - +0.8
     - +0.0
   * - precharge
     - -1.0, -0.3, -0.1, +0.0
     - +2.0
   * - spacer
     - +0.2, +0.6
     - +2.0

The inputs of the precharge and spacer windows arrive late, 0.8 ns before the capture at +2.8 ns, which leaves the struck cell and its follower their delay at slow_1p08V_125C with some margin, so that a node struck just before or after PC rises has no precharge left to restore it. The study fails if an unstruck cycle of either kind does not read the right word. dr_chk2 is struck in the hold window only, because its false alarms and lost completions are defined on a valid word.

One ngspice transient holds every strike of one cell and word at one charge, a cycle each, after one unstruck cycle like the first, so that each struck cycle follows a whole cycle of the same word. Precharge restores the dynamic nodes and outputs between strikes, but an inner node of a tree is isolated while PC is low, and a strike can leave it at another level for the next cycle. The critical charges below hold for the same word in the cycle before. After another word, an inner tree node left discharged lowers the held node, and smaller charges upset dr_xor2 and dr_ao21.

Every reading is taken at the capture, 2 ns after the hold strike. The figures hold for that capture time. A partial rail that the checker reads as 0 keeps pulling the follower, so an evaluation held longer turns smaller charges into illegal codes.

Outcomes
--------

A strike on a logic cell is read on the struck pair, the follower's pair and ERR:

.. list-table::
   :header-rows: 1

   * - Outcome
     - Reading
   * - wrong
     - the other valid word stood on the follower's pair at a saved time from the strike, or from PC's rise if later, to the capture, or on either pair at the capture
   * - illegal unflagged
     - either pair holds (1, 1) at the capture while ERR is below VDD/2
   * - illegal flagged
     - either pair holds (1, 1) at the capture and ERR is above VDD/2
   * - spacer
     - either pair holds (0, 0) at the capture
   * - masked
     - both pairs hold the right word at the capture

A rail is 1 above VDD/2. The follower counts, because a domino stage keeps a pulse that it has seen: a partial rail that the checker reads as 0 can become a full illegal code one stage on, and a wrong word that the struck pair shows for a moment is a wrong word only where the follower takes it up. A strike on dr_chk2 is a false alarm when ERR rises above VDD/2 at any saved time from the strike to the capture, and a lost completion when DONE falls below VDD/2 from 0.5 ns after the inputs arrived to the capture.

Search
------

Every case (node, word, window and time) is struck first with 200 fC. The cases that this upsets are searched by geometric bisection between 0.1 and 200 fC in 7 steps, about 6 percent, for the least charge that is not masked: in the hold window at every corner, and at the precharge time +0.0 ns and the spacer time +0.2 ns at the typical corner only. The other strike times are classified at the first charge only. Bisection assumes that the outcome changes once: where it changes more often, the search reports one change between a charge it saw masked and one it saw upset, not necessarily the least, and an outcome at a charge it never struck is not seen. The critical charge is given as that range, and the figure least_qcrit_fc is its lower end, the greatest charge seen masked.

The transients run with the ngspice options method=gear reltol=2e-4 chgtol=1e-15 and a largest step of 400 ps.

Not studied: the PC net (the output of dr_pcdrv), the input rails (each is the output node of the stage before it), strikes on two nodes at once, the checker in the precharge and spacer windows, and the second sense of a node that has both diffusions, which pushes it further toward the level it holds.

The figures below come from the .ci/run of a clean clone of 7bab2cd.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - dr_and2_hold_wrong
     - 0
     - 0
   * - dr_xor2_hold_wrong
     - 0
     - 0
   * - dr_ao21_hold_wrong
     - 0
     - 0
   * - unflagged_illegal
     - 53
     - 48
   * - spacer_window_wrong
     - 263
     - 263
   * - least_qcrit_fc
     - 2.781
     - 2.621
   * - least_upset_fc
     - 2.951
     - 2.781
   * - dr_and2_least_qcrit_fc
     - 2.781
     - 2.621
   * - dr_xor2_least_qcrit_fc
     - 3.742
     - 3.971
   * - dr_ao21_least_qcrit_fc
     - 3.527
     - 3.323
   * - dr_chk2_least_qcrit_fc
     - 25.03
     - 16.52
   * - false_alarms
     - 16
     - 16
   * - lost_completions
     - 16
     - 16
   * - hold_misses
     - 58
     - 76
   * - precharge_misses
     - 173
     - 165
   * - spacer_misses
     - 117
     - 102
   * - cases
     - 852
     - 852
   * - strike_cycles
     - 2187
     - 1473
   * - ngspice_cpu_minutes
     - 15.48
     - 10.57
   * - cpu_minutes
     - 15.63
     - 10.7

Least critical charge of each node
----------------------------------

Over every word and searched window, in fC. The range runs from the greatest charge seen masked to the least seen upset, so the critical charge lies inside it. A node whose searched cases were all masked at 200 fC reads above that, though its strikes at the other times can still be misses below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Node
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - dr_and2
     - X_F
     - 68.7 to 72.9 (up, hold +0.8 ns, word A_T B_T)
     - 45.3 to 48.1 (up, hold +0.8 ns, word A_T B_T)
   * - dr_and2
     - X_T
     - 72.9 to 77.3 (up, hold +0.8 ns, word A_F B_F)
     - 48.1 to 51 (up, hold +0.8 ns, word A_F B_F)
   * - dr_and2
     - dyn_f
     - 2.95 to 3.13 (down, precharge +0.0 ns, word A_T B_T)
     - 2.78 to 2.95 (down, hold +0.8 ns, word A_T B_T)
   * - dr_and2
     - dyn_t
     - 2.78 to 2.95 (down, precharge +0.0 ns, word A_F B_F)
     - 2.62 to 2.78 (down, hold +0.8 ns, word A_F B_F)
   * - dr_and2
     - foot
     - above 200 (down, hold +0.8 ns, word A_F B_F)
     - above 200 (down, hold +0.8 ns, word A_F B_F)
   * - dr_and2
     - mid_t
     - 3.32 to 3.53 (down, hold +0.8 ns, word A_T B_F)
     - 2.95 to 3.13 (down, hold +0.8 ns, word A_T B_F)
   * - dr_xor2
     - X_F
     - 77.3 to 82.1 (up, precharge +0.0 ns, word A_F B_T)
     - 57.5 to 61 (up, hold +0.8 ns, word A_T B_F)
   * - dr_xor2
     - X_T
     - 77.3 to 82.1 (up, precharge +0.0 ns, word A_F B_F)
     - 57.5 to 61 (up, hold +0.8 ns, word A_F B_F)
   * - dr_xor2
     - dyn_f
     - 3.74 to 3.97 (down, precharge +0.0 ns, word A_F B_T)
     - 3.97 to 4.21 (down, hold +0.8 ns, word A_F B_T)
   * - dr_xor2
     - dyn_t
     - 3.74 to 3.97 (down, precharge +0.0 ns, word A_F B_F)
     - 3.97 to 4.21 (down, hold +0.8 ns, word A_T B_T)
   * - dr_xor2
     - foot
     - above 200 (down, hold +0.8 ns, word A_F B_F)
     - above 200 (down, hold +0.8 ns, word A_F B_F)
   * - dr_xor2
     - mid_f1
     - 4.21 to 4.47 (down, hold +0.8 ns, word A_T B_F)
     - 3.97 to 4.21 (down, hold +0.8 ns, word A_T B_F)
   * - dr_xor2
     - mid_f2
     - 4.47 to 4.75 (down, hold +0.8 ns, word A_F B_T)
     - 3.97 to 4.21 (down, hold +0.8 ns, word A_F B_T)
   * - dr_xor2
     - mid_t1
     - 4.21 to 4.47 (down, hold +0.8 ns, word A_T B_T)
     - 3.97 to 4.21 (down, hold +0.8 ns, word A_T B_T)
   * - dr_xor2
     - mid_t2
     - 4.47 to 4.75 (down, hold +0.8 ns, word A_F B_F)
     - 4.47 to 4.75 (down, hold +0.8 ns, word A_F B_F)
   * - dr_ao21
     - X_F
     - 68.7 to 72.9 (up, spacer +0.2 ns, word A1_F A2_F B1_T)
     - 48.1 to 51 (up, hold +0.8 ns, word A1_T A2_T B1_F)
   * - dr_ao21
     - X_T
     - 72.9 to 77.3 (up, hold +0.8 ns, word A1_F A2_F B1_F)
     - 48.1 to 51 (up, hold +0.8 ns, word A1_F A2_F B1_F)
   * - dr_ao21
     - dyn_f
     - 3.53 to 3.74 (down, precharge +0.0 ns, word A1_T A2_T B1_T)
     - 3.32 to 3.53 (down, hold +0.8 ns, word A1_T A2_T B1_T)
   * - dr_ao21
     - dyn_t
     - 3.74 to 3.97 (down, precharge +0.0 ns, word A1_F A2_F B1_F)
     - 3.53 to 3.74 (down, hold +0.8 ns, word A1_F A2_F B1_F)
   * - dr_ao21
     - foot
     - above 200 (down, hold +0.8 ns, word A1_F A2_F B1_F)
     - above 200 (down, hold +0.8 ns, word A1_F A2_F B1_F)
   * - dr_ao21
     - mid_f
     - 3.97 to 4.21 (down, hold +0.8 ns, word A1_F A2_T B1_T)
     - 3.74 to 3.97 (down, hold +0.8 ns, word A1_F A2_T B1_T)
   * - dr_ao21
     - mid_t
     - 4.21 to 4.47 (down, hold +0.8 ns, word A1_F A2_T B1_F)
     - 3.74 to 3.97 (down, hold +0.8 ns, word A1_F A2_T B1_F)
   * - dr_chk2
     - DONE
     - 48.1 to 51 (down, hold +0.8 ns, word A_F B_F)
     - 29.9 to 31.7 (down, hold +0.8 ns, word A_F B_F)
   * - dr_chk2
     - ERR
     - 48.1 to 51 (up, hold +0.8 ns, word A_F B_F)
     - 26.6 to 28.2 (up, hold +0.8 ns, word A_F B_F)
   * - dr_chk2
     - done_b
     - 29.9 to 31.7 (up, hold +0.8 ns, word A_F B_T)
     - 18.6 to 19.7 (up, hold +0.8 ns, word A_F B_T)
   * - dr_chk2
     - done_n
     - above 200 (down, hold +0.8 ns, word A_F B_F)
     - above 200 (down, hold +0.8 ns, word A_F B_F)
   * - dr_chk2
     - done_p1
     - 29.9 to 31.7 (up, hold +0.8 ns, word A_F B_T)
     - 18.6 to 19.7 (up, hold +0.8 ns, word A_F B_F)
   * - dr_chk2
     - done_p2
     - 29.9 to 31.7 (up, hold +0.8 ns, word A_T B_F)
     - 18.6 to 19.7 (up, hold +0.8 ns, word A_F B_F)
   * - dr_chk2
     - err_b
     - 25 to 26.6 (down, hold +0.8 ns, word A_F B_F)
     - 16.5 to 17.5 (down, hold +0.8 ns, word A_F B_T)
   * - dr_chk2
     - err_n1
     - 25 to 26.6 (down, hold +0.8 ns, word A_F B_F)
     - 16.5 to 17.5 (down, hold +0.8 ns, word A_F B_F)
   * - dr_chk2
     - err_n2
     - 25 to 26.6 (down, hold +0.8 ns, word A_F B_F)
     - 16.5 to 17.5 (down, hold +0.8 ns, word A_F B_F)
   * - dr_chk2
     - err_p
     - above 200 (up, hold +0.8 ns, word A_F B_F)
     - above 200 (up, hold +0.8 ns, word A_F B_F)

Misses
------

A miss is a wrong word or an unflagged illegal code of a logic cell, or a false alarm or lost completion of dr_chk2. Each row counts the node, word and window cases that gave it at some charge, and the least such charge.

.. csv-table::
   :header: "Corner", "Cell", "Node", "Window", "Outcome", "Cases", "Least fC"

   "typ_1p20V_25C", "dr_and2", "X_F", "hold +0.8 ns", "illegal unflagged", "1", "72.9"
   "typ_1p20V_25C", "dr_and2", "X_F", "precharge -0.3 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "X_F", "precharge -0.1 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "X_F", "precharge +0.0 ns", "wrong", "1", "72.9"
   "typ_1p20V_25C", "dr_and2", "X_F", "spacer +0.2 ns", "wrong", "1", "72.9"
   "typ_1p20V_25C", "dr_and2", "X_F", "spacer +0.6 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "X_T", "hold +0.8 ns", "illegal unflagged", "3", "77.3"
   "typ_1p20V_25C", "dr_and2", "X_T", "precharge -0.3 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "X_T", "precharge -0.1 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "X_T", "precharge +0.0 ns", "wrong", "3", "77.3"
   "typ_1p20V_25C", "dr_and2", "X_T", "spacer +0.2 ns", "wrong", "3", "77.3"
   "typ_1p20V_25C", "dr_and2", "X_T", "spacer +0.6 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "hold +0.8 ns", "illegal unflagged", "1", "3.32"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "precharge -0.3 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "precharge -0.1 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "precharge +0.0 ns", "illegal unflagged", "1", "3.13"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "precharge +0.0 ns", "wrong", "1", "3.53"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "spacer +0.2 ns", "illegal unflagged", "1", "3.13"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "spacer +0.2 ns", "wrong", "1", "3.53"
   "typ_1p20V_25C", "dr_and2", "dyn_f", "spacer +0.6 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "dyn_t", "hold +0.8 ns", "illegal unflagged", "1", "3.53"
   "typ_1p20V_25C", "dr_and2", "dyn_t", "precharge -0.3 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "dyn_t", "precharge -0.1 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "dyn_t", "precharge +0.0 ns", "wrong", "3", "2.95"
   "typ_1p20V_25C", "dr_and2", "dyn_t", "spacer +0.2 ns", "illegal unflagged", "2", "2.95"
   "typ_1p20V_25C", "dr_and2", "dyn_t", "spacer +0.2 ns", "wrong", "3", "3.13"
   "typ_1p20V_25C", "dr_and2", "dyn_t", "spacer +0.6 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "foot", "precharge -0.3 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "foot", "precharge -0.1 ns", "wrong", "1", "200"
   "typ_1p20V_25C", "dr_and2", "mid_t", "hold +0.8 ns", "illegal unflagged", "1", "5.04"
   "typ_1p20V_25C", "dr_and2", "mid_t", "precharge -0.3 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "mid_t", "precharge -0.1 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_and2", "mid_t", "precharge +0.0 ns", "wrong", "3", "5.04"
   "typ_1p20V_25C", "dr_and2", "mid_t", "spacer +0.2 ns", "wrong", "3", "5.04"
   "typ_1p20V_25C", "dr_and2", "mid_t", "spacer +0.6 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_xor2", "X_F", "hold +0.8 ns", "illegal unflagged", "2", "87.1"
   "typ_1p20V_25C", "dr_xor2", "X_F", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "X_F", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "X_F", "precharge +0.0 ns", "wrong", "2", "82.1"
   "typ_1p20V_25C", "dr_xor2", "X_F", "spacer +0.2 ns", "wrong", "2", "82.1"
   "typ_1p20V_25C", "dr_xor2", "X_F", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "X_T", "hold +0.8 ns", "illegal unflagged", "2", "92.4"
   "typ_1p20V_25C", "dr_xor2", "X_T", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "X_T", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "X_T", "precharge +0.0 ns", "wrong", "2", "82.1"
   "typ_1p20V_25C", "dr_xor2", "X_T", "spacer +0.2 ns", "wrong", "2", "82.1"
   "typ_1p20V_25C", "dr_xor2", "X_T", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "dyn_f", "hold +0.8 ns", "illegal unflagged", "1", "5.04"
   "typ_1p20V_25C", "dr_xor2", "dyn_f", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "dyn_f", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "dyn_f", "precharge +0.0 ns", "wrong", "2", "3.97"
   "typ_1p20V_25C", "dr_xor2", "dyn_f", "spacer +0.2 ns", "illegal unflagged", "1", "3.97"
   "typ_1p20V_25C", "dr_xor2", "dyn_f", "spacer +0.2 ns", "wrong", "2", "4.21"
   "typ_1p20V_25C", "dr_xor2", "dyn_f", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "dyn_t", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "dyn_t", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "dyn_t", "precharge +0.0 ns", "wrong", "2", "3.97"
   "typ_1p20V_25C", "dr_xor2", "dyn_t", "spacer +0.2 ns", "illegal unflagged", "1", "3.97"
   "typ_1p20V_25C", "dr_xor2", "dyn_t", "spacer +0.2 ns", "wrong", "2", "4.21"
   "typ_1p20V_25C", "dr_xor2", "dyn_t", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "foot", "precharge -0.3 ns", "illegal unflagged", "1", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "hold +0.8 ns", "illegal unflagged", "1", "4.47"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "precharge +0.0 ns", "illegal unflagged", "1", "6.39"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "precharge +0.0 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "spacer +0.2 ns", "illegal unflagged", "1", "6.39"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "spacer +0.2 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_f1", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_f2", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_f2", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_f2", "precharge +0.0 ns", "illegal unflagged", "1", "6.02"
   "typ_1p20V_25C", "dr_xor2", "mid_f2", "precharge +0.0 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_f2", "spacer +0.2 ns", "illegal unflagged", "1", "6.02"
   "typ_1p20V_25C", "dr_xor2", "mid_f2", "spacer +0.2 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_f2", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "hold +0.8 ns", "illegal unflagged", "1", "4.47"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "precharge +0.0 ns", "illegal unflagged", "1", "6.02"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "precharge +0.0 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "spacer +0.2 ns", "illegal unflagged", "1", "6.02"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "spacer +0.2 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_t1", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_t2", "precharge -0.3 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_t2", "precharge -0.1 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_xor2", "mid_t2", "precharge +0.0 ns", "illegal unflagged", "1", "6.02"
   "typ_1p20V_25C", "dr_xor2", "mid_t2", "precharge +0.0 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_t2", "spacer +0.2 ns", "illegal unflagged", "1", "6.02"
   "typ_1p20V_25C", "dr_xor2", "mid_t2", "spacer +0.2 ns", "wrong", "2", "7.19"
   "typ_1p20V_25C", "dr_xor2", "mid_t2", "spacer +0.6 ns", "wrong", "2", "200"
   "typ_1p20V_25C", "dr_ao21", "X_F", "hold +0.8 ns", "illegal unflagged", "5", "72.9"
   "typ_1p20V_25C", "dr_ao21", "X_F", "precharge -0.3 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "X_F", "precharge -0.1 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "X_F", "precharge +0.0 ns", "illegal unflagged", "1", "72.9"
   "typ_1p20V_25C", "dr_ao21", "X_F", "precharge +0.0 ns", "wrong", "5", "77.3"
   "typ_1p20V_25C", "dr_ao21", "X_F", "spacer +0.2 ns", "wrong", "5", "72.9"
   "typ_1p20V_25C", "dr_ao21", "X_F", "spacer +0.6 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "X_T", "hold +0.8 ns", "illegal unflagged", "3", "77.3"
   "typ_1p20V_25C", "dr_ao21", "X_T", "precharge -0.3 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "X_T", "precharge -0.1 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "X_T", "precharge +0.0 ns", "wrong", "3", "77.3"
   "typ_1p20V_25C", "dr_ao21", "X_T", "spacer +0.2 ns", "wrong", "3", "77.3"
   "typ_1p20V_25C", "dr_ao21", "X_T", "spacer +0.6 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "dyn_f", "precharge -0.3 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "dyn_f", "precharge -0.1 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "dyn_f", "precharge +0.0 ns", "illegal unflagged", "1", "3.74"
   "typ_1p20V_25C", "dr_ao21", "dyn_f", "precharge +0.0 ns", "wrong", "5", "3.97"
   "typ_1p20V_25C", "dr_ao21", "dyn_f", "spacer +0.2 ns", "wrong", "5", "3.97"
   "typ_1p20V_25C", "dr_ao21", "dyn_f", "spacer +0.6 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "dyn_t", "precharge -0.3 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "dyn_t", "precharge -0.1 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "dyn_t", "precharge +0.0 ns", "wrong", "3", "3.97"
   "typ_1p20V_25C", "dr_ao21", "dyn_t", "spacer +0.2 ns", "illegal unflagged", "2", "3.97"
   "typ_1p20V_25C", "dr_ao21", "dyn_t", "spacer +0.2 ns", "wrong", "3", "4.21"
   "typ_1p20V_25C", "dr_ao21", "dyn_t", "spacer +0.6 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "foot", "precharge -0.3 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "foot", "precharge -0.1 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "hold +0.8 ns", "illegal unflagged", "3", "4.21"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "precharge -0.3 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "precharge -0.1 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "precharge +0.0 ns", "illegal unflagged", "3", "5.04"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "precharge +0.0 ns", "wrong", "5", "5.04"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "spacer +0.2 ns", "illegal unflagged", "4", "5.04"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "spacer +0.2 ns", "wrong", "5", "5.67"
   "typ_1p20V_25C", "dr_ao21", "mid_f", "spacer +0.6 ns", "wrong", "5", "200"
   "typ_1p20V_25C", "dr_ao21", "mid_t", "hold +0.8 ns", "illegal unflagged", "1", "6.78"
   "typ_1p20V_25C", "dr_ao21", "mid_t", "precharge -0.3 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "mid_t", "precharge -0.1 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_ao21", "mid_t", "precharge +0.0 ns", "illegal unflagged", "1", "6.78"
   "typ_1p20V_25C", "dr_ao21", "mid_t", "precharge +0.0 ns", "wrong", "3", "6.78"
   "typ_1p20V_25C", "dr_ao21", "mid_t", "spacer +0.2 ns", "wrong", "3", "6.78"
   "typ_1p20V_25C", "dr_ao21", "mid_t", "spacer +0.6 ns", "wrong", "3", "200"
   "typ_1p20V_25C", "dr_chk2", "DONE", "hold +0.8 ns", "lost completion", "4", "51"
   "typ_1p20V_25C", "dr_chk2", "ERR", "hold +0.8 ns", "false alarm", "4", "51"
   "typ_1p20V_25C", "dr_chk2", "done_b", "hold +0.8 ns", "lost completion", "4", "31.7"
   "typ_1p20V_25C", "dr_chk2", "done_p1", "hold +0.8 ns", "lost completion", "4", "31.7"
   "typ_1p20V_25C", "dr_chk2", "done_p2", "hold +0.8 ns", "lost completion", "4", "31.7"
   "typ_1p20V_25C", "dr_chk2", "err_b", "hold +0.8 ns", "false alarm", "4", "26.6"
   "typ_1p20V_25C", "dr_chk2", "err_n1", "hold +0.8 ns", "false alarm", "4", "26.6"
   "typ_1p20V_25C", "dr_chk2", "err_n2", "hold +0.8 ns", "false alarm", "4", "26.6"
   "slow_1p08V_125C", "dr_and2", "X_F", "hold +0.8 ns", "illegal unflagged", "1", "48.1"
   "slow_1p08V_125C", "dr_and2", "X_F", "precharge -0.3 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "X_F", "precharge -0.1 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "X_F", "precharge +0.0 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "X_F", "spacer +0.2 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "X_F", "spacer +0.6 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "X_T", "hold +0.8 ns", "illegal unflagged", "3", "51"
   "slow_1p08V_125C", "dr_and2", "X_T", "precharge -0.3 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "X_T", "precharge -0.1 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "X_T", "precharge +0.0 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "X_T", "spacer +0.2 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "X_T", "spacer +0.6 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_f", "hold +0.8 ns", "illegal unflagged", "1", "2.95"
   "slow_1p08V_125C", "dr_and2", "dyn_f", "precharge -0.3 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_f", "precharge -0.1 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_f", "precharge +0.0 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_f", "spacer +0.2 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_f", "spacer +0.6 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_t", "hold +0.8 ns", "illegal unflagged", "3", "2.78"
   "slow_1p08V_125C", "dr_and2", "dyn_t", "precharge -0.3 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_t", "precharge -0.1 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_t", "precharge +0.0 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_t", "spacer +0.2 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "dyn_t", "spacer +0.6 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "foot", "precharge -0.3 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "foot", "precharge -0.1 ns", "wrong", "1", "200"
   "slow_1p08V_125C", "dr_and2", "mid_t", "hold +0.8 ns", "illegal unflagged", "2", "3.13"
   "slow_1p08V_125C", "dr_and2", "mid_t", "precharge -0.3 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "mid_t", "precharge -0.1 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "mid_t", "precharge +0.0 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "mid_t", "spacer +0.2 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_and2", "mid_t", "spacer +0.6 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_xor2", "X_F", "hold +0.8 ns", "illegal unflagged", "2", "61"
   "slow_1p08V_125C", "dr_xor2", "X_F", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_F", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_F", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_F", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_F", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_T", "hold +0.8 ns", "illegal unflagged", "2", "61"
   "slow_1p08V_125C", "dr_xor2", "X_T", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_T", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_T", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_T", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "X_T", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_f", "hold +0.8 ns", "illegal unflagged", "2", "4.21"
   "slow_1p08V_125C", "dr_xor2", "dyn_f", "precharge -1.0 ns", "illegal unflagged", "1", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_f", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_f", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_f", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_f", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_f", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_t", "hold +0.8 ns", "illegal unflagged", "2", "4.21"
   "slow_1p08V_125C", "dr_xor2", "dyn_t", "precharge -1.0 ns", "illegal unflagged", "1", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_t", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_t", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_t", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_t", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "dyn_t", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f1", "hold +0.8 ns", "illegal unflagged", "1", "4.21"
   "slow_1p08V_125C", "dr_xor2", "mid_f1", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f1", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f1", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f1", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f1", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f2", "hold +0.8 ns", "illegal unflagged", "2", "4.21"
   "slow_1p08V_125C", "dr_xor2", "mid_f2", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f2", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f2", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f2", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_f2", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t1", "hold +0.8 ns", "illegal unflagged", "1", "4.21"
   "slow_1p08V_125C", "dr_xor2", "mid_t1", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t1", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t1", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t1", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t1", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t2", "precharge -0.3 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t2", "precharge -0.1 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t2", "precharge +0.0 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t2", "spacer +0.2 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_xor2", "mid_t2", "spacer +0.6 ns", "wrong", "2", "200"
   "slow_1p08V_125C", "dr_ao21", "X_F", "hold +0.8 ns", "illegal unflagged", "5", "51"
   "slow_1p08V_125C", "dr_ao21", "X_F", "precharge -0.3 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "X_F", "precharge -0.1 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "X_F", "precharge +0.0 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "X_F", "spacer +0.2 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "X_F", "spacer +0.6 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "X_T", "hold +0.8 ns", "illegal unflagged", "3", "51"
   "slow_1p08V_125C", "dr_ao21", "X_T", "precharge -0.3 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "X_T", "precharge -0.1 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "X_T", "precharge +0.0 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "X_T", "spacer +0.2 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "X_T", "spacer +0.6 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_f", "hold +0.8 ns", "illegal unflagged", "5", "3.53"
   "slow_1p08V_125C", "dr_ao21", "dyn_f", "precharge -1.0 ns", "illegal unflagged", "1", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_f", "precharge -0.3 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_f", "precharge -0.1 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_f", "precharge +0.0 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_f", "spacer +0.2 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_f", "spacer +0.6 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_t", "hold +0.8 ns", "illegal unflagged", "3", "3.74"
   "slow_1p08V_125C", "dr_ao21", "dyn_t", "precharge -0.3 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_t", "precharge -0.1 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_t", "precharge +0.0 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_t", "spacer +0.2 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "dyn_t", "spacer +0.6 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "foot", "precharge -0.3 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "foot", "precharge -0.1 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_f", "hold +0.8 ns", "illegal unflagged", "4", "3.97"
   "slow_1p08V_125C", "dr_ao21", "mid_f", "precharge -1.0 ns", "illegal unflagged", "1", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_f", "precharge -0.3 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_f", "precharge -0.1 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_f", "precharge +0.0 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_f", "spacer +0.2 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_f", "spacer +0.6 ns", "wrong", "5", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_t", "hold +0.8 ns", "illegal unflagged", "2", "3.97"
   "slow_1p08V_125C", "dr_ao21", "mid_t", "precharge -0.3 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_t", "precharge -0.1 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_t", "precharge +0.0 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_t", "spacer +0.2 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_ao21", "mid_t", "spacer +0.6 ns", "wrong", "3", "200"
   "slow_1p08V_125C", "dr_chk2", "DONE", "hold +0.8 ns", "lost completion", "4", "31.7"
   "slow_1p08V_125C", "dr_chk2", "ERR", "hold +0.8 ns", "false alarm", "4", "28.2"
   "slow_1p08V_125C", "dr_chk2", "done_b", "hold +0.8 ns", "lost completion", "4", "19.7"
   "slow_1p08V_125C", "dr_chk2", "done_p1", "hold +0.8 ns", "lost completion", "4", "19.7"
   "slow_1p08V_125C", "dr_chk2", "done_p2", "hold +0.8 ns", "lost completion", "4", "19.7"
   "slow_1p08V_125C", "dr_chk2", "err_b", "hold +0.8 ns", "false alarm", "4", "17.5"
   "slow_1p08V_125C", "dr_chk2", "err_n1", "hold +0.8 ns", "false alarm", "4", "17.5"
   "slow_1p08V_125C", "dr_chk2", "err_n2", "hold +0.8 ns", "false alarm", "4", "17.5"
