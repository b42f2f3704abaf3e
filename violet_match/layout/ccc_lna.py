"""Floorplan of ccc_lna: run as `klayout -zz -rd design=DESIGN.json -rd out=GDS -r ccc_lna.py`."""

import json
import sys

import klayout.db as db

from violet_match.kits import ihp_sg13g2 as kit
from violet_match.layout import primitives as prim
from violet_match.layout import wiring
from violet_match.layout.wiring import label, stack, wire


def centre(cell_box):
    """Offset that centres a cell on x = 0, on the drawing grid even for an odd width."""
    return wiring.snap(-(cell_box.left + cell_box.right) / 2)


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Floor:
    """The top cell, with placement that returns each instance's terminals in top-cell coordinates."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.routes = []

    def route(self, net, layer, points, width):
        """Records an RF route as drawn, each leg from the device end toward the far end."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.routes.append({"net": net, "layer": layer, "x1": round(x1, 3), "y1": round(y1, 3),
                                "x2": round(x2, 3), "y2": round(y2, 3), "width": round(width, 3)})

    def place(self, drawn, trans):
        self.top.insert(db.DCellInstArray(drawn.cell.cell_index(), trans))
        return {name: prim.Terminal(terminal.layer, trans * terminal.box) for name, terminal in drawn.terminals.items()}

    def shape(self, name, area):
        return wiring.box(self.layout, self.top, name, area)

    def stack(self, area, bottom, top):
        return stack(self.layout, self.top, area, bottom, top)

    def wire(self, name, points, width):
        wire(self.layout, self.top, name, points, width)

    def label(self, net, terminal):
        label(self.layout, self.top, net, terminal.layer, terminal.box.center())


