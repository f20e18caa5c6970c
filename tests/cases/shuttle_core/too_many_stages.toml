module = "too_many_stages"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 101
divider_stages = 4
