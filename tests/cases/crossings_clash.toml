# a crossing that takes the name of a corner
kit = "sky130"

[[corner]]
name = "tt"
process = "fs"
res = "low"
cap = "high"
vdd = 1.71
temp = 85
