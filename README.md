# uguisu

uguisu is a radiation-hardened flip-flop library and shuttle test-structure set for IHP SG13G2 (130 nm, 1.2 V core), built around the DICE ACFF of the paper A Low-Power and Area-Efficient Radiation-Hard Redundant Flip-Flop: DICE ACFF (section 4). The library is placed and routed beside sg13g2_stdcell and compared with the kit's own cells in area, delay and power.

## State

Three cells are built: uguisu_half_c_1, uguisu_clocked_half_c_1 and the unhardened flip-flop uguisu_acff_1. Each has a hand-written schematic, a layout generated from the kit's SG13_dev PCells on CoreSite, LEF written from the GDS, Liberty characterised on the netlists of `signoff extract` (CLK to Q, setup, hold and pulse widths for the flip-flop), and Verilog written from the Liberty. Liberty is written at the kit's three corners and at the cold slow corner cold_1p08V_m40C (ss, 1.08 V, -40 C), which the kit lacks and the ACFF family needs. The ACFF is sized on the front that writes at that corner, with a CLK-low pulse of about 4 ns there. A flip-flop's two min_pulse_width tables are a pair: one CLK cycle made of both writes every case of the write bench, confirmed at steps of at most 2 ps with every load of the grid on Q. Each kind of characterisation run takes its own largest time step and a failed run ends at its limit, and tests/cases/reference_lib, made with every run at its print step, guards those numerics (`make reference-lib`). The kit's sg13g2_dfrbp_1 is characterised by the same code (`make kit-reference`), so that the ACFF is compared with it like for like. The ACFF is judged by the write, hold-margin and falling-edge benches in signoff/uguisu.toml and signoff/uguisu_skew.toml. shuttle_core holds both ring oscillators, ACFF and sg13g2_dfrbp_1 shift chains and a synchronous ACFF divider, placed and routed by OpenROAD-flow-scripts. The DICE ACFF (uguisu_dice_acff_1, Q and Q_N) has its schematic, a sizing chosen by schematic-level strikes and writes, its write envelope and its single-node strike bench seu_dice, and the characteriser writes Liberty with Q_N for it. Its double-height generator places every device on uguisu_DoubleSite with split NWells, but neither row routes yet, so it is not in the signoff configurations, lib/ or verilog/. The DICE FF, synchronisers, reset cells, the pair and ACFF strike studies and the die are not built yet. signoff/pending lists every unmet item with its reason, among them the ACFF's area.

## Commands

On a fresh machine:

    make          # Python 3.12 environment, cell layouts, extraction, LEF, Liberty, Verilog and the routed shuttle_core
    make check    # pytest and every signoff configuration

`make` installs gdsfactory 9.51 and its dependencies on Python 3.12 with uv, then ihp-gdsfactory 2.0.1 with --no-deps. No package had to be replaced by another. The views are built under build/, and `make update-views` copies them over the committed lef/, lib/ and verilog/ files, which signoff's rebuilt check compares with the ones just built.

| target | what it makes |
|---|---|
| cells | build/gds/CELL.gds from uguisu/cells |
| extract | build/extracted/CELL.spice by `signoff extract` |
| lef, lib, verilog | build/lef, build/lib, build/verilog |
| block | block/shuttle_core.v from block/shuttle_core.toml, then build/block/6_final.odb and 6_final.gds through OpenROAD-flow-scripts |
| envelope | the least CLK-low and CLK-high pulses that write the ACFF at the ten points, on its extracted netlist, into reports/acff_sizing_extracted.md; a study outside CI |
| seu-schematic | the seu_dice strike study on the DICE ACFF's schematic at the eleven distinct conditions of both configurations, into reports/seu_dice_schematic.md; a study outside CI |
| kit-reference | the kit's sg13g2_dfrbp_1, RESET_B tied high in a wrapper, characterised by the project's characteriser at typ_1p20V_25C and set beside the kit's Liberty, into reports/kit_reference.md; a study outside CI |

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| ngspice 45, KLayout, Magic, Netgen | simulation, layout and extraction |
| OpenROAD-flow-scripts ($FLOW_HOME) | the routed block shuttle_core |
| the IHP SG13G2 PDK under $PDK_ROOT | devices, models, standard cells and rule decks |

`signoff run signoff/uguisu.toml` and `signoff run signoff/uguisu_skew.toml` end in SIGNOFF OPEN while signoff/pending holds a row. Only SIGNOFF PASS is signed off.

## Results

