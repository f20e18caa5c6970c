module = "chain_bad_name"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4

[[shift_chain]]
name = "ACFF shift"
stage = "uguisu_acff_1"
stages = 32
