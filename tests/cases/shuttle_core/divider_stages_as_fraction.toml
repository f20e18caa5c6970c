module = "divider_stages_as_fraction"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4

[[divider]]
name = "acff_divider"
stage = "uguisu_acff_1"
stages = 8.0
