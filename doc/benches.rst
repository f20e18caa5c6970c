Storage-cell benches
====================

The write, hold-margin and falling-edge benches judge a flip-flop's latches where static timing cannot, because every latch of the library is ratioed. Each bench is a Python command under ``uguisu/studies/`` that signoff runs once for each corner and temperature point of the rows that use it (``[[bench]]`` entries of ``signoff/uguisu.toml`` and ``signoff/uguisu_skew.toml``). A command reads the point from signoff's environment (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``), writes its ngspice decks and run folders under ``SIGNOFF_DIR``, prints its figures as ``name = value`` and exits non-zero when a simulation fails, a file or table is missing, or a state cannot be decided. The netlist is the one that signoff passes, which is the extracted cell in a sign-off run and the schematic under ``signoff sim --schematic``.

The benches take their CLK pulses and CLK transition from the library's Liberty files. At a Liberty corner's own point (the corner whose name is ``SIGNOFF_CORNER``, at that file's temperature) the figures are the ones of that corner's file, which the bench finds by its ``default_operating_conditions``, because two files (slow_1p08V_125C and cold_1p08V_m40C) share 1.08 V. At every other point, such as tt at -40 C or sf, they are the cell's longest figures over all Liberty files, because a design that is timed at every Liberty corner with one clock applies at least those. A cell that a file which must hold it leaves out has no figure at that point. Its own rows then fail, because the bench prints none of its judged figures, while the other cells of the same run are judged as usual. A file that holds the cell without the figure, or that cannot be read, fails the bench. Input edges are straight ramps at the kit's fastest slew (18.6 ps between the 20 and 80 % points). Stored states are set by ``.ic`` on the storage nodes (M, MN, S and SN of the ACFF), and each bench checks that the state took before it judges anything.

Write
-----

Four copies of the cell share one CLK, one for each previous state and D. CLK starts high, D moves to its new value 1 ns before CLK falls, and CLK then goes low for the CLK-low pulse and high for the CLK-high pulse that the library promises at the point (the least values of the ``min_pulse_width`` tables of pin CLK, chosen as above). Q is judged 3 ns after the last falling edge. The bench takes one or more cells (``python -m uguisu.studies.write CELL ...``), and every figure carries the cell's prefix (``acff_`` for uguisu_acff_1).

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
