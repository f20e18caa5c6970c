* names a subcircuit that is not there
.subckt broken A Y VDD VSS
X1 A Y VDD VSS missing_inverter
.ends broken
