Design review
=============

Each finding of the review of the plan is listed below with the fix taken into the plan and the test or run that covers it. The two Half-C cells, their views, the characteriser and a first shuttle_core with both ring oscillators are built, so rows R1 and R2 name tests and runs of this repository. The other rows name a part that is not built yet. Every figure in the failing-case column is quoted from the runs and estimates of the plan's review (Design review of the architecture, the finding of the same row), not from a run of this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - row
     - failing case
     - severity
     - fix
     - covered by
   * - R0
     - A DICE ACFF master with AC pairs in its feedback elements did not recover from one 20 fC strike when D was opposite to the stored value.
     - critical
     - Every Half-C-element of a DICE latch is sized so that the same side wins contention in both AC states, at every corner and temperature extreme. The sizes are chosen by schematic-level strikes before layout.
     - seu_dice in signoff/uguisu.toml and signoff/uguisu_skew.toml, a later part (DICE ACFF)
   * - R1
     - A ring of 21 stages closed through a NAND has an even number of inversions and stops.
     - critical
     - Each ring has 20 stages and the NAND enable (21 inversions). The hand check counts the NAND stage.
     - tests/test_shuttle_core.py, which builds every ring length from 2 to 100 stages, checks that each built ring has an odd inversion count and that a 21-stage ring (22 inversions) is refused. The ring bench of signoff/shuttle_core.toml is a later part
   * - R2
     - Characterisation at five corners with long bisections needed about 145 CPU-minutes.
     - critical
     - Liberty is written at the kit's three corners, sf and fs are judged by benches, and each constraint is bracketed from its neighbour and bisected in 7 steps.
     - reports/ci_budget.md. The characterisation of the two Half-C cells at three corners took 36.2 s wall and 103.5 CPU-s (the run recorded there), with the ACFF and DICE ACFF still to come
   * - R3
     - The power and charge-injection benches needed about 70 CPU-minutes inside the library's sign-off.
     - critical
     - The power bench runs 32 cycles at a 100 ps maximum step, and the single-node sweep is an 8-point grid.
     - reports/ci_budget.md, a later part
   * - R4
     - The extracted chain bench of shuttle_core was over the die's budget.
     - critical
     - A 16-bit pattern is shifted in 48 cycles with the rings off, and the rings have a 20 ns bench of their own.
     - the chains and ring benches of signoff/shuttle_core.toml, a later part
   * - R5
     - The die needs 13 pads and about 0.85 mm2, not 12 pads and 0.36 mm2.
     - major
     - The pads are listed and the die size is taken from the platform's footprint.
     - the die area figure of signoff/shuttle_die.toml, a later part
   * - R6
     - Kit and filler cells beside the DICE cell joined its two NWells, and the middle ntap had no well.
     - major
     - Each NWell has its own ntaps, and the NWells keep 0.62 um from a neighbour's NWell near the cell sides.
     - pair_spacing and signoff abutment, a later part (DICE ACFF layout)
   * - R7
     - The cut_cross_coupling patch as first written changed nothing.
     - major
     - The patch moves the P input of the element that drives M_u from MN_l to MN_u, in schematic and layout.
     - the [[fault]] entry cut_cross_coupling, a later part
   * - R8
     - The swap_reset_data fault passed an ordinary reset sequence.
     - major
     - The release sequence holds a case in which stage 1 stores 1 while RESET_B pulses low with CLK stopped, and the edge on which Q rises is checked.
     - the [[fault]] entry swap_reset_data, a later part
   * - R9
     - A bisection of the single-node sweep skipped most charges.
     - major
     - The sweep is a fixed grid of 1 to 200 fC.
     - seu_dice single_node_upsets, a later part
   * - R9b
     - A strike judged 2 ns after it gave the wrong answer at cold corners.
     - major
     - A strike is judged 1 us later with CLK held, and the recovery time is reported.
     - seu_dice and seu_acff, a later part
   * - R10
     - Smaller points: the clear net of the reset synchroniser, the NMOS of a pair in a common substrate, the falling-edge race, the reset synchroniser's device count and the pads in cell LVS.
     - minor
     - Each is taken into the plan as a reported figure, a bench or a block-level sign-off.
     - reset_hold, pair_spacing, falling_edge and signoff/shuttle_die.toml, later parts

Cases of the second review
--------------------------

Five more cases were found by reading the plan in a second review, in which nothing was simulated. Their figures are that review's arithmetic on the plan's numbers, and none has been simulated here yet. They are listed so that the part they concern takes them in.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - case
     - what was found
     - state
   * - 1
     - Fillers in both rows beside a DICE cell overlap each other between y = 3.39 and 4.17 um and join its two NWells.
     - not built yet, the DICE ACFF layout must be measured with neighbours in both rows (uguisu:spec:pairs_sharing_a_well)
   * - 2
     - Opposite-value node pairs such as (M_u, MN_u) can also flip the latch, and the plan's critical pairs leave them out.
     - not built yet, every node pair of each latch is to be struck (uguisu:spec:critical_pair_qcrit)
   * - 3
     - No write row runs a slow PMOS at -40 C, which is the worst case for the master's PMOS pass.
     - not built yet, the write bench is to run each process corner at both temperature extremes (uguisu:spec:acff_write_failures)
   * - 4
     - A divider that never toggles shows the same edge count over 48 cycles as a working one.
     - not built yet, the divider stages are to start from a preset state in which every stage holds Q = 1, so that each stage's edge count over the 48 cycles of the chain run is exact and non-zero, and divider_stages_toggled must reach 16 (shuttle_core:*)
   * - 5
     - The single-node strike grid alone needs about 128 CPU-minutes over both configurations.
     - not built yet, a strike run is to end early once every node has settled at its correct rail (uguisu:spec:single_node_upsets)
