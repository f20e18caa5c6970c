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
     - the seu_dice bench (uguisu/studies/seu_dice.py, tests/test_seu_dice.py) found no upset in 2,816 strikes on the DICE ACFF's schematic at the eleven distinct conditions of both configurations (reports/seu_dice_schematic.md, DICE ACFF sizing below). Its rows in signoff/uguisu.toml and signoff/uguisu_skew.toml wait for the layout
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

Five more cases were found by reading the plan in a second review, in which nothing was simulated. Their figures are that review's arithmetic on the plan's numbers. They are listed so that the part they concern takes them in, and case 3 has been simulated here (ACFF sizing, below).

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
   * - 3 (S3)
     - No write row runs a slow PMOS at -40 C, which is the worst case for the master's PMOS pass.
     - the write bench runs every process corner at both temperature extremes, and the ACFF misses its write rows at -40 C (ACFF sizing, below)
   * - 4
     - A divider that never toggles shows the same edge count over 48 cycles as a working one.
     - not built yet, the divider stages are to start from a preset state in which every stage holds Q = 1, so that each stage's edge count over the 48 cycles of the chain run is exact and non-zero, and divider_stages_toggled must reach 16 (shuttle_core:*)
   * - 5
     - The single-node strike grid alone needs about 128 CPU-minutes over both configurations.
     - not built yet, a strike run is to end early once every node has settled at its correct rail (uguisu:spec:single_node_upsets)

Cases of the review of the changed plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - case
     - what was found
     - state
   * - R11
     - The plan's first sizing rule, NMOS-leaning in both latches, could not write a 1 into the master.
     - the master leans to PMOS and the slave to NMOS in every element and both AC states (ACFF sizing, below), in the ACFF and in both copies of the DICE ACFF (DICE ACFF sizing, below)
   * - T1
     - A strike run that stops once the struck latch settles misjudges strikes that reach the open latch.
     - not built yet, the strike benches stop only when every storage node, Q and Q_N have settled (uguisu:spec:single_node_upsets)
   * - T2
     - signoff runs a bench at the points of every row, so rows of one bench must share their ``at``.
     - the write, hold-margin and falling-edge rows of signoff/uguisu_skew.toml all carry ``at = {temp = [-40, 125]}``, and those of signoff/uguisu.toml none, so that each runs at the four Liberty corners at their own temperatures
   * - T3
     - A strike that a DICE stage survives still glitches its Q_N and clocks the next stage of a ripple divider.
     - the ACFF divider of shuttle_core is synchronous, every stage on the common CLK with an sg13g2_and2_1 carry and an sg13g2_xor2_1 toggle
   * - T4
     - The ring bench was shorter than one divided period.
     - not built yet, the ring bench runs 110 ns (shuttle_core:*)
   * - T5
     - AC pairs of a PMOS and an NMOS in parallel hold a node at a degraded level that never meets the settling test.
     - each AC pair of the ACFF is a data-gated device beside an always-on long device of the same kind (ACFF sizing, below)

Cases of the third review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - case
     - what was found
     - state
   * - R12
     - No DICE ACFF sizing found is immune to single-node strikes and still writes at ss, 1.08 V, -40 C.
     - the DICE ACFF is sized for immunity first and writes at the typical, slow and fast Liberty corners. On its schematic it writes at eight of the ten points and needs 1.16 V at ss and fs, -40 C (DICE ACFF sizing, below). The envelope on the extracted netlist is not reported yet (library:study:dice_acff_envelope)
   * - R13
     - The ACFF cannot write within a pulse characterised at 125 C when it is cold, and the two shortest Liberty pulses did not write as one cycle.
     - the cold slow corner cold_1p08V_m40C is characterised, and the two pulses of each corner are found as a pair (Characterisation). The pulse pair is held to a 10 % push-out of CLK to Q, so that it does not sit at the bare edge of writing, where the verdict turned on the time step. The ACFF is sized on its measured front (ACFF sizing, below) and writes every case at the pulses of all four Liberty corners and at every point of signoff/uguisu_skew.toml (``signoff run`` of 2026-12-23, 13:16 and 13:18 UTC)
   * - U3
     - The write rows at tt and ff took pulses from a temperature with no Liberty.
     - at a Liberty corner's own point the write bench takes that file's pulses, and elsewhere the cell's longest pulse of each level over every Liberty file (Storage-cell benches), tested in tests/test_benches.py
   * - U5
     - A cell without a pulse at a point voided the other cells' figures, and two files at 1.08 V confused the bench's look-up.
     - each cell's figures are printed on their own, a cell without a pulse prints no failure count, and the file of a Liberty corner is found by its ``default_operating_conditions``, tested in tests/test_benches.py

