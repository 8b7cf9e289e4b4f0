name = "1/2 custom"
nodes = ["CT", "CB"]

[[capacitor]]
name = "CF"
nodes = ["CT", "CB"]

[[capacitor]]
name = "CO"
nodes = ["VOUT", "VSS"]
kind = "output"

[[switch]]
name = "SW_IN"
nodes = ["VIN", "CT"]
phase = 1

[[switch]]
name = "SW_TOP"
nodes = ["CT", "VOUT"]
phase = 2
drive = "boosted"

[[switch]]
name = "SW_BOT"
nodes = ["CB", "VOUT"]
phase = 1
drive = "boosted"

[[switch]]
name = "SW_GND"
nodes = ["CB", "VSS"]
phase = 2
