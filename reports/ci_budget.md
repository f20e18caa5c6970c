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
