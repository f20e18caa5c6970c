# sg13g2_dfrbp_1 measured by the project's characteriser

The kit's sg13g2_dfrbp_1 was characterised at typ_1p20V_25C by the project's characteriser on the kit's own schematic netlist (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, 34 transistors and no wiring capacitance). The cell is instantiated, with RESET_B tied to VDD, inside the wrapper kit_dfrbp_1_wrapper of build/kit_reference/kit_dfrbp_1_wrapper.spice, which includes the kit's file, so no kit cell is copied. The run wrote build/kit_reference/kit_reference_typ_1p20V_25C.lib, and the kit's figures are read from sg13g2_stdcell_typ_1p20V_25C.lib. Its command was

    python -m uguisu.studies.kit_reference --workers 4 --report reports/kit_reference.md

It started at 2026-12-24 22:21:25 UTC and ended at 22:57:50 UTC, and took 2184.6 s of wall time and 2364.5 CPU-seconds (2356.4 s of them in ngspice) with 4 workers on 8 CPUs. Every point of every table was characterised, because a point that fails stops the run.

## Figures

Delays, transitions and energies are the table entries at 0.0966 ns CLK transition and 23.4 fF, setup and hold those at 18.6 ps on D and CLK, and each pulse is the least entry of its table. The ratio is the project's figure over the kit's. The area of both is the kit's 52.6176 um2, which the characteriser is given.

| figure | kit's Liberty | project's characteriser | ratio |
|---|---|---|---|
| CLK pin capacitance (fF) | 2.796 | 2.752 | 0.98 |
| CLK pin capacitance, rising (fF) | 2.97 | 2.789 | 0.94 |
| CLK pin capacitance, falling (fF) | 2.536 | 2.715 | 1.07 |
| D pin capacitance (fF) | 1.55 | 1.207 | 0.78 |
| CLK to Q, Q rising (ns) | 0.2866 | 0.2697 | 0.94 |
| CLK to Q, Q falling (ns) | 0.2616 | 0.2426 | 0.93 |
| CLK to Q_N, Q_N rising (ns) | 0.256 | 0.2373 | 0.93 |
| CLK to Q_N, Q_N falling (ns) | 0.2757 | 0.2586 | 0.94 |
| Q rise transition (ns) | 0.1033 | 0.1024 | 0.99 |
| Q fall transition (ns) | 0.07901 | 0.07792 | 0.99 |
| Q_N rise transition (ns) | 0.1129 | 0.1102 | 0.98 |
| Q_N fall transition (ns) | 0.1043 | 0.1007 | 0.97 |
| setup, D rising (ns) | 0.1125 | 0.1203 | 1.07 |
| setup, D falling (ns) | 0.1149 | 0.1172 | 1.02 |
| hold, D rising (ns) | -0.05624 | -0.04531 | 0.81 |
| hold, D falling (ns) | -0.03179 | -0.02187 | 0.69 |
| least CLK-high pulse (ns) | 0.1118 | 0.1167 | 1.04 |
| least CLK-low pulse (ns) | 0.1311 | 0.1579 | 1.20 |
| leakage, mean of the states (pW) | 567 | 564.8 | 1.00 |
| leakage, mean of the states with RESET_B high (pW) | 606.3 | 564.8 | 0.93 |
| internal energy of the CLK edge that makes Q rise (fJ) | 93.05 | 25.81 | 0.28 |
| internal energy of the CLK edge that makes Q fall (fJ) | 94.8 | 26.02 | 0.27 |

## Definitions that differ

The kit's Liberty was made by another tool, and the file does not state how its figures were taken. The project's figures are defined as follows.

| figure | project's characteriser | kit's Liberty |
|---|---|---|
| setup and hold | least D offset at which CLK to Q is pushed out by at most 10 % of its value with D long settled | not stated |
| CLK pulses | the least CLK-low and CLK-high pulses that write every case when applied together in one cycle, with CLK to Q pushed out by at most 10 % | not stated |
| pin capacitance | charge that the pin's source gives over its own input ramp at 18.6 ps, beyond its held current, divided by VDD. The capacitance attribute is the mean of the rising and falling figures. The charge that the source gives after the ramp is left out, which brings the figure to the kit's (design review, W2). | not stated |
| leakage | mean of the 8 states of CLK, D and Q, all with RESET_B high | cell_leakage_power is the mean of 12 states, 4 of them with RESET_B low. The mean of the 8 with RESET_B high is given as a row of its own. |
| internal energy | energy from VDD over at least 5 ns from the CLK edge, beyond the held state's leakage and less the charge of the rising output's load, written half on Q and half on Q_N. The row is the sum of both tables. | The row is the sum of the Q and Q_N tables. The file does not say how the energy is split between them. |
