module = "missing_stages"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
divider_stages = 4
