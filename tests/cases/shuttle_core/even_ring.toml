module = "even_ring"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = 20
divider_stages = 4

[[ring]]
name = "clocked_half_c"
stage = "uguisu_clocked_half_c_1"
stages = 21
divider_stages = 3
