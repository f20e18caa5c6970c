Characterisation
================

Liberty is written by ``python -m uguisu.characterise --out build/lib`` at the kit's three corners, with the kit's corner names, and at the cold slow corner cold_1p08V_m40C, on the flat netlists that ``signoff extract signoff/uguisu.toml`` writes from the drawn layouts. The corners are read from signoff/uguisu.limits.toml. The characteriser refuses an extracted netlist that is older than its GDS. While a cell has no layout, ``--schematic-cell CELL`` simulates that cell's schematic and the others' extracted netlists (``--schematic`` takes every schematic), and ``--area CELL=UM2`` stands in for its LEF. The Liberty header then names the schematics.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C
   * - cold_1p08V_m40C
     - ss
     - 1.08 V
     - -40 C
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - -40 C

The cold slow corner
--------------------

The kit publishes no corner with slow devices at -40 C, but every flip-flop of the ACFF family needs one. Its master is written through a single PMOS pass, which brings M down only to about its threshold, and with slow devices at 1.08 V and -40 C that degraded level lies within about 0.1 V of the trip point of the forward element that reads M. The least CLK-low pulse there is several times the one at slow_1p08V_125C. A design timed at the slow corner alone would therefore be given a clock that the cell cannot follow when it is cold. cold_1p08V_m40C carries the pulses that the cell needs there, so a user who times a block at that corner sees them.

A block that also uses kit cells can be timed at cold_1p08V_m40C only with the kit's slow_1p08V_125C Liberty standing in for the kit's cells, because the kit has no cold slow Liberty. The kit's slow file was not made at -40 C, so its delays for kit cells at this corner are a stand-in with no stated margin, and the constraints of the library's own cells are the ones that the cold corner is for.

A cell that no cycle of pulses up to 20 ns writes at a corner has no pulse there, and the run fails, unless that corner is known to lie outside the cell's write envelope. Such corners are listed by cell and corner, each with its reason, in the table ``OUTSIDE_ENVELOPE`` of uguisu/characterise/config.py. At present it holds uguisu_dice_acff_1 at cold_1p08V_m40C, because no CLK pulse up to 20 ns writes the immune sizing of the DICE ACFF at ss, 1.08 V and -40 C on its schematic (Cells, DICE ACFF). A listed cell is left out of that corner's file, and a comment in the file names it with the reason, for example ``/* uguisu_dice_acff_1 is not in this file: outside its write envelope (...); CLK pulse pair at 0.0186 ns: no CLK-low pulse up to 20 ns writes every case, with the other level held 20 ns */``. Only its pulse pair is simulated at that corner, and the characteriser prints the same text as a note. Where a listed cell does write, it is still left out, and the note gives its longest pulses so that the entry can be taken off the list. Every other cell is written as usual. signoff's model checks of a listed cell at that corner then fail, and they stand in signoff/pending with the measured figure.

Method
------

Every ngspice run uses one thread, the kit's .spiceinit and the corner's section of cornerMOSlv.lib, and sets a maximum time step. The characteriser starts one worker on each CPU that its process may use (``os.sched_getaffinity``), and ``--workers N`` lowers that count. Each worker has its own run folder under build/, and one ngspice session serves one cell, corner and arc, looping over the table points so that the netlist is parsed once. The closing line of a run names the count of workers and CPUs. Delay and slew tables use the kit's 7 x 7 grid of input transition (18.6 ps to 2.507 ns) and load (1 fF to 300 fF), read from the kit's typical Liberty, with 50 % delay thresholds, 20 to 80 % slew thresholds and a straight-ramp input.

The arcs follow from each cell's function, three-state condition and legal input states. Both Half-C cells have three-state outputs, so their arcs are three_state_enable and three_state_disable arcs. An enable arc starts with the output at the other rail. A disable arc is measured as the time from the input's 50 % point until the current of the output device has halved, with the output held 10 % of VDD from its rail. The inputs drive that device's gate directly, so a disable delay is negative for slow input edges (down to -0.84 ns at a 2.5 ns input transition in the typ_1p20V_25C run recorded in reports/ci_budget.md).

