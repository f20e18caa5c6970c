Characterisation
================

Liberty is written by ``python -m uguisu.characterise --out build/lib`` at the kit's three corners, with the kit's corner names, on the flat netlists that ``signoff extract signoff/uguisu.toml`` writes from the drawn layouts. The corners are read from signoff/uguisu.limits.toml. The characteriser refuses an extracted netlist that is older than its GDS.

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
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - -40 C

Method
------

Every ngspice run uses one thread, the kit's .spiceinit and the corner's section of cornerMOSlv.lib, and sets a maximum time step. Each worker has its own run folder under build/, and one ngspice session serves one cell, corner and arc, looping over the table points so that the netlist is parsed once. Delay and slew tables use the kit's 7 x 7 grid of input transition (18.6 ps to 2.507 ns) and load (1 fF to 300 fF), read from the kit's typical Liberty, with 50 % delay thresholds, 20 to 80 % slew thresholds and a straight-ramp input.

The arcs follow from each cell's function, three-state condition and legal input states. Both Half-C cells have three-state outputs, so their arcs are three_state_enable and three_state_disable arcs. An enable arc starts with the output at the other rail. A disable arc is measured as the time from the input's 50 % point until the current of the output device has halved, with the output held 10 % of VDD from its rail. The inputs drive that device's gate directly, so a disable delay is negative for slow input edges (down to -0.84 ns at a 2.5 ns input transition in the typ_1p20V_25C run recorded in reports/ci_budget.md).

Pin capacitance is the charge over the swing with the driven device off, leakage is written for every legal input state, and internal energy is averaged over the side states that the legal states allow. For the clocked cell, CLK and CLK_N each carry half of the energy of the complementary pair.

Verilog
-------

``python -m uguisu.views.verilog --lib-dir build/lib --out build/verilog`` writes one module a cell from the typical Liberty, with the three-state function as a continuous assignment and a ``specify`` block whose delays are the table entries at 0.0966 ns input transition and 23.4 fF load.

Checks
------

signoff's logic, liberty and arcs groups simulate the cells again. The project's own cross-check (tests/test_characterise_crosscheck.py) compares one enable delay and slew with a separate plain ngspice run at 174 ps input transition and 39 fF, where the characterisation run recorded in reports/ci_budget.md gave 190.7 ps against 190.8 ps for the delay and 167.1 ps against 166.2 ps for the slew. The two kinds of figure that signoff does not simulate again are compared with plain ngspice decks on the extracted netlist at 174 ps input transition: the disable delay from A of uguisu_half_c_1, with Y held at 90 % of VDD (within 2 % or 1 ps), and the rise energy of its pin A over the third edge of a steady toggle (within 10 %).

Known limits
------------

signoff does not simulate three_state_disable arcs, and no legal input sequence shows it the energy of uguisu_half_c_1 (A, B and Y) or of the clocked cell's Y. Those figures are checked only by the characteriser's own runs. The input-pin energy of a Half-C cell is the small difference of nearly equal charges drawn on the two edges, so it depends on the state sequence and is much smaller than the figure that signoff's own sequence gives (for the clocked cell's A, 0.011 fJ in the characterisation run recorded in reports/ci_budget.md against 0.24 fJ in a signoff arcs run of the same day).
