Storage-cell benches
====================

The write, hold-margin and falling-edge benches judge a flip-flop's latches where static timing cannot, because every latch of the library is ratioed. Each bench is a Python command under ``uguisu/studies/`` that signoff runs once for each corner and temperature point of the rows that use it (``[[bench]]`` entries of ``signoff/uguisu.toml`` and ``signoff/uguisu_skew.toml``). A command reads the point from signoff's environment (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``), writes its ngspice decks and run folders under ``SIGNOFF_DIR``, prints its figures as ``name = value`` and exits non-zero when a simulation fails, a file or table is missing, or a state cannot be decided. The netlist is the one that signoff passes, which is the extracted cell in a sign-off run and the schematic under ``signoff sim --schematic``.

The benches take their CLK pulses and CLK transition from the library's Liberty files. At a Liberty corner's own point (the corner whose name is ``SIGNOFF_CORNER``, at that file's temperature) the figures are the ones of that corner's file, which the bench finds by its ``default_operating_conditions``, because two files (slow_1p08V_125C and cold_1p08V_m40C) share 1.08 V. At every other point, such as tt at -40 C or sf, they are the cell's longest figures over all Liberty files, because a design that is timed at every Liberty corner with one clock applies at least those. A cell that a file which must hold it leaves out has no figure at that point. Its own rows then fail, because the bench prints none of its judged figures, while the other cells of the same run are judged as usual. A file that holds the cell without the figure, or that cannot be read, fails the bench. Input edges are straight ramps at the kit's fastest slew (18.6 ps between the 20 and 80 % points). Stored states are set by ``.ic`` on the storage nodes (M, MN, S and SN of the ACFF), and each bench checks that the state took before it judges anything.

Write
-----

Four copies of the cell share one CLK, one for each previous state and D. CLK starts high, D moves to its new value 1 ns before CLK falls, and CLK then goes low for the CLK-low pulse and high for the CLK-high pulse that the library promises at the point (the least values of the ``min_pulse_width`` tables of pin CLK, chosen as above). CLK reaches the four CLK pins through 100 ohm, as from a driver, which adds about 2 ps of RC to each edge of uguisu_acff_1 (100 ohm times the 22 fF of the four CLK pins in lib/uguisu_typ_1p20V_25C.lib). Q must be within 10 % of VDD of its rail both 3 ns and 15 ns after the last falling edge, and the transient takes steps of at most 2 ps, kept off the grid on which ngspice reaches a breakpoint a sliver short (Characterisation, Method). A latch left near its trip point resolves only after nanoseconds and can resolve to the wrong rail, and at the bare edge of writing whether it does turns on the step and on the RC of the clock edge. The cold pair that the library held before its confirmation at 2 ps (4.017 ns low and 1.572 ns high, kept in tests/cases/benches/bare_edge_cold.lib) loses the capture of 1 over a stored 0 on the extracted netlist, whose Q still read 1.05 V of 1.08 V 3 ns after the cycle, and tests/test_benches_crosscheck.py keeps that case. The bench takes one or more cells (``python -m uguisu.studies.write CELL ...``), and every figure carries the cell's prefix (``acff_`` for uguisu_acff_1).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - ``acff_failures``
     - cases whose Q does not end within 10 % of the rail of D (the spec rows allow 0)
   * - ``acff_liberty_low_pulse_ps``, ``acff_liberty_high_pulse_ps``
     - the pulses that were judged, printed only where the library promises them

The bench is one transient for each cell and point. The least pulses that write are not searched in CI. The envelope study, ``make envelope``, searches them at the ten points (tt, ss, ff, sf and fs at -40 C and 125 C) on the extracted netlist, with the write bench's cycle: the CLK-low pulse with a 20 ns CLK-high pulse after it, then the CLK-high pulse after a CLK-low pulse of twice the least. Each is searched on the grid 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10 and 20 ns and bisected in 7 steps inside the first interval that writes, and no pulse shorter than the full swing of the clock ramp is tried. It writes reports/acff_sizing_extracted.md, whose table doc/cells.rst shows with the run named. At one point (fs, 1.08 V, 125 C, on the extracted netlist) the bench took 42 s of CPU with the search and the other two benches 8 s (hold margin) and 13 s (falling edge), run by hand with signoff's environment on 2026-12-23 at 14:03 and 14:04 UTC; without the search, the write bench is one transient.

Hold margin
-----------

For each CLK level, stored value and D, every node of the latch that holds (M and MN with CLK = 1, S and SN with CLK = 0) rests at its level from an operating point. The node is then forced through 1 ohm from its own rail towards the other, and the trip point of each element that reads it is the forced voltage at which that element's output crosses it (the master forward inverter for M, the master feedback element for MN, the slave forward inverter for S, the slave feedback element and the output inverter for SN). The margin is the distance from the resting level to the trip point, and ``acff_min_mv`` is the least over the 16 cases. The least margin of each node is printed too (``m_min_mv`` and so on). With CLK = 0 the open master follows D, so the AC pairs of both latches are set by D.

An element that never trips within the sweep, or a node that does not rest within 10 % of its rail, fails the bench.

Falling edge
------------

The falling CLK edge is a straight ramp whose 20 to 80 % share lasts the CLK ``max_transition`` of Liberty. Each copy stores Q, and its D toggles to the other value at one of 17 times: 16 evenly spaced from one full ramp before the 50 % point of CLK to half a ramp after it, and one 0.3 ns before the ramp starts. Both stored values are run, 34 copies in one transient. ``race_failures`` counts the copies whose Q crosses half the supply at any time or does not end within 10 % of its stored rail, 3 ns after the ramp, over every cell that the command names, and ``acff_race_failures`` gives the ACFF's share. ``race_failures`` is printed only when every cell has a CLK ``max_transition`` at the point. The ACFF's CLK ``max_transition`` was chosen from this bench (Design review, row R11).

Single-node strikes
-------------------

The seu_dice bench (``python -m uguisu.studies.seu_dice uguisu_dice_acff_1``) strikes one storage node of the DICE ACFF at a time. A strike is a double-exponential current source with a 5 ps rise and a 50 ps fall time constant, whose integral is the charge. A node that holds 1 is struck by a source from the node to VSS, so charge leaves it as at an NMOS drain. A node that holds 0 is struck by a source from VDD into the node, as at a PMOS drain. The node is reached by its schematic name in the instance (``xdut.m_u``).

Every storage node (M_u, M_l, MN_u, MN_l, S_u, S_l, SN_u and SN_l) is struck in both held states, with D equal to and opposite to the stored value, at 1, 2, 5, 10, 20, 50, 100 and 200 fC, which makes 256 cases. CLK is held at the level where the struck node's latch holds (1 for the master, 0 for the slave). While CLK = 0 the master is open and follows D, so its nodes are expected at the values that D writes. CLK and D are at their levels from t = 0. Each storage node is held at its expected value through a 1 S behavioural conductance until 10 ps, which is released by 20 ps, so the cell never has to write a state (it may not write at ss, 1.08 V, -40 C). The strike starts at 0.5 ns.

The strike is taken to end five fall time constants after it starts, and a behavioural flag source is armed 300 ps later, at 1.05 ns. The flag is raised at the first time point where every storage node is within 10 % of the rail of its expected value and Q and Q_N are within 10 % of their right rails (recovered), or where every node of the struck latch is within 10 % of its flipped rail (upset), and ``stop when`` on the flag ends the transient. A node near the wrong rail does not raise the flag. A run that raises no flag goes on to 1 us after the strike with CLK held and is judged there. The arming is a node of the deck of its own, ``v(arm)``, which steps to 1 at 1 fs before the arming time and is written beside the other vectors, and the flag reads it. The bench judges every case again from its written waveforms, at the same point, and takes the arming of each time point from that vector, never from the printed time. At a breakpoint ngspice's time can lie a few units of the last place below the arming time (1.55e-9 s less 4.1e-25 s with a strike fall time of 150 ps), where a flag reading ``time >= 1.55e-09`` was still low while a judge reading the ten-digit time counted the point as armed, so the two disagreed and the case failed. An arming vector that is missing, not 0 or 1, falls back to 0, or steps away from the arming time fails the case. A case is an upset unless every storage node is at its expected value and Q and Q_N are right when it is judged, so a state in which the two copies disagree is an upset. A run that stopped anywhere else, or ended before 1 us without settling, has no verdict and fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - ``single_node_upsets``
     - cases judged as upsets (the spec rows allow 0)
   * - ``sweep_max_fc``
     - the largest charge that was run
   * - ``recovery_max_ns``
     - the longest time from the strike until every storage node is back within 10 % of its expected rail for good, over the cases that recovered, and not printed when none did

Each upset is listed on standard error and in ``seu_dice/upsets.txt`` under ``SIGNOFF_DIR`` with its node, held Q, D, charge, corner and temperature, and is marked when the state was already wrong as the strike began. ``seu_dice/cases.txt`` holds the verdict and recovery time of every case. The cases are dealt to two workers (``--workers``), and each worker runs its share in one ngspice session. The session's control section sets each case by ``alter`` of DC sources and of the strike sources' ``exp`` parameters, runs the transient with a 100 ps maximum step, writes the case's table with ``wrdata`` and frees the plot with ``destroy all``. The ``stop when`` condition holds for every transient of the session. ngspice 45 prints "tran simulation interrupted" after each stop it makes. The bench accepts that line only right after a met stop condition and fails on any other error line, on a non-zero exit, and on a missing or garbled table.

ngspice sets no breakpoint at the start of an altered ``exp`` source. With a breakpoint at the strike alone, its steps along the tail grew to 45 ps and 20 fC went in as 20.7 fC. A piecewise-linear source that nothing reads therefore puts breakpoints every 25 ps through the strike and at the arming time. The integral of the source current is then within 0.9 % of the charge at 1, 20 and 200 fC (``tests/test_seu_dice.py``, tt, 25 C). On the schematic with 1 fF on each storage node, a condition of 256 cases took 12 to 16 CPU-seconds (reports/seu_dice_schematic.md). A case that runs to 1 us costs about 4 CPU-seconds for the DICE ACFF and 2 for the ACFF. Runs of 2026-12-23 on the same schematics compared the stop with runs to 1 us over every case, 256 of the DICE ACFF at ss, 1.08 V, -40 C (18.5 against 1036 CPU-seconds) and 128 of the ACFF at tt, 25 C (4.1 against 275 CPU-seconds, 35 upsets). Every verdict and every recovery time was the same.

The schematic study runs the same 256 cases at the eleven distinct strike conditions of both configurations (tt at 25 C, ss at -40 C and 125 C, and tt, sf, fs and ff at -40 C and 125 C) on a copy of the schematic with 1 fF from each storage node to VSS inside the subcircuit.

.. code-block:: text

   python -m uguisu.studies.seu_dice --schematic [SCHEMATIC] --workers 2 --report reports/seu_dice_schematic.md

The schematic defaults to ``cells/uguisu_dice_acff_1.spice``, and the copy is refused when its storage nodes differ from the bench's. The report gives the upsets, ``recovery_max_ns``, the runs that went to 1 us and the CPU time of each condition.

Second simulations
------------------

``tests/test_benches_crosscheck.py`` compares each kind of figure at one point with a deck that ngspice runs alone, on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - figure
     - second method
     - agreement
   * - hold margin
     - trip point of the output inverter alone, from the schematic's two devices, against the margin of SN at 0 V (tt, 25 C)
     - 10 mV
   * - write verdict
     - one write of D = 1 over Q = 0 with a 2 ns and a 60 ps CLK-low pulse (tt, 25 C)
     - same verdict
   * - race verdict
     - D falling at 40 % of a 2.5 ns CLK fall, against the bench at 2.5 ns and at 0.25 ns (ff, 1.32 V, 125 C)
     - same verdict

``tests/test_seu_dice.py`` checks the strike bench in the same way, on the schematic at tt, 25 C:

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - figure
     - second method
     - agreement
   * - injected charge
     - trapezoidal integral of the strike source's current at 1, 20 and 200 fC
     - 2 %
   * - strike verdict
     - the same case run to 1 us without the stop, for 200 fC on M of the ACFF (stopped as an upset) and on M_u of the DICE ACFF (stopped as recovered)
     - same verdict