An input pin's capacitance is the charge that its source gives during its own input ramp, less the current it settles at, over the swing, and the output's capacitance is the charge over its swing with both devices off. Leakage is written for every legal input state, and internal energy is averaged over the side states that the legal states allow. For the clocked cell, CLK and CLK_N each carry half of the energy of the complementary pair.

Flip-flops
----------

A flip-flop is described to the characteriser by its ff group (state variables IQ and IQN, ``clocked_on`` CLK, ``next_state`` D) and by the functions of its outputs (Q is ``IQ``, and Q_N, where the cell has it, is ``IQN``). Its Liberty follows the kit's flip-flops such as sg13g2_dfrbp_1, with the group and attribute names given below.

.. list-table::
   :header-rows: 1

   * - pin
     - group
     - content
   * - Q
     - timing, ``rising_edge`` from CLK, ``non_unate``
     - cell_rise, rise_transition, cell_fall and fall_transition on the 7 x 7 grid (CLK transition by Q load)
   * - Q
     - internal_power, related to CLK
     - energy of the CLK edge that moves Q, on the same grid
   * - Q_N
     - timing, ``rising_edge`` from CLK, ``non_unate``
     - the same four tables for Q_N, by Q_N load
   * - Q_N
     - internal_power, related to CLK
     - the energy of Q's opposite edge, on the same grid
   * - D
     - timing, ``setup_rising`` and ``hold_rising``
     - rise_constraint and fall_constraint (D rising and falling) on the kit's 4 x 4 grid of D and CLK transition
   * - D
     - internal_power, when ``CLK`` and ``!CLK``
     - energy of each D edge, by D transition
   * - CLK
     - timing, ``min_pulse_width``
     - rise_constraint (least high pulse) and fall_constraint (least low pulse), by CLK transition
   * - CLK
     - internal_power, when each state of D and Q
     - energy of each CLK edge that leaves Q unchanged, by CLK transition
   * - cell
     - leakage_power
     - every state of CLK, D and Q

Q_N is measured in the same transients as Q, and both outputs carry the table's load in every flip-flop run. Setup, hold and the pulse widths are judged on Q alone. One CLK edge moves both outputs, so Q and Q_N each carry half of its energy, and the loads' charge is left out of it as for Q alone. In a schematic-level run of uguisu_dice_acff_1 at typ_1p20V_25C (by hand, beside the characterisation of 18:32 UTC on 2026-12-23), holding Q at 1 fF instead of the table load moved CLK to Q_N by at most 0.6 % at four points of the grid (1378.98 ps against 1371.40 ps at 0.3294 ns and 64.8 fF).

Every measured run starts from a known stored value. The delay, setup and hold runs of one table all start in one held state (CLK low, D and Q at their levels before the measured edge). That state is reached once by a transient, and its nets are given to the session's deck as ``.nodeset``, so that the operating point of every run starts there. The other runs reach their state by preparing edges: CLK captures the old value on a fast edge and falls again, and then D moves. Q is given 2 ns (plus the charging time of its load) after each preparing CLK edge, and D is given 8 ns before an edge that must capture it without delay, because the master's PMOS pass writes a 0 slowly. In a schematic-level run at slow_1p08V_125C with the first sizes, that write took 3 to 4 ns. Either way, Q must be within 10 % of VDD of its rail when the measured edge starts, or the run fails.

