# uguisu

uguisu is a radiation-hardened flip-flop library and shuttle test-structure set for IHP SG13G2 (130 nm, 1.2 V core), built around the DICE ACFF of the paper A Low-Power and Area-Efficient Radiation-Hard Redundant Flip-Flop: DICE ACFF (section 4). The library is placed and routed beside sg13g2_stdcell and compared with the kit's own cells in area, delay and power.

## State

The road from source to sign-off is built for the two first cells, uguisu_half_c_1 and uguisu_clocked_half_c_1: hand-written schematics, layouts generated from the kit's SG13_dev PCells on a CoreSite row template, LEF written from the GDS, Liberty at the kit's three corners characterised on the netlists of `signoff extract`, Verilog written from the Liberty, and a first shuttle_core with both ring oscillators placed and routed by OpenROAD-flow-scripts. The flip-flops, synchronisers, reset cells, studies and the die are not built yet. signoff/pending lists every unmet item with its reason.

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

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| ngspice 45, KLayout, Magic, Netgen | simulation, layout and extraction |
| OpenROAD-flow-scripts ($FLOW_HOME) | the routed block shuttle_core |
| the IHP SG13G2 PDK under $PDK_ROOT | devices, models, standard cells and rule decks |

`signoff run signoff/uguisu.toml` ends in SIGNOFF OPEN while signoff/pending holds a row. Only SIGNOFF PASS is signed off.

## Results

| figure | value | run |
|---|---|---|
| uguisu_half_c_1 area | 7.2576 um2 (1.92 x 3.78 um) | `make`, LEF of 2026-12-22 |
| uguisu_clocked_half_c_1 area | 10.8864 um2 (2.88 x 3.78 um) | `make`, LEF of 2026-12-22 |
| uguisu_half_c_1, A falling to Y rising (enable) | 0.114 ns at 0.0966 ns input transition and 23.4 fF | characterisation at typ_1p20V_25C, the run recorded in reports/ci_budget.md |
| uguisu_half_c_1, B rising to Y falling (enable) | 0.101 ns at the same point | the same run |
| characterisation, both cells at three corners | 36.2 s wall, 103.5 CPU-s | the same run |

Every drawn check (drc, abutment, lvs, pex, lef, original), the model checks (logic, liberty, arcs), routed and rebuilt pass for both cells in `signoff run signoff/uguisu.toml`.
