kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
