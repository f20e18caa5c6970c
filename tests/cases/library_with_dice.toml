# the library's configuration with the DICE ACFF, for the characteriser's and the Verilog writer's tests
include = "signoff/uguisu.limits.toml"

[library]
cells = ["uguisu_half_c_1", "uguisu_clocked_half_c_1", "uguisu_acff_1", "uguisu_dice_acff_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["lef/{cell}.lef"]
verilog = "verilog/{cell}.v"

[[cell]]
name = "uguisu_half_c_1"
ports = "A B Y VDD VSS"
joined = ["VDD", "VSS"]
legal = "A | !B"

[[cell]]
name = "uguisu_clocked_half_c_1"
ports = "A B CLK CLK_N Y VDD VSS"
joined = ["VDD", "VSS"]
legal = "(CLK ^ CLK_N) & (!CLK | A | !B)"

[[cell]]
name = "uguisu_acff_1"
ports = "CLK D Q VDD VSS"
joined = ["VDD", "VSS"]

[[cell]]
name = "uguisu_dice_acff_1"
ports = "CLK D Q Q_N VDD VSS"
joined = ["VDD", "VSS"]

[[corner]]
name = "typ_1p20V_25C"
lib = ["lib/uguisu_typ_1p20V_25C.lib"]

[[corner]]
name = "slow_1p08V_125C"
lib = ["lib/uguisu_slow_1p08V_125C.lib"]

[[corner]]
name = "cold_1p08V_m40C"
lib = ["lib/uguisu_cold_1p08V_m40C.lib"]

[[corner]]
name = "fast_1p32V_m40C"
lib = ["lib/uguisu_fast_1p32V_m40C.lib"]

