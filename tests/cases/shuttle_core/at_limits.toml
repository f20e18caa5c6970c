module = "at_limits"

[[ring]]
name = "shortest"
stage = "uguisu_half_c_1"
stages = 2
divider_stages = 1

[[ring]]
name = "longest"
stage = "uguisu_clocked_half_c_1"
stages = 100
divider_stages = 8
