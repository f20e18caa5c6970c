# CI budget

## Characterisation

This run was measured on 2026-12-22 at 20:45 UTC. The machine is shared and has 8 cores (AMD EPYC), with a load average of 1.3 when the run started. The characteriser used its own limit of 3 parallel ngspice workers. It characterised uguisu_half_c_1 and uguisu_clocked_half_c_1 on their `signoff extract` netlists at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, and wrote the three Liberty files that are committed under lib/.

    .venv/bin/python -m uguisu.characterise --out build/lib

| figure | value |
|---|---|
| wall time | 36.2 s |
| CPU time, the characteriser and its ngspice runs | 103.5 s (1.7 CPU-minutes) |
| ngspice sessions | 72 (24 for each corner) |

The characteriser reports the wall and CPU times itself, from `resource.getrusage` of its own process and its children. `/usr/bin/time` around the same run gave 36.7 s wall, 100.2 s user and 4.6 s system time.

Writing the Verilog models with `.venv/bin/python -m uguisu.views.verilog --lib-dir build/lib --out build/verilog` takes under a second. In the same session, `signoff run signoff/uguisu.toml --only logic,liberty,arcs` took 2.4 s of wall time.

## Whole CI run

`bash .ci/run` was run on a fresh clone of main with CI=true and an empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-22 at about 21:20 UTC (commit "Pinned environment, reference manual pages, README with the two commands and results"). The machine was otherwise shared.

| step | wall time |
|---|---|
| apt packages | 0 s |
| python environment | 29 s |
| build (`make`: layouts, extraction, LEF, characterisation, Verilog, shuttle_core through OpenROAD-flow-scripts) | 105 s |
| of which characterisation | 48.5 s wall, 95.9 CPU-s |
| tests and signoff (`make check`: 118 pytest cases, `signoff run signoff/uguisu.toml`) | 52 s |
| total | 186 s wall, 247 s user and 24 s system time |

The same script on all eight cores of the machine, one run earlier the same evening, took 161 s. The run covers the two Half-C cells and the first shuttle_core only, so it says nothing yet about the plan's estimate for the whole library, block and die.

## Whole CI run with the ACFF

`bash .ci/run` was run on a fresh clone of main with CI=true and an empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-23 between 03:36 and 04:01 UTC (commit "doc: the old slave order failed at every gap"). No other job of this session ran beside it. It exited 0, and both `signoff run signoff/uguisu.toml` and `signoff run signoff/uguisu_skew.toml` ended in SIGNOFF OPEN.

| step | wall time |
|---|---|
| apt packages | 0 s |
| python environment | 28 s |
| build (`make`: layouts, extraction, LEF, characterisation, Verilog, shuttle_core through OpenROAD-flow-scripts) | 729 s |
| of which characterisation, three cells at three corners, 3 workers on the 2 cores | 604.0 s wall, 1171.8 CPU-s |
| of which the OpenROAD-flow-scripts steps, as the flow's own summary gives them | 33 s |
| tests and signoff (`make check`: 331 pytest cases in 128.5 s, then both sign-off configurations) | 730 s |
| of which the spec group of signoff/uguisu.toml and of signoff/uguisu_skew.toml | 336 s and 260 s |
| total | 24 min 47 s wall, 43 min 11 s user time |

The characteriser's log line gives "8 cores", the count of the machine, not of the two cores that taskset left it. The run covers the three cells and shuttle_core with the ACFF chains and divider. It does not include the DICE cells, the strike benches or the die, so the plan's estimate for the whole library (library:ci:two_core_budget) is still open.

## Characterisation of uguisu_acff_1

These runs were measured on 2026-12-23 between 00:19 and 00:27 UTC on the same shared 8-core machine, while other work on it kept the load average between 3 and 7. They simulate the schematic (cells/uguisu_acff_1.spice, first sizes), because the cell has no layout yet. Each run characterised uguisu_acff_1 alone at one corner, from a scratch configuration under build/ that lists only that cell:

    .venv/bin/python -m uguisu.characterise build/trial/acff_only.toml --schematic --area uguisu_acff_1=50 --corner CORNER --out build/trial/timing

| corner | workers | wall time | CPU time |
|---|---|---|---|
| typ_1p20V_25C | 3 | 64.7 s | 175.1 s |
| slow_1p08V_125C | 3 | 64.9 s | 182.5 s |
| fast_1p32V_m40C | 3 | 64.9 s | 173.2 s |
| typ_1p20V_25C | 2 | 100.0 s | 188.9 s |

The three corners together took 531 CPU-seconds (8.8 CPU-minutes), so on the two cores of CI the cell takes about 5 minutes of wall time. Each corner runs nine ngspice sessions. The setup and hold tables are the largest part: a table of 16 points takes about 150 transients at a 10 ps step. The delay, setup and hold runs start in their held state from an operating point. Before that change, the same benches with preparing CLK edges in every run took 268 to 325 CPU-seconds a corner.

The whole library at three corners, with uguisu_acff_1 from its schematic and the Half-C cells from their extracted netlists, took 218.6 s wall and 631.4 CPU-seconds with 3 workers (`python -m uguisu.characterise --schematic-cell uguisu_acff_1 --area uguisu_acff_1=50 --out build/lib`). With every cell from its schematic (`python -m uguisu.characterise --schematic --area uguisu_acff_1=50 --out build/lib`), it took 211.6 s wall and 618.6 CPU-seconds.

