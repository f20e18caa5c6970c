module = "misspelt_key"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stage_count = 20
stages = 20
divider_stages = 4
