kit = "ihp-sg13g2"

[flying]
capacitance_pf = 152.091
units = 18

[switches]
length_um = 0.13
sw_in_width_um = 120.0
sw_top_width_um = 60.0
sw_bot_width_um = 120.0
sw_gnd_width_um = 60.0

[output]
ratio_min = 5.0
minimum_v = 0.50
length_um = 4.0
