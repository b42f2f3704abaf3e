"""Layout primitives for IHP SG13G2, drawn with klayout.db in um."""

import math
import numbers
from dataclasses import dataclass, field

import klayout.db as db

from violet_match.kits import ihp_sg13g2 as kit

RULE = kit.RULES
GRID = RULE["grid"]

# derived sizes
SD_WIDTH = RULE["Cnt.a"] + 2 * RULE["Cnt.f"]          # source/drain Activ between gates
CONTACT_HEAD = RULE["Cnt.a"] + 2 * RULE["Cnt.d"]      # poly that holds one contact row
CONTACT_ACTIV = RULE["Cnt.a"] + 2 * RULE["Cnt.c"]     # Activ that holds one contact row
TIE_WIDTH = CONTACT_ACTIV
MOS_M1_WIDTH = 0.22                                   # Via1 plus V1.c, rounded up to 10 nm
MOS_M2_WIDTH = RULE["V1.a"] + 2 * RULE["M2.c"]
MOS_STRAP = 0.50
MOS_GATE_JOIN = 0.26
MOS_TIE_GAP = 0.25
# The kit allows 0.15 um fingers, but one contact row needs CONTACT_ACTIV.
# We do not draw dog-bone diffusion, so narrower fingers are refused.
MOS_MIN_W = CONTACT_ACTIV
GUARD_MIN_WIDTH = 1.0
GUARD_CLEARANCE = RULE["pSD.b"]
MIM_MIN_SIDE = RULE["MIM.a"]
SPIRAL_MAX_TURNS = 10


@dataclass(frozen=True)
class Terminal:
    layer: str
    box: db.DBox


@dataclass
class Drawn:
    cell: db.Cell
    terminals: dict = field(default_factory=dict)


# argument checks

