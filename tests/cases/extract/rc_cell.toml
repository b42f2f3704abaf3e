# rc_cell, built by tests/test_extract_magic.py, which passes the GDS as -D gds=PATH
kind = "analog"
kit = "ihp-sg13g2"

[vars]
gds = "build/rc_cell/rc_cell.gds"

[[cell]]
name = "rc_cell"
layout = "$gds"
schematic = "tests/cases/extract/rc_cell.spice"
ports = "bias gate drain out vss"