A setup or hold point passes when Q reaches the captured value's 50 % threshold no more than 10 % later than with D settled long before (with a least push-out of 2 ps), stays past that threshold at every time point from that limit on, and ends within 10 % of VDD of its rail. The setup time is the least offset of the D edge before the CLK edge that passes, and the hold time is the least offset of D's return edge after it. Setup and hold are measured with the grid's least load. A setup or hold run ends after the CLK ramp by twice the sum of the nominal CLK to Q and Q's transition, plus 0.2 ns. A rise_constraint belongs to the D edge that rises, so setup captures a 1 and hold keeps a 0 in it. The two ``min_pulse_width`` tables are found together, so that one CLK cycle made of both pulses writes. The cycle is the write bench's (see Storage-cell benches), on more copies of the cell: one for each previous value and D with the grid's least load, 1 fF, on Q, and one for each of the two cases whose Q moves at each other load of the grid, 16 copies on one CLK. They start in their held states with CLK high, D passes its threshold 1 ns before CLK falls, and CLK stays low for the low pulse and high for the high pulse. ``min_pulse_width`` has no load index, so the pair must write at every load that Q may carry. A case whose D is its stored value has no Q edge to push out, so it runs at the least load alone. A Q that moves must reach its 50 % threshold no more than 10 % later after the CLK rise (2 ps at least) than in a cycle of 20 ns pulses at the same load, the push-out that setup and hold are held to, and must stay past it at every time point until 15 ns after CLK falls again, where every Q must be within 10 % of VDD of the rail of D. The cycle of 20 ns pulses is judged 3 ns after its last fall, or as soon as every Q is within 10 % of VDD of its rail after the CLK rise, because its CLK to Q is then known. A cycle is judged that late because a latch left near its trip point can take nanoseconds to resolve, and can resolve to the wrong rail: after writing 1 over 0 at cold_1p08V_m40C, the ACFF's slave sat near S = 0.45 V of 1.08 V 3 ns after the last CLK fall, while Q already read 1.05 V, and S went to the wrong rail by 8 ns with a 1.572 ns high pulse and to the right one by 12 ns with 1.61 ns (the write bench's deck at steps of at most 2 ps, run on 2026-12-24 between 16:20 and 16:30 UTC by a probe script that is not in the repository). The search runs at the pulse pair's own steps (below). The pair it finds is then confirmed at steps of at most 2 ps, with its cycle of 20 ns pulses run again at that step, because near the edge of writing the verdict turns on the step: the cycle of 4.017 ns low and 1.572 ns high at cold_1p08V_m40C and 18.6 ps pushed Q out by 9.0 % at steps of at most 70 ps, 11.3 % at 20 ps, 11.8 % at 10 ps, 11.9 % at 5 ps and 12.0 % at 2 ps (the characteriser's deck on the extracted netlist, 2026-12-24 between 16:15 and 16:22 UTC). Where the pair does not write at 2 ps, both pulses are stretched by one factor, from 1.005 with its excess doubled until the cycle writes, and then halved until the factor is known within 0.005. Where 1.005 writes, the pair is run as it is too. The first try is 1.005 because the searched pair lies at the bare edge of writing at the search's own step and seldom writes as it is at 2 ps (four probe runs of the fastest CLK transition at typ_1p20V_25C and cold_1p08V_m40C, with 1 fF and with every load, 2026-12-24 between 21:08 and 21:30 UTC, each needed 1.005). A confirming run takes the largest step up to 2 ps at which no stretch between successive corners of its sources, or from the last corner to its end, lies within a thousandth of a step of a whole or half number of steps (5 % shorter each try, at most 8 tries). Where nothing moves, ngspice takes steps of exactly the largest one, and it reached a breakpoint on that grid a sliver short and stopped with "timestep too small" at the end of a 2.105 ns CLK ramp, 1052.5 steps of 2 ps from its start. Judged with 1 fF on Q alone, the cold pair at 18.6 ps (4.038 ns low and 1.586 ns high) pushed CLK to Q rising out by 7.8 % at 1 fF, but by 97.5 %, 111.1 %, 114.7 %, 104.8 %, 86.6 % and 67.3 % at 23.4, 39, 64.8, 108, 180 and 300 fF, and an ACFF shift chain timed with that cold file failed (a scratch run of the chain on 2026-12-24 between 17:00 and 18:15 UTC: 30 wrong stage values and 20 wrong divider bits over 11 edges). Those push-outs are from the characteriser's deck on every load of the grid at 2 ps steps on the extracted netlist (2026-12-24, 21:08 to 21:15 UTC, by a probe script that is not in the repository). Judged with every load, the cold pair at 18.6 ps is 4.861 ns low and 2.040 ns high, and the pairs at the other corners moved by at most 6 % (``python -m uguisu.characterise --out build/lib`` of 2026-12-24, 22:20 to 23:44 UTC). With those pairs the cases that keep their value kept it with 64.8 fF and 300 fF on Q at cold_1p08V_m40C and with 64.8 fF at typ_1p20V_25C, and the most pushed-out case was Q rising at cold_1p08V_m40C (9.6 % at 64.8 fF and 5.7 % at 300 fF) and Q falling at typ_1p20V_25C (9.1 % at 64.8 fF), so the binding load is not the same at every corner (one deck for each load at 2 ps steps, 2026-12-24, 22:21 to 22:26 UTC, by a probe script that is not in the repository). tests/test_sequential_crosscheck.py runs the shipped cold pair at 18.6 ps with 64.8 fF on Q at 2 ps steps, on a deck of its own. Pulses are measured between the 50 % points of their ramps, and ramps that overlap meet in a peak, so a pulse narrower than its ramp is a triangle that still passes 50 %.

