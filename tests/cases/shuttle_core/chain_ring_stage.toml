module = "chain_ring_stage"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4

[[shift_chain]]
name = "half_c_shift"
stage = "uguisu_half_c_1"
stages = 32