Cases of the fourth review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - case
     - what was found
     - state
   * - W1
     - Characterisation took 2931 CPU-s for three cells, with the print step as ngspice's largest step in every run and three workers on eight cores.
     - each kind of run takes its own largest step, a failed run ends at its pushed-out limit, and the characteriser takes a worker on each usable CPU (Characterisation, Method). uguisu_acff_1 took 957.7 CPU-s over the four corners in the clean-clone run of ba0f1e0 recorded in reports/ci_budget.md, and 3028.2 CPU-s in that of d60dd75 once its pulse pair was confirmed at 2 ps (Y1), and every figure stays within the reference set's tolerances (tests/test_numerics.py)
   * - W2
     - Pin capacitance took the charge of the whole window after the edge, 3.75 fF on sg13g2_dfrbp_1's CLK against the kit's 2.80 fF.
     - pin capacitance is the charge over the input ramp alone. The project reads sg13g2_dfrbp_1's CLK at 2.752 fF (reports/kit_reference.md), and the ACFF's at 5.63 fF. tests/test_sequential.py and tests/test_characterise.py hold cases in which most charge comes after the ramp
   * - W3
     - The delay run of sg13g2_dfrbp_1 at a 2.5074 ns CLK transition, 1 fF and 2 ps steps stopped with "Timestep too small" at its end, 5.1 ns, and a wrapper's inner nets got no held state.
     - a delay run ends a quarter step off ngspice's grid of whole steps, and the nets one instance level below a wrapper get the held state (Characterisation). tests/test_kit_reference.py runs that point on the kit's cell and shows the old stop still failing
   * - W4
     - The strike flags and the judge disagreed at the arming time when the strike's fall time was 150 ps.
     - the deck writes its arming as a vector that both the flag and the judge read (Storage-cell benches). tests/test_seu_dice.py runs a case with the flags armed at 1.55 ns
   * - W5
     - doc/cells.rst set the ACFF, measured by the project, beside the kit's Liberty, made by another tool.
     - ``make kit-reference`` characterises sg13g2_dfrbp_1 through a wrapper, and Cells, ACFF beside sg13g2_dfrbp_1, gives each ratio against both columns
   * - X1
     - The characterisation line of the budget was about 95 CPU-minutes short.
     - reports/ci_budget.md projects the ten cells at 169 CPU-minutes from the measured runs, against the plan's 105. A root search for constraints was measured and did not pay, so the bisection is kept
   * - X3
     - The reference guard could compare the new characteriser with itself, and the DICE cells' writes were never in the probe that chose the steps.
     - the reference set under tests/cases/reference_lib was made before the change of numerics, and rebuilt in a change of its own when pin capacitance was redefined. ``make reference-lib CELL=NAME`` makes a set for a cell that lands later. On the DICE ACFF's schematic at typ_1p20V_25C one hold entry differs from a reference run by 1.5 times its tolerance (reports/ci_budget.md), for its own set to settle
   * - Y1
     - The cold CLK pulse pair sat at the bare edge of writing; a shift chain failed at a clock STA accepted.
     - confirmed at 2 ps, judged 15 ns after its cycle, and judged with every load of the grid on Q (Characterisation)

ACFF sizing
-----------

The ACFF is sized on the front that the third review measured (row R13). Its first sizing kept every latch element on its chosen side in both AC states, as the DICE ACFF's Half-C-elements must, and paid for it with a long master feedback NMOS and 8.8 um of CLK gate. That cell needed a CLK-low pulse of 7.9 ns at ss and -40 C on the schematic, and no pulse up to 20 ns wrote its extracted netlist there, so it had no pulse in the cold Liberty. The DICE ACFF now has a sizing of its own (row R12), and the ACFF is the unhardened comparison, so its feedback elements no longer keep their side in the AC state that opposes the write. The master feedback element leans to NMOS with D = 1 (contention strength 0.04 to 0.06), and the slave feedback element is near balance with M = 0 (0.65 to 1.09), while both forward elements keep a strong lean (at least 11.3 to PMOS in the master and 50 to NMOS in the slave). The figures are in reports/acff_sizing.md (schematic) and reports/acff_sizing_extracted.md (extracted netlist).

