# uguisu

uguisu is a radiation-hardened flip-flop library and shuttle test-structure set for IHP SG13G2 (130 nm, 1.2 V core), built around the DICE ACFF of the paper A Low-Power and Area-Efficient Radiation-Hard Redundant Flip-Flop: DICE ACFF (section 4). The library is meant to be placed and routed beside sg13g2_stdcell and compared with the kit's own cells in area, delay and power.

## State

The repository holds the hand-written schematics of uguisu_half_c_1 and uguisu_clocked_half_c_1, a schematic reader that counts devices with own subcircuits flattened, and the sign-off configuration signoff/uguisu.toml. No layout, LEF, Liberty, Verilog or routed block is built yet, so every cell check is open. signoff/pending lists every unmet item with its reason.

## Commands

On a fresh machine:

    make          # builds the Python 3.12 environment and the library (no cell is generated yet)
    make check    # runs pytest and every signoff configuration

`make` installs gdsfactory 9.51 and its dependencies on Python 3.12 with uv, then ihp-gdsfactory 2.0.1 with --no-deps. No package had to be replaced by another.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| ngspice 45, KLayout, Magic, Netgen | simulation, layout and extraction |
| OpenROAD-flow-scripts | the routed block shuttle_core |
| the IHP SG13G2 PDK under $PDK_ROOT | devices, models, standard cells and rule decks |

## Results

No figure has been measured yet.