def _length(name, value, least, most=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a number in um, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive length in um, got {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{name} = {value:g} um is below the minimum of {least:g} um")
    if most is not None and value > most + 1e-9:
        raise ValueError(f"{name} = {value:g} um is above the maximum of {most:g} um")
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name} = {value:g} um is off the {GRID:g} um grid")
    return round(steps) * GRID


def _count(name, value, least, most):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be a whole number, got {value!r}")
    if not least <= value <= most:
        raise ValueError(f"{name} = {value} is outside {least} to {most}")
    return int(value)


def _snap(value):
    return math.floor(value / GRID + 1e-9) * GRID


def _snap_up(value):
    return math.ceil(value / GRID - 1e-9) * GRID


def _tag(value):
    return f"{value:g}".replace(".", "p")


# drawing helpers

def _new_cell(layout, name):
    if not isinstance(layout, db.Layout):
        raise TypeError(f"layout must be a klayout.db.Layout, got {layout!r}")
    return layout.create_cell(name)


def _layer(layout, name, datatype=None):
    number, default = kit.LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def _rect(layout, cell, name, left, bottom, right, top):
    box = db.DBox(left, bottom, right, top)
    cell.shapes(_layer(layout, name)).insert(box)
    return box


def _row(start, stop, size, space):
    """Lower edges of a centred row of squares between start and stop."""
    count = math.floor((stop - start + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + _snap((stop - start - used) / 2)
    return [first + index * (size + space) for index in range(count)]


def _array(layout, cell, name, box, size, space):
    for x in _row(box.left, box.right, size, space):
        for y in _row(box.bottom, box.top, size, space):
            _rect(layout, cell, name, x, y, x + size, y + size)


# sg13_lv_nmos

def mos(layout, w, l, fingers):
    """Multi-finger sg13_lv_nmos, gates joined on Metal1, sources up and drains down on Metal2."""
    w = _length("w", w, MOS_MIN_W, kit.NMOS_MAX_W)
    l = _length("l", l, RULE["Gat.a"], kit.NMOS_MAX_L)
    fingers = _count("fingers", fingers, 1, kit.NMOS_MAX_NG)
    cell = _new_cell(layout, f"nmos_w{_tag(w)}_l{_tag(l)}_nf{fingers}")

    pitch = l + SD_WIDTH
    activ_right = fingers * pitch + SD_WIDTH
    gates = [SD_WIDTH + index * pitch for index in range(fingers)]
    centres = [SD_WIDTH / 2 + index * pitch for index in range(fingers + 1)]
    reach = RULE["Gat.c"] + CONTACT_HEAD
    top, bottom = w + reach + MOS_STRAP, -reach - MOS_STRAP

    # diffusion and gates
    _rect(layout, cell, "Activ", 0, 0, activ_right, w)
    for x in gates:
        _rect(layout, cell, "GatPoly", x, -reach, x + l, w + reach)

    # gate bars, contacted at both ends and joined on the left
    overhang = max(0.0, _snap_up((CONTACT_HEAD - (gates[-1] + l - gates[0])) / 2))
    bar_left, bar_right = gates[0] - overhang, gates[-1] + l + overhang
    contacts = _row(bar_left + RULE["Cnt.d"], bar_right - RULE["Cnt.d"], RULE["Cnt.a"], RULE["Cnt.b"])
    # short fingers are widened to keep M1.d
    sd_metal = max(MOS_M1_WIDTH, math.ceil(RULE["M1.d"] / w / (2 * GRID) - 1e-9) * 2 * GRID)
    join_right = centres[0] - sd_metal / 2 - RULE["M1.b"]
    join_left = join_right - MOS_GATE_JOIN
    metal_right = contacts[-1] + RULE["Cnt.a"] + RULE["M1.c1"]
    grow = RULE["M1.c1"] - RULE["Cnt.d"]
    for low in (w + RULE["Gat.c"], -reach):
        high = low + CONTACT_HEAD
        _rect(layout, cell, "GatPoly", bar_left, low, bar_right, high)
        for x in contacts:
            _rect(layout, cell, "Cont", x, low + RULE["Cnt.d"], x + RULE["Cnt.a"], high - RULE["Cnt.d"])
        _rect(layout, cell, "Metal1", join_left, low - grow, metal_right, high + grow)
    gate = _rect(layout, cell, "Metal1", join_left, -reach - grow, join_right, w + reach + grow)

    # source and drain fingers
    contact_rows = _row(RULE["Cnt.c"], w - RULE["Cnt.c"], RULE["Cnt.a"], RULE["Cnt.b"])
    via_rows = _row(RULE["V1.c1"], w - RULE["V1.c1"], RULE["V1.a"], RULE["V1.b"])
    half_m1, half_m2, half_via = sd_metal / 2, MOS_M2_WIDTH / 2, RULE["V1.a"] / 2
    for index, x in enumerate(centres):
        _rect(layout, cell, "Metal1", x - half_m1, 0, x + half_m1, w)
        for y in contact_rows:
            _rect(layout, cell, "Cont", x - RULE["Cnt.a"] / 2, y, x + RULE["Cnt.a"] / 2, y + RULE["Cnt.a"])
        for y in via_rows:
            _rect(layout, cell, "Via1", x - half_via, y, x + half_via, y + RULE["V1.a"])
        if index % 2 == 0:
            _rect(layout, cell, "Metal2", x - half_m2, via_rows[0] - RULE["M2.c1"], x + half_m2, top)
        else:
            _rect(layout, cell, "Metal2", x - half_m2, bottom, x + half_m2, via_rows[-1] + RULE["V1.a"] + RULE["M2.c1"])

    # straps
    sources, drains = centres[0::2], centres[1::2]
    source = _rect(layout, cell, "Metal2", sources[0] - half_m2, top - MOS_STRAP, sources[-1] + half_m2, top)
    drain = _rect(layout, cell, "Metal2", drains[0] - half_m2, bottom, drains[-1] + half_m2, bottom + MOS_STRAP)

    # substrate tie
    tie_left = activ_right + MOS_TIE_GAP
    tie = db.DBox(tie_left, bottom, tie_left + TIE_WIDTH, top)
    bulk = _tie(layout, cell, tie)

    return Drawn(cell, {
        "d": Terminal("Metal2", drain),
        "g": Terminal("Metal1", gate),
        "s": Terminal("Metal2", source),
        "b": Terminal("Metal1", bulk),
    })


def _tie(layout, cell, box):
    """Straight ptap: Activ with one contact column, pSD around it and Metal1 on top."""
    _rect(layout, cell, "Activ", box.left, box.bottom, box.right, box.top)
    margin = RULE["pSD.c1"]
    _rect(layout, cell, "pSD", box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    inner = box.enlarged(-RULE["Cnt.c"], -RULE["Cnt.c"])
    _array(layout, cell, "Cont", inner, RULE["Cnt.a"], RULE["Cnt.b1"])
    return _rect(layout, cell, "Metal1", box.left, box.bottom, box.right, box.top)


# cap_cmim

def mim_capacitance(w, l):
    """cap_cmim capacitance in F of a w x l um plate at typical."""
    return kit.CMIM_AREA_CAP * w * l + kit.CMIM_EDGE_CAP * 2 * (w + l)


def mim_size_for(capacitance):
    """Side in um of the square cap_cmim closest to the capacitance (F), on the grid."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, numbers.Real):
        raise TypeError(f"capacitance must be a number in F, got {capacitance!r}")
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise ValueError(f"capacitance must be positive, got {capacitance!r}")
    area, edge = kit.CMIM_AREA_CAP, kit.CMIM_EDGE_CAP
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance)) / (2 * area)
    side = round(side / GRID) * GRID
    least = _snap_up(max(MIM_MIN_SIDE, math.sqrt(RULE["MIM.f"])))
    if side < least - 1e-9:
        raise ValueError(f"{capacitance:g} F needs a {side:g} um plate, below the {least:g} um minimum")
    if side * side > RULE["MIM.g"] + 1e-9:
        raise ValueError(f"{capacitance:g} F needs {side * side:g} um2, above the {RULE['MIM.g']:g} um2 of one MIM")
    return side


def mim(layout, w, l):
    """cap_cmim: MIM under a Vmim array and a TopMetal1 plate, over a Metal5 plate."""
    w = _length("w", w, MIM_MIN_SIDE)
    l = _length("l", l, MIM_MIN_SIDE)
    if w * l < RULE["MIM.f"] - 1e-9:
        raise ValueError(f"MIM area {w * l:g} um2 is below the {RULE['MIM.f']:g} um2 minimum")
    if w * l > RULE["MIM.g"] + 1e-9:
        raise ValueError(f"MIM area {w * l:g} um2 is above the {RULE['MIM.g']:g} um2 maximum")
    cell = _new_cell(layout, f"cmim_w{_tag(w)}_l{_tag(l)}")

    _rect(layout, cell, "MIM", 0, 0, w, l)
    grow = RULE["MIM.c"]
    bottom = _rect(layout, cell, "Metal5", -grow, -grow, w + grow, l + grow)

    size, space = RULE["TV1.a"], kit.CMIM_VIA_SPACE
    inset = RULE["MIM.d"]
    columns = _row(inset, w - inset, size, space)
    rows = _row(inset, l - inset, size, space)
    for x in columns:
        for y in rows:
            _rect(layout, cell, "Vmim", x, y, x + size, y + size)

    # TopMetal1 covers the vias and is widened to TM1.a on a small MIM
    plate = db.DBox(columns[0], rows[0], columns[-1] + size, rows[-1] + size).enlarged(RULE["TV1.d"], RULE["TV1.d"])
    widen_x = max(0.0, _snap_up((RULE["TM1.a"] - plate.width()) / 2))
    widen_y = max(0.0, _snap_up((RULE["TM1.a"] - plate.height()) / 2))
    plate = plate.enlarged(widen_x, widen_y)
    top = _rect(layout, cell, "TopMetal1", plate.left, plate.bottom, plate.right, plate.top)

    return Drawn(cell, {"plus": Terminal("TopMetal1", top), "minus": Terminal("Metal5", bottom)})


# rppd

def rppd(layout, w, l):
    """rppd: a straight w x l body with a contact head at each end."""
    w = _length("w", w, RULE["Rppd.a"])
    l = _length("l", l, RULE["Rppd.e"])
    cell = _new_cell(layout, f"rppd_w{_tag(w)}_l{_tag(l)}")

    # The body is drawn on PolyRes alone, as the kit's PCell draws it, so that the
    # deck measures l between the heads and the SalBlock edges sit on them.
    _rect(layout, cell, "PolyRes", 0, 0, w, l)
    _rect(layout, cell, "SalBlock", -RULE["Sal.c"], 0, w + RULE["Sal.c"], l)

    head = RULE["Rppd.c"] + RULE["Cnt.a"] + RULE["Cnt.d"]
    columns = _row(RULE["Cnt.d"], w - RULE["Cnt.d"], RULE["Cnt.a"], RULE["Cnt.b"])
    terminals = {}
    for name, start, step in (("plus", 0.0, -1), ("minus", l, 1)):
        outer = start + step * head
        _rect(layout, cell, "GatPoly", 0, min(start, outer), w, max(start, outer))
        near = start + step * RULE["Rppd.c"]
        far = near + step * RULE["Cnt.a"]
        low, high = min(near, far), max(near, far)
        for x in columns:
            _rect(layout, cell, "Cont", x, low, x + RULE["Cnt.a"], high)
        terminals[name] = Terminal("Metal1", _rect(
            layout, cell, "Metal1", RULE["Cnt.d"] - RULE["M1.c1"], low - RULE["Cnt.d"],
            w - RULE["Cnt.d"] + RULE["M1.c1"], high + RULE["Cnt.d"]))

    margin = RULE["Rppd.b"]
    _rect(layout, cell, "pSD", -margin, -head - margin, w + margin, l + head + margin)
    _rect(layout, cell, "EXTBlock", -margin, -head - margin, w + margin, l + head + margin)
    _rect(layout, cell, "EXTBlock", -RULE["Sal.c"], 0, w + RULE["Sal.c"], l)

    return Drawn(cell, terminals)


# ptap guard ring

def guard(layout, inner_box, width):
    """Closed ptap ring around inner_box, every shape GUARD_CLEARANCE (pSD.b) clear of it."""
    if not isinstance(inner_box, db.DBox) or inner_box.empty() or inner_box.width() <= 0 or inner_box.height() <= 0:
        raise TypeError(f"inner_box must be a non-empty db.DBox, got {inner_box!r}")
    width = _length("width", width, GUARD_MIN_WIDTH)
    cell = _new_cell(layout, f"guard_w{_tag(width)}")

    margin = RULE["pSD.c1"]
    hole = db.DBox(_snap(inner_box.left), _snap(inner_box.bottom), _snap_up(inner_box.right), _snap_up(inner_box.top))
    hole = hole.enlarged(GUARD_CLEARANCE + margin, GUARD_CLEARANCE + margin)
    outer = hole.enlarged(width, width)

    def ring(outside, inside):
        return db.Region(outside.to_itype(layout.dbu)) - db.Region(inside.to_itype(layout.dbu))

    activ = ring(outer, hole)
    cell.shapes(_layer(layout, "Activ")).insert(activ)
    cell.shapes(_layer(layout, "Metal1")).insert(activ)
    cell.shapes(_layer(layout, "pSD")).insert(ring(outer.enlarged(margin, margin), hole.enlarged(-margin, -margin)))

    # contacts on one grid over the whole ring, so the corners never crowd
    keep = activ.sized(-round(RULE["Cnt.c"] / layout.dbu))
    size = RULE["Cnt.a"]
    contacts = db.Region()
    for x in _row(outer.left + RULE["Cnt.c"], outer.right - RULE["Cnt.c"], size, RULE["Cnt.b1"]):
        for y in _row(outer.bottom + RULE["Cnt.c"], outer.top - RULE["Cnt.c"], size, RULE["Cnt.b1"]):
            contacts.insert(db.DBox(x, y, x + size, y + size).to_itype(layout.dbu))
    cell.shapes(_layer(layout, "Cont")).insert(contacts.inside(keep))

    side = db.DBox(outer.left, outer.bottom, outer.right, hole.bottom)
    return Drawn(cell, {"tie": Terminal("Metal1", side)})


# inductor2

def off_grid(layout, cell):
    """Vertices off the grid and slanted edges that are not at 45 degrees."""
    step = round(GRID / layout.dbu)
    faults = 0
    for index in layout.layer_indexes():
        found = cell.begin_shapes_rec(index)
        while not found.at_end():
            shape = found.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                points = list(shape.polygon.transformed(found.trans()).each_point_hull())
                for start, end in zip(points, points[1:] + points[:1]):
                    faults += bool(start.x % step or start.y % step)
                    run, rise = abs(end.x - start.x), abs(end.y - start.y)
                    faults += bool(run and rise and run != rise)
            found.next()
    return faults


spiral_min_d = kit.spiral_min_d


def spiral(layout, w, s, d, turns):
    """The kit's inductor2 PCell in a cell of its own. Needs the KLayout application."""
    if not isinstance(layout, db.Layout):
        raise TypeError(f"layout must be a klayout.db.Layout, got {layout!r}")
    w = _length("w", w, kit.SPIRAL_MIN_W)
    s = _length("s", s, kit.SPIRAL_MIN_S)
    d = _length("d", d, kit.SPIRAL_MIN_D)
    turns = _count("turns", turns, 1, SPIRAL_MAX_TURNS)

    # The PCell rounds w and d down to 10 nm and raises d to its minimum without
    # a word, so we refuse such values rather than draw another spiral.
    for name, value in (("w", w), ("d", d)):
        if abs(value / 0.01 - round(value / 0.01)) > 1e-6:
            raise ValueError(f"{name} = {value:g} um is off the 0.01 um step of inductor2")
    least = spiral_min_d(w, s, turns)
    if d < least - 1e-9:
        raise ValueError(f"d = {d:g} um is below the {least:g} um that inductor2 needs for w={w:g} s={s:g} nr_r={turns}")
    library = db.Library.library_by_name(kit.PCELL_LIBRARY)
    if library is None:
        raise RuntimeError(f"PCell library {kit.PCELL_LIBRARY} is not loaded: run under `klayout -zz -r` "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    layout.technology_name = kit.TECHNOLOGY
    params = {"w": f"{w:g}u", "s": f"{s:g}u", "d": f"{d:g}u", "nr_r": turns}
    pcell = layout.create_cell(kit.SPIRAL_PCELL, kit.PCELL_LIBRARY, params)
    if pcell is None:
        raise RuntimeError(f"{kit.PCELL_LIBRARY} has no PCell {kit.SPIRAL_PCELL}")
    faults = off_grid(layout, pcell)
    if faults:
        layout.delete_cell(pcell.cell_index())
        raise ValueError(f"the kit's inductor2 PCell draws {faults} vertices off the {GRID:g} um grid or "
                         f"edges off 45 degrees for w={w:g} s={s:g} d={d:g} nr_r={turns}")
    cell = layout.create_cell(f"spiral_w{_tag(w)}_s{_tag(s)}_d{_tag(d)}_n{turns}")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    # Pins are the pin shapes under the PCell's LA and LB texts. They are on
    # TopMetal2 for one turn and on the TopMetal1 underpass for more.
    texts = _layer(layout, "IND", kit.LABEL_DATATYPE)
    boxes = []
    for metal in ("TopMetal1", "TopMetal2"):
        found = pcell.begin_shapes_rec(_layer(layout, metal, kit.PIN_DATATYPE))
        while not found.at_end():
            boxes.append((metal, found.shape().dbbox().transformed(found.dtrans())))
            found.next()
    terminals = {}
    found = pcell.begin_shapes_rec(texts)
    while not found.at_end():
        shape = found.shape()
        if shape.is_text():
            where = shape.dtext.transformed(found.dtrans()).trans.disp
            for metal, box in boxes:
                if box.contains(db.DPoint(where.x, where.y)):
                    terminals[shape.text_string.lower()] = Terminal(metal, box)
        found.next()
    if set(terminals) != {"la", "lb"}:
        raise RuntimeError(f"inductor2 pins not found, got {sorted(terminals)}")
    return Drawn(cell, terminals)


# port labels

def label(layout, cell, name, terminal, pin=False):
    """Text on the terminal's metal label datatype at the box centre, and its pin shape if asked."""
    if not isinstance(name, str) or not name or any(ch.isspace() for ch in name):
        raise ValueError(f"port name must be a word, got {name!r}")
    if not isinstance(terminal, Terminal):
        raise TypeError(f"terminal must be a Terminal, got {terminal!r}")
    centre = terminal.box.center()
    text = db.DText(name, db.DTrans(centre.x, centre.y))
    cell.shapes(_layer(layout, terminal.layer, kit.LABEL_DATATYPE)).insert(text)
    if pin:
        cell.shapes(_layer(layout, terminal.layer, kit.PIN_DATATYPE)).insert(terminal.box)
    return text
