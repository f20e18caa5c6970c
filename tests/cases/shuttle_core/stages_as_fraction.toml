module = "stages_as_fraction"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20.0
divider_stages = 4
