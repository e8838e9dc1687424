# Wide-line spacing cases for the kit's DRC deck
kind = "analog"
kit = "ihp-sg13g2"
name = "wide_metal_drc"

# Each case is one cell that tests/cases/wide_metal_cases.py writes into build/wide_metal_drc/
[library]
cells = [
    "m1e_219", "m1e_221", "m1e_220", "m1e_run_099", "m1e_run_100", "m1e_width_300", "m2e_239", "m2e_241",
    "m3e_239", "m3e_241", "m4e_239", "m4e_241", "m5e_239", "m5e_241", "m1f_590", "m3f_590", "m1f_610",
    "m3f_610", "m1f_width_1000", "m1f_run_1000", "tm2_4990", "tm2_5010", "order_left_near_first",
    "order_left_far_first", "order_right_near_first", "order_right_far_first", "notch", "narrowing_800",
    "narrowing_1200", "two_neighbours", "shadow_long", "shadow_short", "jog", "jog_m2", "jog_short",
    "both_wide", "both_wide_m3", "no_wide",
    "alone", "two_metals",
]
layout = "build/wide_metal_drc/{cell}.gds"
