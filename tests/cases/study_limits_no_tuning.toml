# Limits with corners and no tuning rows, for the study's row reader
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "lo_low"
figure = "tuning.f_low_mhz"
max = 1525.2474
unit = "MHz"
