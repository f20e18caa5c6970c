module = "chain_too_many_stages"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4

[[shift_chain]]
name = "acff_shift"
stage = "uguisu_acff_1"
stages = 33