The search started from the review's front (3.59 um of CLK gate), with the slave feedback PMOS widened from 0.175 to 0.18 um, because a dogbone narrower than 0.30 um must lie on the 10 nm grid. It moved the passes, the forward devices that set the trip points and the weak devices that fight each write, each towards a faster write by a factor of up to 1.6, with the CLK gate held to 4.5 um (``python -m uguisu.studies.acff_front --count 11 --seed 17 --workers 4`` of 2026-12-23, 08:33 UTC). Each candidate is laid out by the generator, extracted by ``signoff extract`` and scored by its least CLK-low and CLK-high pulses at ss and fs, 1.08 V, -40 C against the aims of 3 ns and 1 ns. The score is the greatest share of an aim, so a score of 1 or less meets both. The search was stopped at 09:01, after 28 minutes, because each layout took 2 to 15 minutes and two of the first three candidates found no routing. Candidate c04 had been laid out by then, and it was evaluated by the same function (``acff_front.evaluate``) from 09:05 to 09:11. Candidates c05 to c11 were not finished.

.. list-table:: Candidates of the front search, on their extracted netlists
   :header-rows: 1
   :widths: 12 20 20 12 12 24

   * - candidate
     - ss, -40 C, low / high (ns)
     - fs, -40 C, low / high (ns)
     - CLK gate (um)
     - width (um)
     - score
   * - c04, passes side by side
     - 3.50 / 1.50
     - 1.79 / 0.32
     - 4.27
     - 34.08
     - 1.50
   * - c04
     - 3.78 / 1.48
     - 1.99 / 0.32
     - 4.27
     - 34.56
     - 1.48
   * - c01
     - 4.02 / 1.73
     - 2.16 / 0.36
     - 4.27
     - 53.28
     - 1.73
   * - start
     - 4.44 / 1.79
     - 2.33 / 0.35
     - 3.59
     - 30.72
     - 1.79
   * - c02
     - no layout
     - no layout
     - 4.22
     -
     - none, no routing with gaps up to 5 um
   * - c03
     - no layout
     - no layout
     - 4.16
     -
     - none, no routing with gaps up to 5 um

c04 ranks first and is the sizing of cells/uguisu_acff_1.spice. In its first floorplan it misses both aims at ss and -40 C, by 26 % on the CLK-low pulse and 48 % on the CLK-high pulse. The cell was then placed again with the same sizes and the master and slave passes side by side (Cells, Width), which cut CLK's wiring from 8.3 fF to 2.1 fF and its pin capacitance at typ_1p20V_25C from 12.1 fF to 5.95 fF (the runs are named in Cells, Width). On that layout the least pulses at ss and -40 C are 3.50 ns and 1.50 ns (reports/acff_sizing_extracted.md, ``python -m uguisu.studies.acff_sizing --workers 2`` of 2026-12-23, 12:55 UTC), 17 % and 50 % over the aims, with a score of 1.50 by the search's measure; the row is listed first because it is the layout built, although by score alone it ranks just behind the first floorplan. CLK to Q falling at typ is 0.732 ns against the aim of 0.5 ns, and the area goal is missed (128.8 um2 against 52.6 um2). The CLK-high pulse there waits for the master's forward element to regenerate M from its degraded level after CLK rises, so the stronger slave devices of c01 and c04 shorten it little. On its schematic c04 meets both aims (2.42 ns and 0.84 ns at ss and -40 C, reports/acff_sizing.md), so the wiring that the layout adds is what the aims are missed by.

Every AC pair is a data-gated device beside an always-on long device of the same kind, so a held node rests at its rail (row T5).