At this cost one flip-flop uses more than a quarter of the library's budget of 30 CPU-minutes, and the plan has eight clocked cells, of which five are twice the size or more. The budget cannot be met by the present benches.

## The ACFF from its layout

These steps were timed on 2026-12-23 on the same shared 8-core machine, with the ACFF at the sizes of cells/uguisu_acff_1.spice and its generated layout. They are single runs of each step, not a CI record. The rows marked 03:00 were run between 03:00 and 03:30 UTC, after the layout kept its Metal2 clear of the rails and took its 56-site floorplan; the characterisation, the block flow and the extracted sizing study of that hour ran at the same time and shared the cores. The other rows were run between 00:35 and 01:30 UTC on the 70-site layout.

| step | command | wall time |
|---|---|---|
| the ACFF's layout alone (03:00) | `python -m uguisu.cells uguisu_acff_1` | 1 min 13 s |
| characterisation, three cells at three corners, 3 workers (03:00) | `python -m uguisu.characterise --out build/lib` | 428.9 s (1203.4 CPU-s) |
| shuttle_core through OpenROAD-flow-scripts, without the layouts (03:00) | the two commands of `make block` after `make cells` | 1 min 28 s |
| pytest, 322 cases | `python -m pytest -q` | 4 min 30 s |
| the library's sign-off, with the write, hold-margin and falling-edge benches at six points (03:00) | `signoff run signoff/uguisu.toml` | 1 min 37 s (spec group 96 s) |
| the skewed corners, the same benches at six points (03:00) | `signoff run signoff/uguisu_skew.toml` | 59 s (spec group 58 s) |

The write bench takes most of each spec group, because its least-pulse searches run about 25 transients at each point. The ACFF sizing study (`python -m uguisu.studies.acff_sizing`) is not part of CI. With 4 workers it took 3 min 59 s on the schematic and 7 min 49 s on the extracted netlist of the 70-site layout; with 3 workers, beside the characterisation, it took 11 min 44 s on the extracted netlist of the 56-site layout (03:00).

## Characterisation at four corners, with the pulse pair

This run was measured on 2026-12-23 between 07:37 and 07:48 UTC on the same 8-core machine, with no other job of this session beside it (load average 0.1 at its end). It characterised the three cells on their `signoff extract` netlists at the four Liberty corners, with 3 workers, and wrote the four files that are committed under lib/ (byte for byte the same as an earlier run of the same code at 07:20).

    .venv/bin/python -m uguisu.characterise --out build/lib

The characteriser records the CPU time of every ngspice process that it starts (from `os.wait4` as it reaps the process) and sums it by corner and cell. Its own Python adds about 20 CPU-seconds to the total.

| cell | typ_1p20V_25C | slow_1p08V_125C | cold_1p08V_m40C | fast_1p32V_m40C | total |
|---|---|---|---|---|---|
| uguisu_half_c_1 | 5.1 s | 4.7 s | 4.6 s | 4.0 s | 18.4 s |
| uguisu_clocked_half_c_1 | 22.7 s | 27.6 s | 24.2 s | 22.4 s | 96.9 s |
| uguisu_acff_1 | 440.6 s | 467.6 s | 66.9 s | 375.4 s | 1350.5 s |
| all three | 468.4 s | 499.9 s | 95.7 s | 401.8 s | 1465.8 s |

| figure | value |
|---|---|
| wall time | 604.7 s |
| CPU time, the characteriser and its ngspice runs | 1486.6 s (24.8 CPU-minutes) |

At cold_1p08V_m40C the ACFF's pulse pair finds no CLK-low pulse up to 20 ns that writes every case, so its other parts are not run there and its 66.9 s are the pulse search alone. At the other corners the pulse pair search runs about 130 four-instance transients a corner (200 to 280 s of wall time in trial runs of the search alone between 07:05 and 07:20), which makes the ACFF's cost per corner about the same as before, although the two single-level pulse jobs are gone. The budget of uguisu: architecture (section 5) is about 20 CPU-seconds a corner for a 22-device flip-flop, so the ACFF is still about 20 times over it.

## Characterisation at four corners, ACFF on its front

This run was measured on 2026-12-23 between 09:14 and 09:33 UTC on the same 8-core machine, with the ACFF at its front sizing (cells/uguisu_acff_1.spice, candidate c04 of the front search) and the two ACFF sizing studies running beside it with 2 and 3 workers, so its wall time is longer than it would be alone. It wrote the four files committed under lib/.

    .venv/bin/python -m uguisu.characterise --out build/lib

| cell | typ_1p20V_25C | slow_1p08V_125C | cold_1p08V_m40C | fast_1p32V_m40C | total |
|---|---|---|---|---|---|
| uguisu_half_c_1 | 4.0 s | 4.2 s | 4.5 s | 3.9 s | 16.6 s |
| uguisu_clocked_half_c_1 | 22.3 s | 23.1 s | 23.6 s | 22.2 s | 91.2 s |
| uguisu_acff_1 | 430.1 s | 451.0 s | 826.1 s | 425.5 s | 2132.7 s |
| all three | 456.4 s | 478.3 s | 854.2 s | 451.6 s | 2240.5 s |

