module = "no_divider"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 0