.. list-table:: ACFF device sizes (cells/uguisu_acff_1.spice)
   :header-rows: 1
   :widths: 24 14 14 48

   * - devices
     - W (um)
     - L (um)
     - role
   * - XDP, XDN
     - 0.67, 1.57
     - 0.17, 0.13
     - input inverter
   * - XMP
     - 2.875
     - 0.13
     - master pass (PMOS)
   * - XMFP, XMFN
     - 9.615, 0.15
     - 0.2, 0.13
     - master forward inverter, trip point high
   * - XMBP, XMBN
     - 1.25, 0.37
     - 0.265, 1.7
     - master feedback
   * - XMUD, XMUW
     - 0.48, 0.15
     - 0.145, 4.68
     - master pull-up AC pair (gate D, always on); the long device fights the write of 0
   * - XMDD, XMDW
     - 0.15, 0.15
     - 0.13, 0.47
     - master pull-down AC pair (gate D, always on)
   * - XSP
     - 1.395
     - 0.13
     - slave pass (NMOS)
   * - XSFP, XSFN
     - 0.15, 4.345
     - 0.18, 0.19
     - slave forward inverter, trip point low
   * - XSBP, XSBN
     - 0.18, 0.485
     - 1.6, 0.2
     - slave feedback
   * - XSUD, XSUW
     - 0.22, 0.15
     - 0.145, 0.93
     - slave pull-up AC pair (gate M, always on)
   * - XSDD, XSDW
     - 2.0, 0.15
     - 0.13, 6.505
     - slave pull-down AC pair (gate M, always on); the long device fights the write of 1
   * - XOP, XON
     - 0.72, 0.94
     - 0.175, 0.14
     - output inverter

The figures of every condition are in reports/acff_sizing.md and reports/acff_sizing_extracted.md, written by ``python -m uguisu.studies.acff_sizing``.

DICE ACFF sizing
----------------

The DICE ACFF starts from the sizing that the third review's schematic-level search found immune and writing at tt and 25 C (row R12). Three candidates were run, each on the schematic with 1 fF on each storage node. They differ only in the slave forward PMOS (XSFP_u and XSFP_l), which is the only pull-up of SN. At the starting size of 0.15 / 1.18 um, Q fell 2.0 ns after CLK at tt, because Q is driven from SN_u. The strike column counts the upsets of the seu_dice bench over its 256 cases at each of the eleven distinct conditions of both configurations (2,816 strikes). The envelope column counts the ten points of the write-envelope study at which a pulse of at most 20 ns writes every case at the point's own supply. CLK to Q is taken at tt, 1.2 V and 25 C with 5 fF on each output.

.. list-table::
   :header-rows: 1
   :widths: 8 14 26 24 14 14

   * - candidate
     - XSFP (um)
     - strikes
     - envelope
     - CLK to Q falling (ns)
     - CLK to Q rising (ns)
   * - c1
     - 0.15 / 1.18
     - no upset (reports/seu_dice_schematic.md as of commit 10bbefa, on the schematic of commit bfd5034)
     - 8 of 10, all but ss and fs at -40 C (reports/dice_envelope_c1.md)
     - 2.000
     - 0.318
   * - c2, chosen
     - 0.3 / 0.3
     - no upset (reports/seu_dice_schematic.md)
     - 8 of 10, the same points (reports/dice_envelope_schematic.md)
     - 0.527
     - 0.306
   * - c3
     - 0.5 / 0.2
     - no upset (``python -m uguisu.studies.seu_dice --schematic`` on a copy of the schematic resized by ``uguisu.studies.dice_envelope.resized``, 2026-12-23, 19:10 UTC; the report was not kept)
     - 7 of 10, and sf, 1.08 V, -40 C needs 1.10 V (reports/dice_envelope_c3.md)
     - 0.353
     - 0.314

The envelope reports were made by ``python -m uguisu.studies.dice_envelope --workers 2`` with ``--size XSFP=0.15/1.18`` for c1 and ``--size XSFP=0.5/0.2`` for c3, on the committed schematic, finished at 19:29 and 19:33 UTC. c2 is chosen because it keeps every envelope point of c1 and cuts CLK to Q falling by a factor of 3.8. c3 is faster still, but it does not write at sf, 1.08 V and -40 C within 20 ns. The cause was not traced in a waveform. The likely one is that its stronger PMOS holds SN up while the slave pass lifts S only to a degraded high level. At sf, 1.08 V and -40 C the least CLK-high pulse of c2 is 4.1 ns against 2.4 ns for c1. No other device was varied, and no AC arrangement other than the data-gated pair beside a long always-on device was tried.

