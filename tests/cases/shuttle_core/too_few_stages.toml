module = "too_few_stages"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 1
divider_stages = 4
