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

## Characterisation of uguisu_acff_1

These runs were measured on 2026-12-22 between 23:40 and 23:57 UTC on the same shared 8-core machine, while other work on it kept the load average between 4.5 and 6.3. They simulate the schematic (cells/uguisu_acff_1.spice, first sizes), because the cell has no layout yet. Each run characterised uguisu_acff_1 alone at one corner, from a scratch configuration under build/ that lists only that cell:

    .venv/bin/python -m uguisu.characterise build/trial/acff_only.toml --schematic --area uguisu_acff_1=50 --corner CORNER --out build/trial/timing

| corner | workers | wall time | CPU time |
|---|---|---|---|
| typ_1p20V_25C | 3 | 112.7 s | 325.1 s |
| slow_1p08V_125C | 3 | 111.8 s | 302.7 s |
| fast_1p32V_m40C | 3 | 97.6 s | 278.1 s |

The three corners together took 906 CPU-seconds (15.1 CPU-minutes). The same benches, run about 20 minutes earlier at a lower load, took 268.1, 289.1 and 267.2 CPU-seconds (98.8, 106.2 and 92.6 s wall), so the load moves these figures by up to a fifth. Each corner runs nine ngspice sessions. The setup and hold tables are the largest part: a table of 16 points takes about 150 transients at a 10 ps step. An earlier version of the benches, which took 20 ps steps in the setup and hold runs, used 193.6 CPU-seconds at typ_1p20V_25C with 3 workers (74.7 s wall) and 195.7 CPU-seconds with 2 workers (102.3 s wall). Its hold tables took about 30 s each, the setup tables about 22 s, the delay tables 15 to 34 s, the pulse widths 6 to 13 s and the static job (leakage, pin capacitance and pin energy) about 16 s.

The whole library at three corners, with uguisu_acff_1 from its schematic and the Half-C cells from their extracted netlists, took 338.1 s wall and 997.0 CPU-seconds with 3 workers (`python -m uguisu.characterise --schematic-cell uguisu_acff_1 --area uguisu_acff_1=50 --out build/lib`). With every cell from its schematic (`python -m uguisu.characterise --schematic --area uguisu_acff_1=50 --out build/lib`), it took 340.7 s wall and 1013.2 CPU-seconds.

At this cost one flip-flop uses about half of the library's budget of 30 CPU-minutes, and the plan has eight clocked cells, of which five are twice the size or more. The budget cannot be met by the present benches.
