# a process corner the kit does not have
kind = "analog"
kit = "sky130"

[[corner]]
name = "xx"
process = "xx"
vdd = 1.8
temp = 27