| figure | value |
|---|---|
| wall time | 1102.1 s |
| CPU time, the characteriser and its ngspice runs | 2265.2 s (37.8 CPU-minutes) |

The ACFF now writes at cold_1p08V_m40C, and its cold corner costs about twice each other corner, because its pulses there are 1.5 to 6.3 ns long and every transient of the pulse pair, setup and hold searches grows with them. Characterisation of the library so far is 37.8 CPU-minutes against the 30 CPU-minutes that uguisu: architecture (section 5) allows the whole library of ten cells.

## Characterisation at four corners, pulse pair with push-out

This run was measured on 2026-12-23 between 12:51 and 13:11 UTC on the same 8-core machine, with the ACFF at its front sizing in the floorplan that puts the two passes side by side, and with the pulse pair held to a CLK to Q push-out of 10 % at 10 ps steps (doc/characterisation.rst). A `make block` run (about 1 minute) and the extracted ACFF sizing study with 2 workers ran beside it for most of its time, so its wall time is longer than it would be alone. It wrote the four files committed under lib/.

    .venv/bin/python -m uguisu.characterise --out build/lib

| cell | typ_1p20V_25C | slow_1p08V_125C | cold_1p08V_m40C | fast_1p32V_m40C | total |
|---|---|---|---|---|---|
| uguisu_half_c_1 | 4.3 s | 6.1 s | 4.5 s | 4.1 s | 19.0 s |
| uguisu_clocked_half_c_1 | 24.7 s | 24.2 s | 24.1 s | 22.5 s | 95.5 s |
| uguisu_acff_1 | 564.2 s | 657.2 s | 1068.0 s | 564.8 s | 2854.2 s |
| all three | 593.2 s | 687.5 s | 1096.6 s | 591.4 s | 2968.7 s |

| figure | value |
|---|---|
| wall time | 1189.6 s |
| CPU time, the characteriser and its ngspice runs | 2998.5 s (50.0 CPU-minutes) |

The pulse pair alone took 250 to 280 s of wall time on one core each at typ, slow and fast in a trial run of that job by itself (12:44 to 12:49 UTC, about 115 four-instance transients a corner), against about 130 transients before the push-out; each transient now takes 10 ps steps instead of 20 ps and starts from a nominal cycle of 20 ns pulses. The ACFF's cost per corner rose by a third, and the library's characterisation is 50.0 CPU-minutes against the 30 CPU-minutes that uguisu: architecture (section 5) allows the whole library of ten cells.

## Where the ACFF's characterisation goes, at one corner

Measured on 2026-12-23 by characterising typ_1p20V_25C alone with 3 workers, once before and once after the change below (runs that ended at 13:41 and 14:11 UTC), and reading the CPU time of each job's ngspice process (from `os.wait4`) and the analyses in its log. Each job is one ngspice session that stays open for all its transients, so start-up and model loading (0.2 to 0.7 s a session, the `_held` and `op` sessions beside each job) is a small part.

| job | transients | CPU before | CPU after | per transient, after |
|---|---|---|---|---|
| pulse pair (4 instances, 4 CLK transitions) | 106 | 270.5 s | 253.3 s | 2.4 s |
| setup, D rising | 152 | 62.1 s | 41.1 s | 0.27 s |
| setup, D falling | 150 | 64.2 s | 44.0 s | 0.29 s |
| hold, D rising | 148 | 52.5 s | 32.9 s | 0.22 s |
| hold, D falling | 150 | 59.3 s | 40.5 s | 0.27 s |
| static (leakage, capacitance, pin energy) | 50 | 30.7 s | 31.1 s | 0.62 s |
| CLK to Q, Q rising | 51 | 13.1 s | 13.3 s | 0.26 s |
| CLK to Q, Q falling | 51 | 11.8 s | 11.9 s | 0.23 s |
| the ACFF at the corner | 858 | 564 s | 468 s | |

The transients are bisection steps: each of the 16 setup or hold points takes its two bracket ends and 7 halvings (9 runs), each CLK transition of the pulse pair takes about 9 runs for each level's own least, 9 for the common stretch where it is needed, and one cycle of 20 ns pulses for the nominal CLK to Q. The pulse pair costs most because each of its transients holds four instances at 10 ps steps.

The change: a setup or hold run went on for twice the CLK ramp, twice CLK to Q and twice Q's transition, plus 0.2 ns, after the CLK ramp had ended. The ramp is no longer in that window, since the run already waits for it, so a run at the slowest CLK (2.5 ns slew, 4.2 ns ramp) ends 8.4 ns sooner. Setup and hold fell from 238 s to 159 s. Every table of the four Liberty files built this way was compared with the files of the earlier method by `python -m uguisu.views.libdiff` (see the section below).

The budget of uguisu: architecture (section 5) is about 20 CPU-seconds a corner for a 22-device flip-flop. At 468 s the ACFF is still 23 times over it, and the pulse pair alone is 13 times over it. Parallel instances, brackets that close in fewer steps and transients that stop once Q has settled are not built.

