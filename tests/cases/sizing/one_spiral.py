# Draws one inductor2 spiral and no wiring, its pins labelled outp and outn, for the read-back
# test of tests/test_sizing.py, under `klayout -zz -rd root=REPO -rd out=GDS -r`.
import sys

sys.path.insert(0, root)  # noqa: F821 (set by klayout -rd)

import klayout.db as db

from violet_match.layout import primitives

layout = db.Layout()
layout.dbu = 0.001
drawn = primitives.spiral(layout, 9.0, 2.1, 141.34, 5)
top = layout.create_cell("one_spiral")
top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
primitives.label(layout, top, "outp", drawn.terminals["la"])
primitives.label(layout, top, "outn", drawn.terminals["lb"])
layout.write(out)  # noqa: F821 (set by klayout -rd)