At each CLK transition, each level's own least pulse is found first, with the other level held 2 ns beyond one CLK ramp (or 20 ns where that writes nothing). Where the two least pulses do not write as one cycle, both are stretched by the least common factor that makes the cycle write, found by bisection to 0.4 %. The factor is common to both levels because signoff's pulse check requires the cell to be disturbed 30 % short of each stated pulse, which a pulse more than 1 / 0.7 = 1.43 times its own least can never show. A search that holds one level at its least and lengthens the other instead ends at a corner of the trade-off. In a run at typ_1p20V_25C it gave a 1.73 ns low pulse beside a 0.167 ns high pulse, where 0.44 ns was the low pulse's own least. No entry of a pulse table is written below the entry of the next faster CLK transition, because a reader that takes the least entry or interpolates would otherwise apply the shorter pulse with a faster edge. In a slow_1p08V_125C run the pair gave 1.447 ns low at 18.6 ps and 1.375 ns at 0.516 ns, and a cycle of 1.375 ns low with the fastest edge left one of the four write cases unwritten.

Every transient has a print step and a largest time step. The print step is 10 ps for setup, hold and the pulse pair (less for a pulse shorter than 100 ps), 20 ps for the other flip-flop runs, and a tenth of the expected output transition for a delay point, but never less than 2 ps (ngspice stopped with a time step too small at a 1 ps limit). Near the 10 % push-out, 1 ps of CLK to Q moves the offset by about 10 ps. In a schematic-level run at typ_1p20V_25C, the setup of D rising at 18.6 ps transitions was 484 ps with 20 ps steps and 497 ps with 10 ps and 5 ps steps.

ngspice takes the print step as its largest step unless it is given one, so the largest step of each kind of run is a multiple of its print step, chosen by what the run measures. Each multiple is the largest that a probe of the design review (W1) found to keep every value of uguisu_acff_1 at typ_1p20V_25C and cold_1p08V_m40C within the tolerances of the reference set (see below), one step short of the multiple that broke them, except the pulse pair's search, whose multiple was cut to 2 once its pair was confirmed at 2 ps (below).

