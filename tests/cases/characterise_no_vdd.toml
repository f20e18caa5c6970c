# one cell at one corner, for the characteriser's tests
include = "tests/cases/characterise_no_vdd.limits.toml"

[library]
cells = ["uguisu_half_c_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["tests/cases/characterise_half_c.lef"]

[[cell]]
name = "uguisu_half_c_1"
ports = "A B Y VDD VSS"
legal = "A | !B"

[[corner]]
name = "typ_1p20V_25C"
lib = ["build/tests/lib/uguisu_typ_1p20V_25C.lib"]