| figure | value | run |
|---|---|---|
| uguisu_half_c_1 area | 7.2576 um2 (1.92 x 3.78 um) | `make`, LEF of 2026-12-22 |
| uguisu_clocked_half_c_1 area | 10.8864 um2 (2.88 x 3.78 um) | `make`, LEF of 2026-12-22 |
| uguisu_half_c_1, A falling to Y rising (enable) | 0.114 ns at 0.0966 ns input transition and 23.4 fF | characterisation at typ_1p20V_25C, the run recorded in reports/ci_budget.md |
| uguisu_half_c_1, B rising to Y falling (enable) | 0.101 ns at the same point | the same run |
| characterisation, both cells at three corners | 36.2 s wall, 103.5 CPU-s | the same run |
| uguisu_acff_1 area | 128.822 um2 (34.08 x 3.78 um, 2.45 times sg13g2_dfrbp_1) | `make`, LEF of 2026-12-23, 12:48 UTC |
| uguisu_acff_1, CLK to Q rising and falling | 0.447 ns and 0.732 ns at 0.0966 ns CLK transition and 23.4 fF | lib/uguisu_typ_1p20V_25C.lib, `python -m uguisu.characterise --out build/lib` of 2026-12-24, 01:31 to 01:35 UTC |
| uguisu_acff_1, shortest CLK-high and CLK-low pulses in Liberty, safe as a pair with CLK to Q pushed out by at most 10 % at every load of the grid, at 2 ps steps, and Q judged 15 ns after the cycle | 0.289 ns and 1.169 ns (typ), 0.493 ns and 1.786 ns (slow), 2.040 ns and 4.861 ns (cold), 0.197 ns and 0.789 ns (fast) | lib/, `python -m uguisu.characterise --out build/lib` of 2026-12-24, 22:20 to 23:44 UTC |
| uguisu_acff_1, write failures at those pulses | 0 of 4 cases at all four Liberty corners and at the eight points of signoff/uguisu_skew.toml, with CLK through 100 ohm, steps of at most 2 ps and Q judged 3 ns and 15 ns after the cycle | write bench in both `signoff run` steps of `.ci/run` on a clean clone of cfffcee, 2026-12-25, 00:37 to 01:19 UTC |
| uguisu_acff_1, CLK max_transition | 0.5 ns; no CLK fall up to 5 ns races on the extracted netlist at any of the ten points, and on the schematic the least racing fall is 5.0 ns (ff, 1.32 V, 125 C) | reports/acff_sizing_extracted.md and reports/acff_sizing.md |
| uguisu_acff_1, least CLK-low and CLK-high pulses that write every case | 0.43 ns and 0.13 ns (ff, -40 C) to 3.50 ns and 1.50 ns (ss, -40 C), on the extracted netlist, at the bare edge of writing, with the write bench of that date (steps of up to 50 ps, Q judged 3 ns after the cycle) | reports/acff_sizing_extracted.md, `python -m uguisu.studies.acff_sizing` of 2026-12-23, 12:55 UTC |
| uguisu_acff_1, least hold margin | 274 mV (fs, 1.08 V, 125 C) | hold_margin bench in `signoff run signoff/uguisu_skew.toml` of 2026-12-23, 13:18 UTC |
| uguisu_acff_1, CLK pin capacitance, the charge over the input ramp | 5.63 fF (sg13g2_dfrbp_1: 2.80 fF in the kit's Liberty, 2.75 fF as the project measures it) | lib/uguisu_typ_1p20V_25C.lib, `python -m uguisu.characterise --out build/lib` of 2026-12-24, 01:31 to 01:35 UTC; reports/kit_reference.md |
| characterisation, three cells at four corners | 2336.3 s wall, 12719.6 CPU-s, 8 workers (uguisu_acff_1 12539.8 CPU-s, most of it the pulse pairs at every load of the grid) | `python -m uguisu.characterise --out build/lib` of 2026-12-24, 21:36 to 22:15 UTC, with the reference run beside it for most of its time; reports/ci_budget.md |
| uguisu_dice_acff_1, single-node strikes on the schematic | no upset in 2,816 strikes (8 nodes, both states, D either way, 1 to 200 fC, 11 conditions); longest recovery 17.0 ns | reports/seu_dice_schematic.md, `python -m uguisu.studies.seu_dice --schematic --workers 2`, finished 2026-12-23, 19:21 UTC |
| uguisu_dice_acff_1, write envelope on the schematic | writes at 8 of the 10 points; ss and fs at 1.08 V, -40 C need 1.16 V | reports/dice_envelope_schematic.md, `python -m uguisu.studies.dice_envelope`, finished 2026-12-23, 19:25 UTC |
| uguisu_dice_acff_1, CLK to Q rising and falling on the schematic | 0.306 ns and 0.527 ns at tt, 1.2 V, 25 C, fastest input ramp, 5 fF | the same run |
| `.ci/run` on a clean clone | 41 min 33 s wall and 249.8 CPU-minutes on eight cores (characterisation 1973.9 s wall and 13670.7 CPU-s), both configurations SIGNOFF OPEN; not run on two cores since the pulse pair is judged at every load | run of cfffcee of 2026-12-25, 00:37 to 01:19 UTC, reports/ci_budget.md |

Every drawn check (drc, abutment, lvs, pex, lef, original) and rebuilt pass for all three cells in `signoff run signoff/uguisu.toml`, and so do the model checks (logic, liberty, arcs) at all four corners. The routed check passes: shuttle_core with both ACFF chains and the divider is clean in the kit's DRC and matches in LVS (`signoff run signoff/uguisu.toml` of 2026-12-23, 13:16 UTC, on the block routed by `make block` at 12:52 UTC).
