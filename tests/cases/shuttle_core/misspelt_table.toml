module = "misspelt_table"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4

[[shift_chains]]
name = "acff_shift"
stage = "uguisu_acff_1"
stages = 32
