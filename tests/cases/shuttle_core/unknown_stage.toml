module = "unknown_stage"

[[ring]]
name = "half_c"
stage = "sg13g2_inv_1"
stages = 20
divider_stages = 4