## Bench cost

Measured with `/usr/bin/time` around `signoff run signoff/uguisu.toml --only spec` and `signoff run signoff/uguisu_skew.toml --only spec` (user CPU of signoff and every bench it starts) on 2026-12-23. The four points of uguisu and the eight of uguisu_skew each run the write, hold-margin and falling-edge benches of the ACFF.

| | uguisu (4 points) | uguisu_skew (8 points) | both |
|---|---|---|---|
| write bench with its least-pulse search (14:01 UTC) | 277 s | 511 s | 788 s (13.1 CPU-minutes) |
| write bench as one transient a point (14:15 UTC) | 97 s | 184 s | 281 s (4.7 CPU-minutes) |

At one point (fs, 1.08 V, 125 C, run by hand with signoff's environment at 14:03 and 14:04 UTC) the write bench took 42 s with its search, the hold-margin bench 8 s and the falling-edge bench 13 s. The least-pulse search is now the envelope study, `make envelope`, outside CI. The three benches at every point are 4.7 CPU-minutes against the 2 of issue 18 and the 4 of uguisu: architecture (section 11); the falling-edge bench (34 instances of the cell in one 5.5 ns transient) is about half of it.

## Characterisation at four corners, setup and hold windows after the CLK ramp

This run was measured on 2026-12-23 between 14:14 and 14:32 UTC on the same 8-core machine, with 3 workers, and two `signoff run --only spec` runs (about a minute) beside it. It wrote its files into build/lib_new.

    .venv/bin/python -m uguisu.characterise --out build/lib_new

| cell | typ_1p20V_25C | slow_1p08V_125C | cold_1p08V_m40C | fast_1p32V_m40C | total | budget |
|---|---|---|---|---|---|---|
| uguisu_half_c_1 | 4.0 s | 4.1 s | 4.1 s | 4.4 s | 16.6 s |  |
| uguisu_clocked_half_c_1 | 21.5 s | 22.4 s | 24.2 s | 25.0 s | 93.1 s |  |
| uguisu_acff_1 | 479.6 s | 529.9 s | 955.5 s | 485.6 s | 2450.6 s | 80 s (20 s a corner) |
| all three | 505.1 s | 556.4 s | 983.8 s | 515.0 s | 2560.3 s | |

| figure | value |
|---|---|
| wall time | 1056.0 s |
| CPU time, the characteriser and its ngspice runs | 2585.6 s (43.1 CPU-minutes) |

Equality: `python -m uguisu.views.libdiff lib/FILE build/lib_new/FILE` for each of the four files found 68 tables in each and no difference in any value, and the files differ only in the command named in their first line. Each constraint is the passing end of a bisection, so a run that ends sooner gives the same table wherever every pass and fail is the same. The committed files under lib/ are therefore kept. The delay and slew tables, the pulse pairs and the static job are untouched by the change.

The budget of uguisu: architecture (section 5) is 30 CPU-minutes for the library of ten cells at four corners, about 20 CPU-seconds a corner for a 22-device flip-flop. The three cells built so far take 43.1 CPU-minutes, and the ACFF alone is 2451 s, 31 times its 80 s.

## Whole CI run on two cores, after the bench and window changes

`bash .ci/run` was run on a fresh clone of main (commit "libdiff tests: one table of edges") with CI=true and an empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-23 between 14:51 and 15:24 UTC, under `/usr/bin/time`. Other work of this session ran beside it on the other six cores only (`taskset -c 2-7`). It exited 0, and both sign-off configurations ended in SIGNOFF OPEN.

| step | wall time | budget of uguisu: architecture (section 11), 2 cores |
|---|---|---|
| apt packages | 0 s | |
| python environment | 32 s | 2 min |
| build (`make`) | 1609 s | |
| of which characterisation, three cells at four corners, 3 workers on the 2 cores | 1514.4 s wall, 2784.7 CPU-s | 15 min for ten cells |
| of which the OpenROAD-flow-scripts steps, as the flow's own summary gives them | 34 s | 5 min |
| tests and signoff (`make check`: 403 pytest cases in 85.9 s, then both sign-off configurations) | 313 s | |
| of which the spec group of signoff/uguisu.toml and of signoff/uguisu_skew.toml | 104 s and 107 s | 2 min for the three benches |
| total | 32 min 34 s wall; 3415 s user and 56 s system time (57.9 CPU-minutes) | 60 min, 84 min for the whole plan |

Characterisation by cell and corner in this run, in ngspice CPU-seconds:

| cell | typ_1p20V_25C | slow_1p08V_125C | cold_1p08V_m40C | fast_1p32V_m40C | total |
|---|---|---|---|---|---|
| uguisu_half_c_1 | 3.9 s | 4.2 s | 4.1 s | 3.8 s | 16.0 s |
| uguisu_clocked_half_c_1 | 21.9 s | 22.5 s | 22.8 s | 21.8 s | 89.0 s |
| uguisu_acff_1 | 521.7 s | 620.7 s | 1006.2 s | 510.3 s | 2658.9 s |

The characteriser's log line gives "8 cores", the machine's count, not the two that taskset left it. The run covers three of the ten cells and shuttle_core with the ACFF chains and divider, without the DICE cells, strike benches or die. Over their budgets: characterisation at 46.4 CPU-minutes (2785 s) against 30 CPU-minutes for the whole library, of which the ACFF's 2659 s is 33 times its 80 s; and the write, hold-margin and falling-edge benches at every point at 4.7 CPU-minutes against 2 (section "Bench cost" above). The two-core wall time of this run, 32 min 34 s, is within 60 minutes, and the row library:ci:two_core_budget carries these figures.

## Strike bench of the DICE ACFF

The seu_dice bench runs the 256 cases of one condition in two ngspice sessions, one a worker, and stops each case once every storage node and output has settled or the struck latch sits at its flipped rails. `python -m uguisu.studies.seu_dice --schematic --workers 2` on the schematic at this revision's sizes (finished 2026-12-23, 19:21 UTC, reports/seu_dice_schematic.md) took 12.1 to 16.0 ngspice CPU-seconds a condition and 158 CPU-seconds for the eleven distinct conditions, about 0.055 s a case, and no case ran to 1 us. uguisu: architecture (section 11) counts 6144 single-node runs of seu_dice and seu_dice_ff at the twelve conditions at 0.1 s a run, 5.1 CPU-minutes for each of the two cells. At the measured rate the DICE ACFF's twelve conditions take about 2.9 CPU-minutes. A case that runs to 1 us costs about 4 CPU-seconds, so every 19 such cases add a condition's worth. The bench has not yet run in signoff on an extracted netlist, which is larger than the schematic.

Characterisation of the DICE ACFF on its schematic (commit bfd5034's sizes, `python -m uguisu.characterise --schematic-cell uguisu_dice_acff_1 --area uguisu_dice_acff_1=200 --workers 2`, 2026-12-23 from 18:32 UTC, reports/dice_acff_characterisation.md) took 598.1, 673.1 and 525.9 ngspice CPU-seconds at the typical, slow and fast corners, and 8.3 s at the cold corner, which the cell is left out of. That is 30 CPU-minutes for one cell at three corners, against the 30 CPU-minutes that section 11 gives the whole library.

## Characterisation at its own time steps (characterisation-cost issue)

Each kind of run now takes its own largest time step, a failed setup, hold or pulse-pair run ends at its pushed-out limit, and the characteriser starts one worker on each CPU that its process may use (doc/characterisation.rst, Method). The runs below were made on 2026-12-24 on the same 8-core machine, each with 8 workers unless said, and the figures are ngspice CPU-seconds as the characteriser records them (`os.wait4` of each process).

    .venv/bin/python -m uguisu.characterise --reference --out tests/cases/reference_lib   # before: every run at its print step, 00:19 to 00:32 UTC
    .venv/bin/python -m uguisu.characterise --out build/lib                                # after: 00:49 to 00:52 UTC

| cell | corner | before | after |
|---|---|---|---|
| uguisu_half_c_1 | typ_1p20V_25C | 4.0 s | 4.7 s |
| uguisu_half_c_1 | slow_1p08V_125C | 4.1 s | 4.5 s |
| uguisu_half_c_1 | cold_1p08V_m40C | 4.0 s | 4.7 s |
| uguisu_half_c_1 | fast_1p32V_m40C | 3.7 s | 4.8 s |
| uguisu_clocked_half_c_1 | typ_1p20V_25C | 21.9 s | 22.9 s |
| uguisu_clocked_half_c_1 | slow_1p08V_125C | 22.5 s | 25.5 s |
| uguisu_clocked_half_c_1 | cold_1p08V_m40C | 22.2 s | 28.6 s |
| uguisu_clocked_half_c_1 | fast_1p32V_m40C | 20.9 s | 24.2 s |
| uguisu_acff_1 | typ_1p20V_25C | 477.6 s | 217.8 s |
| uguisu_acff_1 | slow_1p08V_125C | 536.3 s | 233.4 s |
| uguisu_acff_1 | cold_1p08V_m40C | 961.2 s | 301.8 s |
| uguisu_acff_1 | fast_1p32V_m40C | 460.9 s | 206.6 s |
| all | four corners | 2558.8 s (750.2 s wall) | 1095.9 s (184.8 s wall) |

The Half-C cells' runs are the same in both, so their rise is the contention of the run: the after run was shorter and kept all eight workers busy for most of its time, and a run of the three cells at typ_1p20V_25C alone with 3 workers (00:30 UTC) gave 4.2 s and 22.2 s. The ACFF takes 959.6 CPU-seconds over the four corners and 301.8 at its dearest, against the issue's 1000 and 350, and the present library's characterisation took 184.8 s of wall time against 4 minutes.

Where the ACFF's time went at cold_1p08V_m40C, from a run of that corner alone with 8 workers (01:03 UTC on 2026-12-24, pulse pair at 5 x its print step, the others as now): pulse pair 110.5 s, hold 93.8 s, setup 69.0 s, static 18.7 s, CLK to Q tables 19.4 s. At typ_1p20V_25C with 3 workers and the pulse pair at 10 x (00:30 UTC): pulse pair 41.4 s, hold 65.2 s, setup 44.9 s, static 16.8 s, CLK to Q tables 23.9 s.

Accuracy: `python -m uguisu.views.libdiff tests/cases/reference_lib/FILE build/lib/FILE` found every figure of the four files within its tolerance. The largest differences, as a share of their allowance, were 0.392 at typ_1p20V_25C (D's rise energy with CLK high, -1.645 fJ against -1.579 fJ), 0.435 at slow_1p08V_125C (least CLK-high pulse at 0.516 ns, 0.9554 ns against 0.9471 ns), 0.408 at cold_1p08V_m40C (least CLK-high pulse at 18.6 ps, 1.5848 ns against 1.5719 ns) and 0.629 at fast_1p32V_m40C (least CLK-high pulse at 18.6 ps, 0.1911 ns against 0.1887 ns). The reference set itself equals the files committed under lib/ before the change in every figure. With the pulse pair at 10 x its print step (the run of 00:35 UTC) the least CLK-high pulse at fast_1p32V_m40C and 0.516 ns read 0.7524 ns against 0.6705 ns, 6.1 times its allowance, so the pulse pair takes 7 x (the run of 00:49 UTC above), which a run of the pulse pair alone at 5 x, 7 x and 3 x at that corner bracketed (00:40 to 00:46 UTC: 0.6709, 0.6728 and 0.6698 ns).

Root search: a regula falsi on CLK to Q against the offset, ending at 1 ps or 0.5 %, was run in place of the bisection for setup and hold at typ_1p20V_25C (00:30 UTC, a scratch patch that is not committed). It took 47.0 CPU-s for setup and 70.6 for hold against 44.9 and 65.2 for the bisection in the run beside it, and three hold entries fell outside 2 % of the reference, because the bisection's own last interval is up to 20 ps wide. On model curves (no simulator) it took 9.9 runs a point against 9.2 for seven halvings over brackets of 0.05 to 1.3 ns, and fewer only on brackets of 0.1 ns or less. It does not pay, so the bisection is kept.

DICE ACFF: uguisu_dice_acff_1 on its schematic at typ_1p20V_25C (`python -m uguisu.characterise tests/cases/library_with_dice.toml --schematic-cell uguisu_dice_acff_1 --area uguisu_dice_acff_1=200 --cell uguisu_dice_acff_1 --corner typ_1p20V_25C --workers 4`, 00:54 UTC) took 198.9 CPU-s, and the same run with `--reference` (00:56 to 01:01 UTC) 474.9 CPU-s. libdiff between the two found one figure past its tolerance: hold of D falling at 18.6 ps on D and 2.507 ns on CLK, -0.2319 ns against -0.2388 ns (1.5 times its allowance of 4.6 ps). The DICE ACFF's own reference set is made when its layout lands, and this entry is the first thing that reference must settle.

Projection for the ten cells of uguisu: architecture (section 1) at four corners, in ngspice CPU-seconds, from the measured figures above and these runs of 2026-12-24 on the schematics at typ_1p20V_25C with 3 workers each (`python -m uguisu.characterise` through `run.characterise` with `source="schematic"`, 01:26 to 01:28 UTC): uguisu_acff_1 135.5 s (pulse pair 36.9, setup 28.8, hold 41.9, CLK to Q tables 18.0, static 9.8) and uguisu_dice_acff_1 234.5 s (pulse pair 66.4, setup 48.8, hold 71.0, CLK to Q tables 31.1, static 17.2), and reports/kit_reference.md (sg13g2_dfrbp_1, 34 devices, 126.9 s at typ on its schematic). The ACFF's extracted netlist costs 1.57 times its schematic at typ (212.7 s in the CI run below against 135.5 s), and its four corners cost 4.51 times its typ corner (957.7 s against 212.7 s), the three corners other than cold 3.02 times. Both factors are taken for every cell.

| cell | devices | how it is counted | CPU-s |
|---|---|---|---|
| uguisu_half_c_1 | 2 | measured, CI run below | 16 |
| uguisu_clocked_half_c_1 | 4 | measured, CI run below | 89 |
| uguisu_acff_1 | 22 | measured, CI run below | 958 |
| uguisu_dice_acff_1 | 44 | 234.5 x 1.57 at typ, x 3.02 for typ, slow and fast; at cold only its pulse pair, which finds no pulse (8 s in the run of 2026-12-23) | 1120 |
| uguisu_dice_ff_1 | 48 | sg13g2_dfrbp_1's 126.9 x 48 / 34, x 1.57, x 4.51 | 1270 |
| uguisu_sync2_acff_1 | 44 | the ACFF's tables serve its stages; per corner a pulse pair and a min_period search on the whole cell (1.5 and 1 times the ACFF's extracted pulse pair of 58 s) and one confirmation point of each table (0.3 times the ACFF's setup job at twice the devices), x 4.51 | 780 |
| uguisu_sync2_dice_1 | 88 | the same from the DICE ACFF's extracted estimates (pulse pair 104 s, setup 77 s), x 3.02 | 930 |
| uguisu_sync3_dice_1 | 132 | 1.5 times uguisu_sync2_dice_1 | 1390 |
| uguisu_reset_sync_dice_1 | about 110 | its 55-device resettable stage as a flip-flop (55 / 44 of the DICE ACFF's 368 s a corner) with recovery and removal (two more constraint jobs of 96 s), at four corners because it writes only D = 0, and 300 s for the whole cell | 3240 |
| uguisu_reset_hold_buf_1 | about 16 | combinational, the clocked Half-C cell's 89 s x 16 / 4 | 360 |
| total | | | 10150 (169 CPU-minutes) |

The projection is 169 CPU-minutes against the 105 of section 11, and 21 minutes of wall time on eight cores if the work spreads evenly. The synchronisers and the reset synchroniser are the least certain rows, because no part of them exists yet; the reset synchroniser alone is a third of the total, and the plan's 30 CPU-minutes for it assumed about half of these runs.

Whole CI runs after the change (commit ba0f1e0, "Characterisation at its own time steps"), each `bash .ci/run` on a fresh clone with CI=true and an empty HOME, under `/usr/bin/time -v`, on 2026-12-24:

| step | eight cores, 01:15 to 01:24 UTC | two cores (`taskset -c 0,1`), 01:53 to 02:09 UTC |
|---|---|---|
| apt packages | 0 s | 0 s |
| python environment | 25 s | 29 s |
| build (`make`) | 283 s | 595 s |
| of which characterisation | 184.4 s wall, 1079.0 CPU-s, 8 workers | 511.8 s wall, 1006.6 CPU-s, 2 workers |
| tests and signoff (`make check`) | 198 s (619 pytest cases in 120.8 s) | 316 s (619 pytest cases in 105.1 s) |
| total | 8 min 26 s wall, 1849.6 CPU-s (30.8 CPU-minutes) | 15 min 40 s wall, 1661.3 CPU-s (27.7 CPU-minutes) |

Both runs exited 0, and both configurations ended in SIGNOFF OPEN with liberty (79 items) and arcs (271 items) passing at all four corners. uguisu_acff_1 took 957.7 CPU-s over the four corners on eight cores (212.7, 229.2, 315.9 and 199.9 s) and 888.9 CPU-s on two (191.8, 217.9, 284.3 and 194.9 s). In the eight-core run a study of the kit's sg13g2_dfrbp_1 (2 workers, 85 s) ran beside the build for part of its time. The two-core run was pinned to cores 0 and 1 while other work of the session ran on the other six cores. An earlier two-core run of the same commit (01:25 UTC) was stopped during its characterisation by a command of the session that ended every process whose command line matched the characteriser's, and it is not counted.

## Pulse pair confirmed at 2 ps and judged 15 ns after its cycle

The pulse pair's search now takes steps of up to 2 x its print step instead of 7 x, judges each cycle 15 ns after its last edge instead of 3 ns, and confirms the pair it finds at steps of at most 2 ps against a cycle of 20 ns pulses run again at that step (doc/characterisation.rst, Method). The write bench takes steps of at most 2 ps and a transient to 15 ns after the last CLK fall instead of 50 ps and 3 ns. Whole CI runs of commit d60dd75, each `bash .ci/run` on a fresh clone with CI=true and an empty HOME, under `/usr/bin/time -v`, on 2026-12-24:

| step | eight cores, 18:12 to 18:32 UTC | two cores (`taskset -c 0,1`), 18:43 to 19:24 UTC |
|---|---|---|
| apt packages | 0 s | 0 s |
| python environment | 35 s | 42 s |
| build (`make`) | 862 s | 1758 s |
| of which characterisation | 754.1 s wall, 3213.1 CPU-s, 8 workers | 1634.1 s wall, 3241.6 CPU-s, 2 workers |
| tests and signoff (`make check`) | 297 s (836 pytest cases in 195.9 s) | 639 s (836 pytest cases in 212.7 s) |
| total | 19 min 55 s wall, 4308.7 CPU-s (71.8 CPU-minutes) | 40 min 39 s wall, 4495.8 CPU-s (74.9 CPU-minutes) |

Both runs exited 0, and both configurations ended in SIGNOFF OPEN. In the eight-core run scratch ngspice runs of the load study below (up to six at a time, 18:20 to 18:36 UTC) ran beside the build for most of its characterisation, so its wall time is longer than the run alone would be. uguisu_acff_1 took 3028.2 CPU-s over the four corners on eight cores (676.8, 706.8, 970.9 and 673.7 s), 3.16 times the 957.7 s of ba0f1e0, and all of the rise is in its pulse pair. In runs of the pulse-pair job alone at typ_1p20V_25C (2026-12-24, 16:35 to 16:45 UTC, search at 7 x, scratch scripts that are not in the repository), the search took 69 s with cycles judged at 3 ns and 96 s at 15 ns, and the whole job 353 s with the confirmation: about 12 runs at 2 ps steps, four of them cycles of 20 ns pulses, cost 257 s.

Accuracy: `python -m uguisu.views.libdiff tests/cases/reference_lib/FILE build/lib/FILE` of a characterisation with these numerics (17:03 to 17:18 UTC, whose files are the committed ones) found every figure of the four files within its tolerance. The largest differences, as a share of their allowance, were 0.392 at typ_1p20V_25C (D's rise energy with CLK high), 0.357 at slow_1p08V_125C (setup of D falling at 18.6 ps, 1.7375 ns built against 1.75 ns in the set), 0.331 at cold_1p08V_m40C (D's rise energy with CLK high) and 0.466 at fast_1p32V_m40C (setup of D rising, 0.4962 ns built against 0.5009 ns in the set). The reference set was made again for this change (17:10 to 17:40 UTC, 4 workers, 6140.7 CPU-s).

Budget: both runs are within the 60 minutes of `.ci/run`, the two-core one with 19 minutes to spare, but characterisation alone is 53.6 CPU-minutes for three cells against the 30 that uguisu: architecture (section 5) allows the library of ten. The projection of the ten cells above scales each flip-flop row by the ACFF's own factor of 3.16, which holds only where a row's cost divides as the ACFF's does: about 31,100 CPU-s (518 CPU-minutes) against the 105 of section 11, which two cores could not run within 60 minutes. The finer steps are what press on the budget: each corner's confirmation alone is about 250 ngspice CPU-s for the ACFF.

## Pulse pair judged at every load of the grid

The pulse pair's deck now holds 16 copies of the cell instead of 4 (every case at 1 fF, and the two cases whose Q moves at each of the six larger loads of the grid), and each CLK transition's pair is a job of its own, the slowest transition's first (doc/characterisation.rst, Method). Two characterisations were run with `python -m uguisu.characterise --out build/lib` on the shared 8-core machine, 8 workers each, and gave the same four files value for value:

| run | wall time | CPU time | beside it |
|---|---|---|---|
| 2026-12-24, 21:36 to 22:15 UTC, with the confirming stretch tried from 1 | 2336.3 s | 12719.6 s | the reference run with 4 workers until 22:09 UTC |
| 2026-12-24, 22:20 to 23:44 UTC, with the confirming stretch tried from 1.005 (the committed files) | 5019.6 s | 15497.2 s | the reference run with 8 workers throughout, `make kit-reference` with 4 workers until 22:58 UTC and scratch chain runs on two cores until 23:01 UTC |

uguisu_acff_1 took 2745.8, 2833.9, 3950.5 and 3009.6 ngspice CPU-s at typ_1p20V_25C, slow_1p08V_125C, cold_1p08V_m40C and fast_1p32V_m40C in the first run, and 3443.6, 3569.8, 4778.3 and 3519.7 CPU-s in the second. Both ran with the machine loaded past its cores (a load average of 16 to 22), so their CPU times are larger than the same work takes alone, and neither is a record of the cost. Against the 957.7 CPU-s of the ACFF at four corners with a pair judged at 1 fF and 7 x steps, and the 3028.2 CPU-s at 1 fF with the confirmation at 2 ps (above), the first run is 4.1 times the second figure. In single-transition probe runs at the fastest CLK transition (2026-12-24, 21:09 to 21:29 UTC, one core each, beside other work), the search took 452 s and the confirmation 430 s at cold_1p08V_m40C with every load, against 102 s and 90 s with 1 fF, and 257 s and 328 s against 49 s and 83 s at typ_1p20V_25C.

Accuracy: `python -m uguisu.views.libdiff tests/cases/reference_lib/FILE build/lib/FILE` of the committed files found every figure of the four files within its tolerance. The largest differences, as a share of their allowance, were 0.392 at typ_1p20V_25C (D's rise energy with CLK high), 0.357 at slow_1p08V_125C (setup of D falling at 18.6 ps), 0.772 at cold_1p08V_m40C (the CLK-low pulse at 18.6 ps, 4.861 ns built against 4.937 ns in the set) and 0.466 at fast_1p32V_m40C (setup of D rising). The reference set was made again for this change (2026-12-24, 22:20 UTC, to 2026-12-25, 00:21 UTC, 8 workers, 28814.7 CPU-s, beside the second run above).

The whole CI run of commit cfffcee, `bash .ci/run` on a fresh clone with CI=true and an empty HOME, under `/usr/bin/time -v`, on all eight cores of the machine with nothing else running, 2026-12-25 from 00:37 to 01:19 UTC:

| step | wall time |
|---|---|
| apt packages | 0 s |
| python environment | 28 s |
| build (`make`) | 2078 s |
| of which characterisation | 1973.9 s wall, 13670.7 CPU-s, 8 workers (uguisu_acff_1 3080.1, 3115.9, 4232.3 and 3052.5 ngspice CPU-s at typ_1p20V_25C, slow_1p08V_125C, cold_1p08V_m40C and fast_1p32V_m40C) |
| tests and signoff (`make check`) | 387 s (850 pytest cases in 258.2 s) |
| total | 41 min 33 s wall, 14988.8 CPU-s (249.8 CPU-minutes) |

It exited 0, and both configurations ended in SIGNOFF OPEN. The pulse-pair jobs ran from 00:38 to 01:10 UTC: the eight of the two slowest CLK transitions took 11 to 18 minutes each, and the longest of the rest, cold_1p08V_m40C at 18.6 ps, took 15 minutes from 00:55 UTC and ended last.

At this cost the characterisation of the ACFF alone is about 225 CPU-minutes (the CI run), so the ten cells of the plan cannot be characterised within the 105 CPU-minutes of uguisu: architecture (section 11), and two cores cannot run `.ci/run` within 60 minutes.
