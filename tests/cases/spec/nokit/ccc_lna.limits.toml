# Limits of another kit
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 1.5
unit = "mA"
