kit = "ihp-sg13g2"
topology = "2:1"
limits = "limits/unknown_process.toml"

[supply]
nominal_v = 1.20
range_pct = 5.0

[output]
target_v = 0.55
load_ma = 1.0

[clock]
frequency_mhz = 50.0
trim_top_mhz = 51.0

[margins]
output_mv = 10
clock_current_ua = 3
efficiency_pct = 3
area_pct = 10
output_capacitor_ratio = 5
boosted_swing = 0.9

[estimates]
gap_ps = 250
ring_current_ua = 4
boosted_parasitic = 0.15
other_area_um2 = 4000

[search]
flying_pf = [80, 200, 20]
nmos_width_um = [40, 120, 20]
coupling_ratio = [11, 15, 2]
taper = [6, 8]
