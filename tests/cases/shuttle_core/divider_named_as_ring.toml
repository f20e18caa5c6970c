module = "divider_named_as_ring"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4

[[divider]]
name = "half_c"
stage = "uguisu_acff_1"
stages = 8