def build(design):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    floor = Floor(layout, design["block"])
    devices = design["devices"]

    # cells
    pair = prim.mos(layout, devices["input_pair"]["w"], devices["input_pair"]["l"], devices["input_pair"]["fingers"])
    reference = prim.mos(layout, devices["reference"]["w"], devices["reference"]["l"], devices["reference"]["fingers"])
    c_c = prim.mim(layout, devices["c_c"]["w"], devices["c_c"]["l"])
    c_t = prim.mim(layout, devices["c_t"]["w"], devices["c_t"]["l"])
    c_bias = prim.mim(layout, devices["c_bias"]["w"], devices["c_bias"]["l"])
    c_dec = prim.mim(layout, devices["c_dec"]["w"], devices["c_dec"]["l"])
    r_b = prim.rppd(layout, devices["r_b"]["w"], devices["r_b"]["l"])
    spirals = {name: prim.spiral(layout, devices[name]["w"], devices[name]["s"], devices[name]["d"], devices[name]["turns"])
               for name in ("l_s", "l_d")}

    # The spirals sit at the corners with their pins facing the centre column,
    # which is one outer winding diameter wide, so no two windings are closer.
    marker = max(spiral.cell.dbbox().height() for spiral in spirals.values())
    winding = max(db.Region(spiral.cell.begin_shapes_rec(wiring.layer(layout, "TopMetal2"))).bbox().width() * layout.dbu
                  for spiral in spirals.values())
    column = max(140.0, winding - (marker - winding))
    half = round(column / 2, 2)
    rows = {"l_s": marker / 2, "l_d": marker + column + marker / 2}
    pins = {}
    for name, spiral in spirals.items():
        for side in (-1, 1):
            # R90 turns the PCell's pin edge to the right, M45 mirrors that to the left
            if side < 0:
                trans = db.DTrans(1, False, -half, rows[name])
            else:
                trans = db.DTrans(db.DTrans.M45, db.DVector(half, rows[name]))
            pins[name, side] = floor.place(spiral, trans)

    y_vss = pins["l_s", -1]["lb"].box.center().y
    y_in = pins["l_s", -1]["la"].box.center().y
    y_out = pins["l_d", -1]["la"].box.center().y
    y_vdd = pins["l_d", -1]["lb"].box.center().y
    pin_half = pins["l_s", -1]["la"].box.height() / 2
    edge = half - 1.5      # stacks start here, clear of the IND marker

    # vss and vdd bars on TopMetal1 join the spiral ends across the column
    floor.wire("TopMetal1", [(-half - 1, y_vss), (half + 1, y_vss)], 2 * pin_half)
    floor.wire("TopMetal1", [(-half - 1, y_vdd), (half + 1, y_vdd)], 2 * pin_half)
    vss_bar = prim.Terminal("TopMetal1", box(-half, y_vss - pin_half, half, y_vss + pin_half))
    vdd_bar = prim.Terminal("TopMetal1", box(-half, y_vdd - pin_half, half, y_vdd + pin_half))

    # input pair in its guard ring, whose lower side lies under the vss bar;
    # each device is mirrored at x so that its source strap faces the inputs below
    ring_width = 2.0
    clearance = prim.GUARD_CLEARANCE + kit.RULES["pSD.c1"]
    cell_box = pair.cell.dbbox()
    ring_bottom = box(-1, y_vss - pin_half + 0.5, 1, y_vss - pin_half + 0.5 + ring_width)
    y_low = ring_bottom.top + clearance + 1.0
    dy = y_low + cell_box.top
    gap = 5.0
    placed = {
        "M1": floor.place(pair, db.DTrans(0, True, -gap - cell_box.right, dy)),
        "M2": floor.place(pair, db.DTrans(2, False, gap + cell_box.right, dy)),
    }
    reach = gap + cell_box.width() + 2.5
    ring_inner = box(-reach, ring_bottom.top + clearance, reach, max(t["d"].box.top for t in placed.values()) + 8.0)
    floor.place(prim.guard(layout, ring_inner, ring_width), db.DTrans())
    ring_outer = ring_inner.enlarged(clearance + ring_width, clearance + ring_width)
    ring_bottom = box(ring_outer.left, ring_outer.bottom, ring_outer.right, ring_outer.bottom + ring_width)

    # The reference finger sits between the two halves of the pair, on their centroid and in
    # their row, with a dummy finger on either side. It is drawn as a pair finger is.
    unit = reference.cell.dbbox()
    step = unit.width() + 1.0
    x_ref = wiring.snap(-(unit.left + unit.right) / 2)
    row = {}
    for name, offset in (("dummy_left", -step), ("reference", 0.0), ("dummy_right", step)):
        trans = db.DTrans(0, True, x_ref + offset, y_low + unit.top)
        row[name] = (floor.place(reference, trans), trans)
    for name in ("dummy_left", "dummy_right"):
        # every terminal of a dummy on its own substrate tie
        floor.shape("Metal1", row[name][1] * unit)
    trans = row["reference"][1]
    own = reference.terminals

    # gate to drain beside the drain strap, source strap across to the substrate tie
    low = own["d"].box
    floor.shape("Metal1", trans * db.DBox(own["g"].box.left, low.bottom, own["g"].box.left + 0.46, own["g"].box.bottom))
    floor.shape("Metal2", trans * db.DBox(own["g"].box.left, low.bottom, low.right, low.top))
    via_left = own["g"].box.left + 0.05
    floor.shape("Via1", trans * db.DBox(via_left, low.bottom + 0.05, via_left + 0.19, low.bottom + 0.24))
    high, bulk = own["s"].box, own["b"].box
    floor.shape("Metal2", trans * db.DBox(high.left, high.bottom, bulk.right, high.top))
    via_left = bulk.center().x - 0.095
    floor.shape("Via1", trans * db.DBox(via_left, high.bottom + 0.12, via_left + 0.19, high.bottom + 0.31))
    diode = trans * db.DBox(own["g"].box.left, low.bottom, low.right, low.top)

    # ties of the row down to the ring
    for name in row:
        tie_box = row[name][0]["b"].box
        floor.shape("Metal1", box(tie_box.left, ring_bottom.top - 0.5, tie_box.right, tie_box.top))

    # ring to the vss bar at the centre, the vss spine on Metal5 rises from there
    spine = 3.0
    floor.stack(box(-spine, ring_bottom.bottom, spine, ring_bottom.top), "Metal1", "TopMetal1")

    nets = {}
    for name, side in (("M1", -1), ("M2", 1)):
        t = placed[name]
        source_net, drain_net = ("inp", "outp") if side < 0 else ("inn", "outn")
        gate_net = "g1" if side < 0 else "g2"

        # bulk tie down to the ring
        tie = t["b"].box
        floor.shape("Metal1", box(tie.left, ring_bottom.top - 0.5, tie.right, tie.top))

        # source strap up to Metal5
        floor.stack(t["s"].box, "Metal2", "Metal5")

        # drain pad on Metal2, stacked up to TopMetal2
        drain = t["d"].box
        # the stack sits high enough on the pad to clear the vss bar on TopMetal1
        pad = box(drain.left, drain.bottom, drain.right, drain.top + 6.0)
        floor.shape("Metal2", pad)
        floor.stack(box(pad.left + 0.5, pad.top - 2.5, pad.right - 0.5, pad.top), "Metal2", "TopMetal2")
        nets[drain_net] = pad

        # gate pad outside the gate strip
        gate = t["g"].box
        outer_x = gate.left if side < 0 else gate.right
        # kept under 1 um tall, so the wide pad has no long run beside the first finger (M1.e)
        y_mid = gate.center().y
        gate_pad = box(outer_x + side * 1.6, y_mid - 0.45, outer_x - side * 0.1, y_mid + 0.45)
        floor.shape("Metal1", gate_pad)
        nets[gate_net] = gate_pad
        nets[source_net + "_strap"] = t["s"].box

    # cross-coupling capacitors below the pair, bottom plates on the inputs
    cc_box = c_c.cell.dbbox()
    # a plate with an odd number of grid steps would put its centre, and all its vias, off grid
    y_cc = wiring.snap(y_in - (cc_box.top + cc_box.bottom) / 2)
    x_cc = 21.5
    caps = {}
    for side in (-1, 1):
        trans = db.DTrans(db.DVector(-x_cc - cc_box.right if side < 0 else x_cc - cc_box.left, y_cc))
        caps[side] = floor.place(c_c, trans)

    gate_layers = {-1: "Metal3", 1: "Metal4"}   # g2 leaves the left capacitor, g1 the right one
    for side in (-1, 1):
        source_net = "inp" if side < 0 else "inn"
        cap = caps[side]
        plus, minus = cap["plus"].box, cap["minus"].box
        pin = pins["l_s", side]["la"].box

        # spiral pin to the bottom plate
        floor.shape("TopMetal1", box(side * (half + 1), pin.bottom, side * (edge - 4.5), pin.top))
        stack_area = box(side * edge, pin.bottom, side * (edge - 4.5), pin.top)
        floor.stack(stack_area, "Metal5", "TopMetal1")
        floor.shape("Metal5", box(side * edge, pin.bottom, side * wiring.snap(x_cc + cc_box.width() / 2), pin.top))
        floor.label(source_net, prim.Terminal("TopMetal1", stack_area))

        # bottom plate to the source strap on Metal5
        strap = nets[source_net + "_strap"]
        inner_edge = min(abs(minus.left), abs(minus.right))
        x_lo, x_hi = 8.0, 13.0
        floor.shape("Metal5", box(side * x_lo, pin.bottom, side * (inner_edge + 1.0), pin.top))
        floor.shape("Metal5", box(side * x_lo, pin.bottom, side * x_hi, strap.top))
        floor.shape("Metal5", box(strap.left, strap.bottom, strap.right, strap.top))
        x_leg = side * (x_lo + x_hi) / 2
        floor.route(source_net, "Metal5", [(x_leg, strap.top), (x_leg, pin.center().y), (side * edge, pin.center().y)],
                    pin.height())

        # top plate tab and stack down to the gate layer
        gate_net = "g2" if side < 0 else "g1"
        layer = gate_layers[side]
        y_tab = minus.top + 1.5
        tab = box(side * (x_cc + 24), plus.top - 1.0, side * (x_cc + 32), y_tab + 2.5)
        floor.shape("TopMetal1", tab)
        floor.stack(box(tab.left, y_tab, tab.right, tab.top), layer, "TopMetal1")

        # across the centre to the other device's gate pad
        y_run = y_tab + 1.25 + (0 if side < 0 else 6.0)
        target = nets[gate_net]
        x_target = target.center().x
        floor.wire(layer, [(side * (x_cc + 28), y_tab + 1.25), (side * (x_cc + 28), y_run), (x_target, y_run),
                           (x_target, target.center().y)], 0.8)
        floor.stack(target, "Metal1", layer)
        nets[gate_net + "_layer"] = layer

    # bias resistors above the ring, gate end down
    rb_box = r_b.cell.dbbox()
    y_rb = ring_outer.top + 3.0
    resistors = {}
    for side in (-1, 1):
        x = side * 28.0
        trans = db.DTrans(2, False, x - centre(rb_box), y_rb + rb_box.top)
        resistors[side] = floor.place(r_b, trans)
    for side in (-1, 1):
        gate_net = "g1" if side < 0 else "g2"
        layer = nets[gate_net + "_layer"]
        low, high = resistors[side]["minus"].box, resistors[side]["plus"].box
        lower_pad = box(low.left - 0.3, low.bottom - 0.6, low.right + 0.3, low.top)
        floor.shape("Metal1", lower_pad)
        floor.stack(lower_pad, "Metal1", layer)
        target = nets[gate_net]
        floor.wire(layer, [(target.center().x, target.center().y), (target.center().x, lower_pad.center().y),
                           (lower_pad.center().x, lower_pad.center().y)], 0.8)
        upper_pad = box(high.left - 0.3, high.bottom, high.right + 0.3, high.top + 0.6)
        floor.shape("Metal1", upper_pad)
        floor.stack(upper_pad, "Metal1", "Metal2")
        nets["rb_top", side] = upper_pad

    y_bias = nets["rb_top", -1].center().y

    # ibias bar on Metal2 above the ring, and the reference's diode up to it
    floor.wire("Metal2", [(nets["rb_top", -1].center().x, y_bias), (nets["rb_top", 1].center().x, y_bias)], 0.6)
    x_diode = wiring.snap(diode.left + 0.2)
    floor.wire("Metal2", [(x_diode, diode.bottom), (x_diode, y_bias)], 0.4)
    bias_label = prim.Terminal("Metal2", box(-20.0, y_bias - 0.3, -19.0, y_bias + 0.3))
    floor.label("ibias", bias_label)

    # bias and supply capacitors above, bottom plates on the vss spine
    cb_box, cd_box = c_bias.cell.dbbox(), c_dec.cell.dbbox()
    y_cb = y_bias + 16.0
    cbias = floor.place(c_bias, db.DTrans(db.DVector(centre(cb_box), y_cb - cb_box.bottom)))
    y_cd = y_cb + cb_box.height() + 8.0
    cdec = floor.place(c_dec, db.DTrans(db.DVector(centre(cd_box), y_cd - cd_box.bottom)))
    floor.shape("Metal5", box(-spine, ring_bottom.bottom, spine, cdec["minus"].box.bottom + 1.0))

    # bias capacitor's top plate to the ibias bar, off the spine
    plus = cbias["plus"].box
    tab = box(-18.0, cbias["minus"].box.bottom - 4.0, -12.0, plus.bottom + 1.0)
    floor.shape("TopMetal1", tab)
    floor.stack(box(tab.left, tab.bottom, tab.right, cbias["minus"].box.bottom - 1.5), "Metal2", "TopMetal1")
    floor.wire("Metal2", [(-15.0, tab.bottom + 1.0), (-15.0, y_bias)], 0.6)

    # supply capacitor's top plate to the vdd bar on TopMetal2
    plus = cdec["plus"].box
    floor.stack(box(-2.0, plus.top - 3.0, 2.0, plus.top - 0.5), "TopMetal1", "TopMetal2")
    floor.wire("TopMetal2", [(0.0, plus.top - 1.75), (0.0, y_vdd)], 4.0)
    floor.stack(box(-2.0, y_vdd - pin_half, 2.0, y_vdd + pin_half), "TopMetal1", "TopMetal2")

    # drains up to the tank spirals on TopMetal2, with C_t between them
    ct_box = c_t.cell.dbbox()
    y_ct = y_out - 30.0
    ct = floor.place(c_t, db.DTrans(db.DVector(centre(ct_box), y_ct)))
    for side in (-1, 1):
        net = "outp" if side < 0 else "outn"
        pad = nets[net]
        x = side * 12.0
        pin = pins["l_d", side]["la"].box
        floor.wire("TopMetal2", [(x, pad.center().y), (x, pin.center().y), (side * (edge - 2.25), pin.center().y)], 4.0)
        floor.wire("TopMetal2", [(pad.center().x, pad.center().y), (x, pad.center().y)], 2.0)
        floor.route(net, "TopMetal2", [(pad.center().x, pad.center().y), (x, pad.center().y)], 2.0)
        floor.route(net, "TopMetal2", [(x, pad.center().y), (x, pin.center().y), (side * (edge - 2.25), pin.center().y)], 4.0)
        floor.shape("TopMetal1", box(side * (half + 1), pin.bottom, side * (edge - 4.5), pin.top))
        out_stack = box(side * edge, pin.bottom, side * (edge - 4.5), pin.top)
        floor.stack(out_stack, "TopMetal1", "TopMetal2")
        floor.label(net, prim.Terminal("TopMetal1", out_stack))

        # C_t: bottom plate on outp, top plate on outn
        y_mid = ct["plus"].box.center().y
        if side < 0:
            floor.stack(box(x - 2.0, y_mid - 2.0, x + 2.0, y_mid + 2.0), "Metal5", "TopMetal2")
            floor.shape("Metal5", box(x, y_mid - 2.0, ct["minus"].box.left + 1.0, y_mid + 2.0))
        else:
            floor.stack(box(x - 2.0, y_mid - 2.0, x + 2.0, y_mid + 2.0), "TopMetal1", "TopMetal2")
            floor.shape("TopMetal1", box(ct["plus"].box.right - 1.0, y_mid - 2.0, x, y_mid + 2.0))

    floor.label("vdd", vdd_bar)
    floor.label("vss", vss_bar)
    return layout, floor.top, floor.routes


def main(design_path, out_path, routes_path=None):
    design = json.loads(open(design_path).read())
    layout, top, routes = build(design)
    layout.write(out_path)
    if routes_path:
        with open(routes_path, "w") as stream:
            json.dump({"generated": "by violet_match/layout/ccc_lna.py from " + design_path, "routes": routes},
                      stream, indent=1)
    print(f"{out_path}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


if __name__ == "__main__":
    names = globals()
    if "design" in names and "out" in names:
        main(names["design"], names["out"], names.get("routes"))
    else:
        main(*sys.argv[1:4])
