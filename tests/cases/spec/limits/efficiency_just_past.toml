[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "wcs"

[[spec]]
figure = "conv.vout_v"
min = 0.50

[[spec]]
figure = "conv.eff_pct"
min = 77.96

[[spec]]
figure = "conv.iclk_ua"
max = 60

[[spec]]
figure = "dartpump.area_um2"
max = 150000
