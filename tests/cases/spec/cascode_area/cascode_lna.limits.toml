# cascode_lna limits carrying the area row of ccc_lna
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {ibias = 10e-6}

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 1.5
unit = "mA"

[[spec]]
name = "area"
figure = "ccc_lna.area_um2"
max = 200000
unit = "um2"
stretch = true
