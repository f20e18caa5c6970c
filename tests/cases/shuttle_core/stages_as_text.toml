module = "stages_as_text"

[[ring]]
name = "half_c"
stage = "uguisu_half_c_1"
stages = "twenty"
divider_stages = 4
