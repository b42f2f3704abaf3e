# Limits cut off inside a corner table
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt
