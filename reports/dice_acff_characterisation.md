# DICE ACFF characterisation on its schematic

uguisu_dice_acff_1 has no layout yet, so it was characterised on its schematic at the starting sizes (cells/uguisu_dice_acff_1.spice of commit bfd5034), with the other three cells on their extracted netlists. The run started at 18:32 UTC on 2026-12-23 and took 3387.5 s of wall time and 4627.6 CPU-seconds, with 2 workers pinned to two cores (`taskset -c 4,5`). For its first 44 minutes a second characterisation of the other three cells (the reference run below) shared those two cores.

    python -m uguisu.characterise --schematic-cell uguisu_dice_acff_1 --area uguisu_dice_acff_1=200 --workers 2 --out build/lib_after

The area of 200 um2 is a stand-in until the LEF exists.

## Figures

Delays are taken at the middle of the 7 x 7 table (CLK transition 0.3294 ns, 64.8 fF on the output). Setup, hold and pulse widths are the first entry of their tables (18.6 ps transitions of D and CLK). A rise_constraint belongs to D rising.

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| CLK to Q rising | 669.6 ps | 989.9 ps | 462.2 ps |
| CLK to Q falling | 2388.1 ps | 4196.4 ps | 1520.1 ps |
| CLK to Q_N rising | 478.5 ps | 708.3 ps | 339.0 ps |
| CLK to Q_N falling | 1371.1 ps | 2283.6 ps | 838.1 ps |
| setup, D rising | 675.0 ps | 1312.5 ps | 325.0 ps |
| setup, D falling | 170.3 ps | 253.1 ps | 121.9 ps |
| hold, D rising | -162.5 ps | -259.4 ps | -95.3 ps |
| hold, D falling | -79.7 ps | -112.5 ps | -54.7 ps |
| least CLK-high pulse | 0.612 ns | 1.081 ns | 0.375 ns |
| least CLK-low pulse | 0.665 ns | 1.306 ns | 0.328 ns |
| CLK pin capacitance | 7.88 fF | 7.52 fF | 8.26 fF |
| D pin capacitance | 10.83 fF | 10.24 fF | 11.48 fF |
| cell leakage, mean of 8 states | 3.52 nW | 4.61 nW | 11.80 nW |

At the fastest point of the table (18.6 ps, 1 fF) the typical delays are 270.2 ps (Q rising), 1764.2 ps (Q falling), 139.6 ps (Q_N rising) and 490.8 ps (Q_N falling). Q falls slowly because SN_u rises through the slave forward element's PMOS, 0.15 um wide and 1.18 um long, and Q_N falls after S_l rises through the NMOS slave pass. The ACFF's CLK pin in the same run is 5.95 fF at typ_1p20V_25C.

## Cold slow corner

uguisu_dice_acff_1 is listed in the characteriser's table of corners outside a cell's write envelope at cold_1p08V_m40C, so it is left out of that corner's file, and the run printed this note:

    characterise: note: uguisu_dice_acff_1 is left out of cold_1p08V_m40C, outside its write envelope (the immune sizing's master is not expected to write a 0 through its PMOS pass within 20 ns at ss, 1.08 V and -40 C, where the pass brings M only to about half of VDD); CLK pulse pair at 0.0186 ns: a cycle of 20 ns low and 20 ns high leaves case 01 with Q not at D

Case 01 is D = 1 written over a stored 0, which is the master's write of 0 through its PMOS pass. The same text stands as a comment in the cold file, and the other three cells are written there as before.

## Cost

ngspice CPU time by corner, as the characteriser printed it:

| corner | uguisu_dice_acff_1 (schematic) | uguisu_acff_1 (extracted) |
|---|---|---|
| typ_1p20V_25C | 598.1 s | 570.9 s |
| slow_1p08V_125C | 673.1 s | 598.2 s |
| cold_1p08V_m40C | 8.3 s, the pulse pair's held states and one cycle of 20 ns pulses | 992.0 s |
| fast_1p32V_m40C | 525.9 s | 500.9 s |

The DICE costs about as much as the ACFF because the DICE schematic (44 devices, no parasitics) and the ACFF's extracted netlist (46 devices after folding and 64 capacitors) are of about the same size. The DICE's extracted netlist will be larger.

The split by job was measured in a separate run of the eight jobs of uguisu_dice_acff_1 at typ_1p20V_25C, with 2 threads on the same two cores, started at 19:37 UTC beside a pytest run. It took 617.0 CPU-seconds in all.

| job | ngspice CPU | runs |
|---|---|---|
| pulse pair (four instances on one CLK) | 314.4 s | 108 |
| setup, D rising and falling | 48.5 s and 62.2 s | 154 and 149 |
| hold, D rising and falling | 70.8 s and 48.2 s | 156 and 149 |
| CLK to Q and Q_N, Q rising and falling | 16.3 s and 17.9 s | 52 and 52 |
| static (leakage, pin capacitance and pin energy) | 38.6 s | 50 |

The pulse pair is half of the cost, at 2.9 s a transient, because each of its transients holds four instances at 10 ps steps over a cycle of up to 20 ns pulses. Q_N adds nothing to the run count, because it is measured in the transients of Q. At slow_1p08V_125C the delay job for Q falling ran 71 transients instead of 51, because its window was doubled where the slow Q fall had not settled.

## Other cells unchanged

The three other cells were characterised again with the characteriser before this change (commit bfd5034, run from 18:21 to 19:15 UTC with `--workers 2 --out build/lib_before`). With uguisu_dice_acff_1 and the comment that names it cut out of the new files, `python -m uguisu.views.libdiff` found all 68 tables of each of the four files equal to that run's and to the committed files under lib/, and the files differ from that run's only in their first line and comment, which name the command and the netlists. The reference run's files differ from the committed ones only in their first line.
