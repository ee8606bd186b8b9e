kind = "analog"
kit = "nokit"

[[corner]]
name = "odd"
process = "xx"
vdd = 1.2
temp = 27
