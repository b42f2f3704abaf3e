# Draws inductor2 spirals for tests/test_primitives.py under `klayout -zz -rd root=REPO -r`.
import json
import sys

sys.path.insert(0, root)  # noqa: F821 (set by klayout -rd)

import klayout.db as db
from sg13g2_pycell_lib.ihp import utility_functions as kit_pcell

from violet_match.layout import primitives

report = {"cells": {}, "refused": {}, "min_d": []}

for name, (w, s, d, turns) in {
    "single": (2.0, 2.1, 15.48, 1),
    "triple": (6.0, 2.1, 120.0, 3),
}.items():
    layout = db.Layout()
    drawn = primitives.spiral(layout, w, s, d, turns)
    pcell = [layout.cell(index) for index in drawn.cell.each_child_cell()][0]
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    for port in ("la", "lb"):
        primitives.label(layout, top, port.upper(), drawn.terminals[port])
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.each_shape(index):
            if shape.is_text():
                texts.append([info.layer, info.datatype, shape.text_string])
    report["cells"][name] = {
        "pcell": pcell.pcell_declaration().name(),
        "library": pcell.library().name(),
        "params": {key: str(value) for key, value in pcell.pcell_parameters_by_name().items()
                   if key in ("w", "s", "d", "nr_r")},
        "terminals": {port: [terminal.layer, [terminal.box.left, terminal.box.bottom,
                                              terminal.box.right, terminal.box.top]]
                      for port, terminal in drawn.terminals.items()},
        "texts": texts,
    }

for name, args in {
    "below_min_d": (8.0, 2.1, 120.0, 3),
    "w_off_step": (6.005, 2.1, 120.0, 3),
    "narrow": (1.995, 2.1, 40.0, 1),
    "text_turns": (6.0, 2.1, 120.0, "3"),
}.items():
    layout = db.Layout()
    try:
        primitives.spiral(layout, *args)
        report["refused"][name] = None
    except (TypeError, ValueError) as error:
        report["refused"][name] = [type(error).__name__, str(error), layout.cells()]

for w, s, turns in ((2.0, 2.1, 1), (5.0, 2.1, 2), (6.0, 2.1, 3), (8.0, 2.1, 3), (10.0, 3.0, 4)):
    report["min_d"].append([w, s, turns, primitives.spiral_min_d(w, s, turns),
                            kit_pcell.inductor_minD(w, s, turns, 0.01)])

print("PROBE " + json.dumps(report))
