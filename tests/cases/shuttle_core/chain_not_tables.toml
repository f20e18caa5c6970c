module = "chain_not_tables"
shift_chain = 32

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4
