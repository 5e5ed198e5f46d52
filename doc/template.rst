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
     - ptap Activ under both VSS rails and ntap Activ under the VDD rail (y = 3.63 to 3.93 um), contacted on every Metal2 track
   * - Metal1 tracks
     - horizontal, y = 0.42 k
   * - Metal2 tracks
     - vertical, x = 0.24 + 0.48 k
   * - Pins
     - Metal1, each covering two track crossings that no other shape of the cell blocks

Activ that is not a tap strip stays 0.24 um from the side edges, and Metal1 and poly stay at least 0.09 um from them, so that any kit cell can abut.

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

The script that checks these rules on every built GDS is not written yet and is listed in signoff/pending.

Domino stage floorplan
----------------------

Each half of a domino cell holds, from left to right, the output inverter, the guard ring around that half's tree and a column with the precharge PMOS. The true half lies below the VDD rail and the false half above it. The foot sits under the true precharge PMOS and shares its poly with it.

The guard ring's bottom bar is the tap strip under the VSS rail, and its top bar ends at y = 1.51 um (NW.f). Gate room inside the ring is then y = 0.48 to 0.88 um (pSD.j), so tree devices are single fingers of at most 0.40 um. A gate cannot leave the ring in poly, so each tree strip carries two gates, the left one contacted in the gap beside the strip's left end and the right one beside its right end. Every net that leaves a ring climbs on a Metal2 jumper, and the ring keeps a Metal1 strap over its left and top bars. The right bar is left bare between its two contacts, where FOOT crosses it on Metal1.

Magic grows the ring's pSD across the 0.22 um gap to the PMOS band and, where a PMOS sits beside the ring, about 0.5 um beyond the ring. The inverter and foot NMOS next to the ring are therefore 0.70 um wide, so that their gates keep 0.30 um from that pSD.

The true precharge PMOS sits at Activ y = 2.06 to 2.56 um and the false one at 5.00 to 5.50 um, so the closest diffusions of the two dynamic nodes are 2.44 um apart. The tree diffusions are further apart still.

Sizes against the plan
----------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Plan's start
     - dr_and2
     - Reason
   * - tree NMOS
     - 0.74 um in two fingers
     - 0.40 um in one finger
     - a second finger of the same gate has no way out of the ring in poly
   * - foot NMOS
     - 1.0 um
     - 0.70 um
     - pSD.j against the pSD that Magic grows beside the ring
   * - output inverter NMOS
     - 0.74 um
     - 0.70 um
     - the same
   * - output inverter PMOS
     - 1.12 um
     - 1.12 um
     -
   * - precharge PMOS
     - 0.50 um
     - 0.50 um
     -

dr_and2 is 12 sites wide (5.76 um, 43.5 um2). That misses the stretch row of 27.2 um2, as the plan's estimate of 9 sites already did.

Evaluation time
---------------

The cells have no keeper. PC may stay high for at most 400 us with the inputs at the spacer. The retention bench holds dr_and2 there at both corners and gates the outputs at 10 percent of VDD. In the run of signoff sim on benches/retention.sp, the false node fell to 0.80 V at typ_1p20V_25C and to 0.84 V at slow_1p08V_125C, and the outputs stayed below 0.3 percent of VDD.