.. list-table::
   :header-rows: 1

   * - run
     - largest step
     - reason
   * - pulse pair, its search
     - 2 x the print step
     - at 7 x the cycle of 20 ns pulses at fast_1p32V_m40C and 18.6 ps gave CLK to Q rising 129.3 ps against 142.0 ps at 2 ps, and the cycle of 0.790 ns low and 0.189 ns high pushed that Q out by 12.5 % against 0.7 %; at 1, 2 and 3 x it gave 141.8, 141.6 and 143.9 ps and 0.7, 0.9 and 0.6 % (the characteriser's deck on the extracted netlist, 2026-12-24 between 17:02 and 17:08 UTC). The pair found is confirmed at 2 ps (above)
   * - pulse pair, its confirmation
     - the print step, at most 2 ps
     - the verdict near the edge of writing turns on the step (above)
   * - setup, and its nominal CLK to Q
     - 2 x
     - it reads only 50 % crossings; at 5 x setup moved by 3.2 %
   * - hold, and its nominal CLK to Q
     - 1 x
     - at 2 x hold moved by 2.2 %
   * - CLK to Q and transition tables
     - 1.5 x, and no more than a tenth of the expected output transition
     - a 20 to 80 % transition needs ten time points through the edge; at 2 x the transition at the fastest point moved by 2.6 %
   * - CLK and D toggles and CLK falls of the static job
     - 2 x
     - at 5 x the energy of D moved by twice its tolerance
   * - settling runs that bring a cell to a held state
     - 5 x
     - only the final values are read

A run whose verdict is decided ends there. A setup, hold or pulse-pair run in which Q has not passed its 50 % threshold at a time point after the pushed-out limit has failed, so ngspice's ``stop when`` ends it there (``time > LIMIT when v(q) < 0.6`` for Q rising at 1.2 V). A passing run keeps its full window, except the pulse pair's cycle of 20 ns pulses, which ends once every Q is at its rail. A transient ended this way makes ngspice print "tran simulation interrupted", which the characteriser accepts only right after a line that says a stop condition was met, and the stop conditions are deleted after each run. The judgement also fails a Q that stands short of its threshold at any time point from the limit on, so a run carried to its end and the same run ended early give the same verdict. That clause is stricter than the one before it only for a Q that passes its threshold and falls back behind it at the limit, and the reference set made again with it (``python -m uguisu.characterise --reference --out build/reference_check`` of 2026-12-24, 01:02 to 01:14 UTC) is identical to the one made before it apart from its first line. No point of the last largest step before a run's end can meet a stop condition, because ngspice acts on a condition met at a run's last time point only by interrupting the next analysis at once; a run that fails only there goes to its end. Each constraint is the passing end of its bisection, so the tables are unchanged wherever every pass and fail is.

Each point is searched by bisection. A root search (regula falsi on CLK to Q against the offset, from the same bracket, ending at 1 ps or 0.5 %) was measured in its place for setup and hold at typ_1p20V_25C and did not pay (below), so it is not used. The bracket is centred on the result of the neighbouring grid point, whose own result came before it (the 4 x 4 grid is walked row by row, in alternate directions). The first point of a setup or hold table starts from a bracket of 0 +- 0.1 ns, and the half-width of a later bracket is 50 ps plus 0.3 of the change in ramp from the neighbour. Each level's own least pulse starts from one CLK ramp plus 0.1 +- 0.1 ns at every CLK transition, because each transition's pulse pair is a job of its own. A bracket whose upper end fails or whose lower end passes is moved outward with its width doubled, at most 8 times each way, after which the point fails. Seven halvings then leave an interval of 1/128 of the bracket, and the table holds its passing end.

Leakage is the power of every source at an operating point. The operating point of each state starts from the nets of a transient that has held that state for 10 ns, given to ngspice as ``.nodeset``, because a held latch has two solutions and a transient has not settled its weak nodes within any practical time. Energies are taken from VDD beyond the current of the state that the edge leaves, less the charge that the supply puts into the load. The energy of a CLK edge that moves Q is taken over at least 5 ns from the edge, because the weak devices of the latches go on drawing current long after Q has settled. In a schematic-level run at typ_1p20V_25C, the energy of Q rising and falling at 18.6 ps and 1 fF was 27.6 fJ over the first 1.1 ns, 35.5 fJ over 5 ns and 36.3 fJ over 10 ns. Pin capacitance is the charge that the pin's own source gives during its input ramp, beyond its current in the held state, over the swing, on the second of two steady toggles at the least transition (a ramp of 31 ps). This is how the kit's Liberty has it. The charge that the source goes on giving after the ramp, while the cell's nodes switch and pull on the pin through the gate capacitances, is in neither the capacitance nor the internal energy, which is taken from VDD alone, as signoff's arcs check takes it. On the kit's sg13g2_dfrbp_1 that later charge is about a quarter of the whole on CLK: the charge over the whole window read 3.75 fF in the design review's run (W2), the ramp alone 2.752 fF in reports/kit_reference.md, against 2.796 fF in the kit's Liberty. The whole-window charge is what the clock driver delivers, so the hand check of clock power at 0 % activity takes it and not the Liberty figure.

The delay run's end is kept a quarter of its largest step past the grid of whole steps that ngspice takes once the cell has settled. On a stop that lies on that grid, ngspice arrives about 1e-22 s short, just outside its own test for the end of a run, takes the rest as one more step and stops with "Timestep too small" (sg13g2_dfrbp_1 at a 2.5074 ns CLK transition, 1 fF and 2 ps steps, stopping at 5.1 ns). Such a failure still stops the run.

A cell may be a wrapper around another cell, as the kit's sg13g2_dfrbp_1 is wrapped with RESET_B tied to VDD for reports/kit_reference.md. The held state of each run is then given to the nets one instance level below the wrapper too, and a cell instance inside it that shows no net in the held-state transient fails the run.

A bisection needs each next run before it can choose the one after, so the flip-flop benches keep one ngspice process in pipe mode for each job, and send it alterations and analyses one at a time. Each corner has eleven such jobs: the two Q edges, setup and hold for each D edge, the pulse pair at each of the four CLK transitions of the constraint grid, and the static job (leakage, capacitance and pin energy). The pulse pairs of every flip-flop run first, with the combinational cells, and a flip-flop's other jobs at a corner start only once every pulse pair of it has found a pulse there. Each CLK transition's pair is a job of its own because its deck holds 16 copies of the cell. In that run, which shared the machine with the reference run below, the sixteen pulse-pair jobs each took 19 to 53 minutes of wall time from the writing of its deck to the end of its ngspice log, and uguisu_acff_1 took 3443.6, 3569.8, 4778.3 and 3519.7 ngspice CPU-s at typ_1p20V_25C, slow_1p08V_125C, cold_1p08V_m40C and fast_1p32V_m40C (CI budget). The pairs of the slowest CLK transition start first, because they run the longest, and the four pairs are put together into the two tables once they have all ended.

Reference set
~~~~~~~~~~~~~

A change of the characteriser's numerics (time steps, early ends, searches) is guarded by a reference set, tests/cases/reference_lib/, of the four Liberty files made with every run at a largest step equal to its print step and carried to its full window. ``make reference-lib`` makes it (``python -m uguisu.characterise --reference``), and the first line of each file names that command. ``python -m uguisu.views.libdiff REFERENCE NEW`` compares the files figure by figure: delays and transitions within 1 % or 1 ps, setup, hold, recovery, removal and pulse widths within 2 % or 2 ps, energies within 3 % of the value or of the table's largest entry, and leakage and pin capacitances within 3 %. The numbers that are not simulated, text and indices must be equal. A test compares the files that ``make lib`` builds with the reference set at every corner. A cell that lands later gets its own reference set when it lands (``make reference-lib CELL=NAME``, into tests/cases/reference_lib/NAME/), because the probe that chose the steps never ran its writes. A change of a definition (what a figure means) never lands together with a change of numerics, and it rebuilds the reference set in its own change, with libdiff's ``--moved`` listing the tables that moved.

The first set was made on 2026-12-24 from 00:19 to 00:32 UTC with 8 workers (2558.8 CPU-s), and it equals the committed files made by the characteriser before the change of numerics, value for value. The present set was made when the pulse pair came to be judged with every load of the grid (``python -m uguisu.characterise --reference --out tests/cases/reference_lib`` of 2026-12-24, 22:20 UTC, to 2026-12-25, 00:21 UTC, 28814.7 CPU-s with 8 workers, run in a copy of the tree so that its run folder was its own, with the characterisation of 22:20 UTC beside it). ``libdiff --moved`` against the set before it moved only the pulse tables of uguisu_acff_1, at every corner, the most the cold CLK-high pulse at 18.6 ps (1.58482 to 2.03966 ns). With the steps and early ends above, the largest difference from it over the four corners is given in reports/ci_budget.md with the run that made it. The root search at typ_1p20V_25C (a scratch run of 00:30 UTC on 2026-12-24, not committed) took 47.0 CPU-s for setup and 70.6 for hold against 44.9 and 65.2 with bisection in a run beside it, and three hold entries fell outside 2 % of the reference, because bisection's own last interval is up to 20 ps wide at the points whose bracket came from a neighbour with another ramp.

The CLK ``max_transition`` is the constant ``CLOCK_MAX_TRANSITION_NS`` of uguisu/characterise/sequential.py, which the Liberty writer reads and refuses when it lies beyond the constraint grid. It holds the grid's largest transition (2.5074 ns) until the falling-edge bench sets it from its races with margin. A CLK fall that is slower than the master and slave passes can tolerate lets a D edge made while CLK was high race into the slave. The pin-energy bench sees this, and the characteriser prints a note for each such case without failing, because the limit belongs to the falling-edge bench. In the schematic-level runs recorded in reports/ci_budget.md, Q flipped at fast_1p32V_m40C when CLK fell in 2.5074 ns after D had fallen while CLK was high, so the present CLK max_transition is not safe at that corner.

Verilog
-------

``python -m uguisu.views.verilog --lib-dir build/lib --out build/verilog`` writes one module a cell from the typical Liberty, with the three-state function as a continuous assignment and a ``specify`` block whose delays are the table entries at 0.0966 ns input transition and 23.4 fF load.

A flip-flop's module holds its state in a register that takes ``next_state`` on the rising edge of its clock, and assigns each output from it (Q_N from the inverse of the register). Its ``specify`` block has a CLK to Q path delay, and one to Q_N where the cell has it, from the rising_edge tables at the same point, a ``$setuphold`` for each D edge from the setup and hold tables, and a ``$width`` for each CLK level from the pulse-width tables, all at the constraint grid's first point (18.6 ps for D and CLK). ``$setuphold`` is used as in the kit's models because the hold times are negative.

Checks
------

signoff's logic, liberty and arcs groups simulate the cells again. The project's own cross-check (tests/test_characterise_crosscheck.py) compares one enable delay and slew with a separate plain ngspice run at 174 ps input transition and 39 fF, where the characterisation run recorded in reports/ci_budget.md gave 190.7 ps against 190.8 ps for the delay and 167.1 ps against 166.2 ps for the slew. The two kinds of figure that signoff does not simulate again are compared with plain ngspice decks on the extracted netlist at 174 ps input transition: the disable delay from A of uguisu_half_c_1, with Y held at 90 % of VDD (within 2 % or 1 ps), and the rise energy of its pin A over the third edge of a steady toggle (within 10 %).

tests/test_sequential_crosscheck.py compares the flip-flop benches with a plain ngspice deck on the schematic at typ_1p20V_25C. The deck measures CLK to Q rising at 0.174 ns and 39 fF with ``.meas`` (343.4 ps against the characteriser's 343.5 ps), and finds the setup of D rising at 18.6 ps transitions by a bisection loop in ngspice's own control language (498.0 ps against 496.9 ps), with the same 10 % push-out criterion. It requires 2 % (or 2 ps and 3 ps) agreement, which a swapped D edge (about 320 ps) or a factor of 2 would break.

The same file compares CLK to Q and CLK to Q_N of uguisu_dice_acff_1 on its schematic with a plain deck at 0.174 ns and 39 fF on both outputs. In a run by hand at 18:36 UTC on 2026-12-23 the plain deck gave 500.81 ps for Q rising, 1061.35 ps for Q_N falling, 2210.84 ps for Q falling and 354.74 ps for Q_N rising, against 500.81 ps, 1061.36 ps, 2210.73 ps and 354.53 ps from the characteriser's bench. The test requires 2 % (or 2 ps), and it requires Q_N's rise and fall, and Q_N's rise and Q's rise, to differ by more than five times that, so a table of Q_N taken from the wrong edge or from Q fails.

Known limits
------------

signoff's model checks of a cell of kind cells simulate its extracted netlist, so uguisu_acff_1 is judged only once its layout exists. Until then its Liberty comes from the schematic (``--schematic-cell uguisu_acff_1 --area uguisu_acff_1=50``).

uguisu_dice_acff_1 has no layout yet either. It is characterised on its schematic with ``--schematic-cell uguisu_dice_acff_1 --area uguisu_dice_acff_1=200``, where 200 um2 stands in for the area of its LEF, and the figures of such a run are in reports/dice_acff_characterisation.md. Until its layout exists it is not listed in signoff/uguisu.toml, so ``make lib`` writes the other three cells only. Such a run takes a configuration that lists it, as tests/cases/library_with_dice.toml does. The figures in that report are of the starting sizes (slave forward PMOS 0.15 / 1.18 um), not of the chosen ones (Cells, DICE ACFF).

signoff does not simulate three_state_disable arcs, and no legal input sequence shows it the energy of uguisu_half_c_1 (A, B and Y) or of the clocked cell's Y. Those figures are checked only by the characteriser's own runs. The input-pin energy of a Half-C cell is the small difference of nearly equal charges drawn on the two edges, so it depends on the state sequence and is much smaller than the figure that signoff's own sequence gives (for the clocked cell's A, 0.011 fJ in the characterisation run recorded in reports/ci_budget.md against 0.24 fJ in a signoff arcs run of the same day).
