module = "at_limits"

[[ring]]
name = "shortest"
stage = "uguisu_half_c_1"
stages = 2
divider_stages = 1

[[ring]]
name = "longest"
stage = "uguisu_clocked_half_c_1"
stages = 100
divider_stages = 8

[[shift_chain]]
name = "shortest_chain"
stage = "uguisu_acff_1"
stages = 1

[[shift_chain]]
name = "longest_chain"
stage = "sg13g2_dfrbp_1"
stages = 32

[[divider]]
name = "shortest_divider"
stage = "sg13g2_dfrbp_1"
stages = 1

[[divider]]
name = "longest_divider"
stage = "uguisu_acff_1"
stages = 8
