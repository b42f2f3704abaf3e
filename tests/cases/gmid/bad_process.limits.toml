[[corner]]
name = "xx"
process = "xx"
vdd = 1.2
temp = 27
