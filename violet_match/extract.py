"""RC extraction of a block's GDS with klayout.db and the kit's layer stack.

Connectivity and devices come from LayoutVsSchematic, and the nets are named by
comparing them with the schematic. Every conductor outside the IND marker is cut
into rectangles, each rectangle a node, with resistors between touching pieces
and through vias, and capacitors to the substrate, to crossing wires below and to
neighbours on the same layer. Long routes of the RF nets also get an inductor at
their middle, coupled to the other routes. Spirals are written with their own
capacitances outside the model, which is instantiated with caps=0.
"""

import argparse
import heapq
import math
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from . import passives, routes
from .kits import ihp_sg13g2 as kit

EPS0 = 8.8541878128e-12
UM = 1e-6

# conductors from the bottom, and the vias between them (lower, upper)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
WIRING = ("GatPoly",) + METALS
VIAS = {
    "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2"),
}
# contacts, named as in the layer stack, by what they land on
CONTACTS = {"Activ": "ContIntActiv", "GatPoly": "Cont"}

# thick metals scale with the corner's sheet resistance; the others stay at typical
CORNER_SHEET = {"TopMetal1": "rsh_tm1", "TopMetal2": "rsh_tm2"}
# sheet resistance temperature coefficients, 1/K (process specification, resistor parameters)
SHEET_TC = {"GatPoly": 0.0, "Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6,
            "Metal5": 3500e-6, "TopMetal1": kit.TC_TM1, "TopMetal2": kit.TC_TM2}

# A rectangle is cut along its length into pieces of at most this many widths,
# and never shorter than PIECE_MIN um, so a long route carries its R and C
# along the way instead of in one lump.
PIECE_SQUARES = 5
PIECE_MIN = 10.0
PIECES_MAX = 60

# neighbours on one layer couple up to this many metal thicknesses apart
COUPLING_REACH = 5.0

# nets that reach a spiral but carry no signal, so their routes get no inductance
SUPPLY_NETS = ("vdd", "vss")

# centre-to-end resistance of a gate finger over the lumped one
GATE_SPREAD = 1.0 / 3.0

# resistors below this many ohms join their nodes
R_MERGE = 1e-3

# rppd and cap_cmim values for the comparison with the schematic only
RPPD_SHEET = 260.0


class ExtractionError(Exception):
    pass


# layer stack

@dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float   # um above the substrate
    thickness: float   # um
    sheet: float   # ohm/sq

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass(frozen=True)
class LayerStack:
    conductors: dict
    dielectrics: tuple   # (bottom, top, permittivity), um
    vias: dict   # name: ohm per cut

    def permittivity(self, low, high):
        """Series permittivity of the dielectrics between two heights."""
        if high <= low:
            raise ExtractionError(f"no dielectric between {low:g} and {high:g} um")
        weighted = covered = 0.0
        for bottom, top, er in self.dielectrics:
            overlap = min(high, top) - max(low, bottom)
            if overlap > 0:
                weighted += overlap / er
                covered += overlap
        if covered < (high - low) * (1 - 1e-9):
            raise ExtractionError(f"the layer stack has no dielectric over part of {low:g} to {high:g} um")
        return (high - low) / weighted

    def plate(self, upper, lower=None):
        """Area capacitance in F/um2 from a conductor's bottom to the top of another, or to the substrate."""
        top = self.conductors[upper].bottom
        bottom = self.conductors[lower].top if lower else 0.0
        return EPS0 * self.permittivity(bottom, top) / (top - bottom) * UM

    def fringe(self, name):
        """Fringe capacitance to the substrate in F per um of one edge (Sakurai and Tamaru's edge term)."""
        metal = self.conductors[name]
        return (EPS0 * self.permittivity(0.0, metal.bottom) * passives.EDGE_FACTOR
                * (metal.thickness / metal.bottom) ** passives.EDGE_EXPONENT * UM)

    def sidewall(self, name):
        """Permittivity times thickness in F, for a neighbour's coupling eps t L / s."""
        metal = self.conductors[name]
        return EPS0 * self.permittivity(metal.bottom, metal.top) * metal.thickness * UM


def read_stack(path=None):
    """Heights, permittivities, sheet and via resistances from an ITF file."""
    path = Path(path) if path is not None else kit.layer_stack()
    if not path.is_file():
        raise ExtractionError(f"no layer stack {path}")
    layers = passives.read_stack(path)
    height = 0.0
    conductors, dielectrics, vias = {}, [], {}
    for layer in reversed(layers):
        values = layer.values
        if layer.kind == "DIELECTRIC":
            dielectrics.append((height, height + values["THICKNESS"], values["ER"]))
            height += values["THICKNESS"]
        elif layer.kind == "CONDUCTOR":
            conductors[layer.name] = Conductor(layer.name, height, values["THICKNESS"], values["RPSQ"])
        else:
            vias[layer.name] = values["RPV"]
    needed = set(WIRING) | {"Activ"}
    missing = sorted(needed - set(conductors))
    if missing:
        raise ExtractionError(f"layer stack has no conductor {', '.join(missing)}")
    missing = sorted((set(VIAS) | set(CONTACTS.values())) - set(vias))
    if missing:
        raise ExtractionError(f"layer stack has no via {', '.join(missing)}")
    for name in WIRING:
        if conductors[name].bottom <= 0:
            raise ExtractionError(f"{name} lies on the substrate in the layer stack")
    return LayerStack(conductors, tuple(dielectrics), vias)


# schematic

DEVICE_PINS = {kit.NMOS: ("D", "G", "S", "B"), kit.MIM: ("A", "B"), kit.RPPD: ("A", "B", "W"),
               kit.SPIRAL: ("A", "B", None)}
SPIRAL_PARAMETERS = ("w", "s", "d", "nr_r")


def _device_class(netlist, model):
    found = netlist.device_class_by_name(model.upper())
    if found is not None:
        return found
    if model == kit.NMOS:
        cls = db.DeviceClassMOS4Transistor()
        tolerances = ("W", "L")
    elif model == kit.MIM:
        cls = db.DeviceClassCapacitor()
        tolerances = ("C",)
    elif model == kit.RPPD:
        cls = db.DeviceClassResistorWithBulk()
        tolerances = ("R",)
    else:
        cls = db.DeviceClassInductor()
        for name in SPIRAL_PARAMETERS:
            cls.add_parameter(db.DeviceParameterDefinition(name, name, 0.0, True))
        tolerances = SPIRAL_PARAMETERS
    cls.name = model.upper()
    equal = None
    for name in tolerances:
        term = db.EqualDeviceParameters(cls.parameter_id(name), 0.0, 0.01)
        equal = term if equal is None else equal + term
    cls.equal_parameters = equal
    netlist.add(cls)
    return cls


# the parameters a device line must give, so that no size or finger count is taken by default
REQUIRED = {kit.NMOS: ("W", "L", "NG"), kit.MIM: ("W", "L"), kit.RPPD: ("W", "L"),
            kit.SPIRAL: tuple(name.upper() for name in SPIRAL_PARAMETERS)}


class _SchematicDevices(db.NetlistSpiceReaderDelegate):
    """Reads the kit's devices, which the schematic calls as subcircuits, as devices.

    `forms` keeps each transistor's finger count and nets by circuit, because combining
    parallel devices sums their widths and loses how they were drawn.
    """

    def __init__(self):
        super().__init__()
        self.forms = defaultdict(list)

    def wants_subcircuit(self, name):
        return name.lower() in DEVICE_PINS

    def element(self, circuit, element, name, model, value, nets, params):
        model = model.lower()
        if element != "X" or model not in DEVICE_PINS:
            return super().element(circuit, element, name, model, value, nets, params)
        pins = DEVICE_PINS[model]
        if len(nets) != len(pins):
            self.error(f"{name}: {model} has {len(pins)} pins, got {len(nets)}")
        count = params.get("M", 1.0)
        if count != 1.0:
            self.error(f"{name}: m={count:g} is not read, draw the devices")
        missing = [key.lower() for key in REQUIRED[model] if key not in params]
        if missing:
            self.error(f"{name}: {model} gives no {', '.join(missing)}")
        for key in REQUIRED[model]:
            if not isinstance(params[key], (int, float)) or not math.isfinite(params[key]):
                self.error(f"{name}: {key.lower()}={params[key]} is not a number")
        cls = _device_class(circuit.netlist(), model)
        device = circuit.create_device(cls, name)
        for pin, net in zip(pins, nets):
            if pin is not None:
                device.connect_terminal(cls.terminal_id(pin), net)
        w, l = params.get("W", 0.0) / UM, params.get("L", 0.0) / UM
        if model == kit.NMOS:
            fingers = params["NG"]
            if fingers < 1 or fingers != int(fingers):
                self.error(f"{name}: ng={fingers:g} is not a whole number of fingers")
            device.set_parameter("W", w)
            device.set_parameter("L", l)
            drain, gate, source, bulk = (net.name.lower() for net in nets)
            self.forms[circuit.name.lower()].append(((gate, frozenset((drain, source)), bulk), int(fingers)))
        elif model == kit.MIM:
            device.set_parameter("C", kit.CMIM_AREA_CAP * w * l)
        elif model == kit.RPPD:
            device.set_parameter("R", RPPD_SHEET * l / w)
        else:
            for key in SPIRAL_PARAMETERS:
                device.set_parameter(key, params.get(key.upper(), 0.0) / (1 if key == "nr_r" else UM))
        return True


def read_schematic(path):
    """The schematic's netlist, and the finger counts of its top circuit's transistors by their nets."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no schematic netlist {path}")
    # KLayout's reader runs out of memory on a parameter with no value, so such a line is refused first
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.lstrip().startswith("*") and re.search(r"\w=(\s|$)", line):
            raise ExtractionError(f"{path}, line {number}: a parameter has no value")
    netlist, reader = db.Netlist(), _SchematicDevices()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(reader))
    except RuntimeError as error:
        raise ExtractionError(f"{path}: {str(error).splitlines()[0]}") from None
    if netlist.top_circuit_count() == 0:
        raise ExtractionError(f"{path}: no subcircuit")
    forms = defaultdict(list)
    for nets, fingers in reader.forms[netlist.top_circuit().name.lower()]:
        forms[nets].append(fingers)
    # dummies drawn as separate devices on one net are one device to the comparer, as in the layout
    netlist.combine_devices()
    return netlist, dict(forms)


# pieces and nodes

@dataclass
class Finger:
    """One device as klayout finds it, before parallel fingers are combined."""
    terminals: dict   # name: (net, layer, point inside, bbox)
    params: dict
    position: db.Point
    diffusion: int = -1   # the diffusion a transistor's finger sits on, by index


@dataclass
class Piece:
    layer: str
    net: int
    box: db.Box
    node: int


class Nodes:
    """Union-find over node numbers, each node on one net."""

    def __init__(self):
        self.parent = []
        self.net = []

    def new(self, net):
        self.parent.append(len(self.parent))
        self.net.append(net)
        return len(self.parent) - 1

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            if self.net[a] != self.net[b]:
                raise ExtractionError("two nets share a node")
            self.parent[max(a, b)] = min(a, b)


class Grid:
    """Point and box lookup of pieces in square buckets."""

    def __init__(self, pieces, size):
        self.size = size
        self.pieces = pieces
        self.buckets = defaultdict(list)
        for index, piece in enumerate(pieces):
            for key in self._keys(piece.box):
                self.buckets[key].append(index)

    def _keys(self, box):
        for x in range(box.left // self.size, box.right // self.size + 1):
            for y in range(box.bottom // self.size, box.top // self.size + 1):
                yield x, y

    def at(self, point):
        for index in self.buckets.get((point.x // self.size, point.y // self.size), ()):
            if self.pieces[index].box.contains(point):
                return self.pieces[index]
        return None

    def overlapping(self, box):
        seen = set()
        for key in self._keys(box):
            for index in self.buckets.get(key, ()):
                if index not in seen and self.pieces[index].box.overlaps(box):
                    seen.add(index)
                    yield self.pieces[index]


def _rectangles(region):
    """The merged region cut into horizontal slabs, which are rectangles on a Manhattan layout."""
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise ExtractionError(f"non-Manhattan shape at {part.bbox()} outside the IND marker")
            boxes.append(part.bbox())
    return boxes


def _route_segment(box, dbu, net, layer, conductor):
    """The rectangle as a segment toward increasing x or y, or None when it is shorter than twice its width."""
    long, short = max(box.width(), box.height()), min(box.width(), box.height())
    if long < 2 * short:
        return None
    centre = box.center()
    elevation = conductor.bottom + conductor.thickness / 2
    if box.width() >= box.height():
        ends = (box.left * dbu, centre.y * dbu, box.right * dbu, centre.y * dbu)
    else:
        ends = (centre.x * dbu, box.bottom * dbu, centre.x * dbu, box.top * dbu)
    return routes.Segment(net, layer, *ends, short * dbu, conductor.thickness, elevation)


def _corners(box):
    return box.left, box.bottom, box.right, box.top


def _squares(box, other):
    """Squares from a rectangle's centre to the side where it touches another, or None apart."""
    if box.top == other.bottom or box.bottom == other.top:
        run = min(box.right, other.right) - max(box.left, other.left)
        return box.height() / 2 / box.width() if run > 0 else None
    if box.right == other.left or box.left == other.right:
        run = min(box.top, other.top) - max(box.bottom, other.bottom)
        return box.width() / 2 / box.height() if run > 0 else None
    return None


def _cut(box, dbu, least=1, even=False):
    """A rectangle cut along its longer side into pieces of at most PIECE_SQUARES widths, and at least `least`."""
    horizontal = box.width() >= box.height()
    length, width = (box.width(), box.height()) if horizontal else (box.height(), box.width())
    step = max(PIECE_SQUARES * width, PIECE_MIN / dbu)
    count = min(PIECES_MAX, max(least, math.ceil(length / step - 1e-9)))
    if even:
        count += count % 2
    edges = [round(i * length / count) for i in range(count + 1)]
    if horizontal:
        return [db.Box(box.left + a, box.bottom, box.left + b, box.top) for a, b in zip(edges, edges[1:])]
    return [db.Box(box.left, box.bottom + a, box.right, box.bottom + b) for a, b in zip(edges, edges[1:])]


# extraction

@dataclass
class Extraction:
    cell: str
    ports: list
    net_names: dict   # net id: name
    substrate: int   # node
    nodes: Nodes
    devices: list = field(default_factory=list)   # (name, model, [nodes], {param: value})
    resistors: list = field(default_factory=list)   # (node, node, ohm, layer, squares)
    capacitors: list = field(default_factory=list)   # (node, node, F, kind)
    inductors: list = field(default_factory=list)   # (node, node, H)
    couplings: list = field(default_factory=list)   # (inductor index, inductor index, k)
    sheets: dict = field(default_factory=dict)   # ohm/sq of each wiring layer, typical

    def capacitance(self, kinds=None):
        return sum(c for _, _, c, kind in self.capacitors if kinds is None or kind in kinds)

    def _matrix(self):
        """Self inductances (H), and the matrix with the mutuals of the K lines."""
        henries = [henry for _, _, henry in self.inductors]
        matrix = np.diag(henries)
        for i, j, k in self.couplings:
            matrix[i, j] = matrix[j, i] = k * math.sqrt(henries[i] * henries[j])
        return henries, matrix

    def inductance(self):
        """Inductance of each net's route between its two ends at low frequency, H.

        A unit current is driven from one end to the other through the net's
        resistors, with its inductors as shorts. With I the current through each
        inductor from its first node to its second, as the netlist writes it, the
        figure is I' M I, where M holds the self terms and the mutuals of the K
        lines. For segments in series each I is +1 or -1.
        """
        henries, matrix = self._matrix()

        by_net = defaultdict(list)
        for index, (a, _, _) in enumerate(self.inductors):
            by_net[self.nodes.net[a]].append(index)

        figures = {}
        for net, indices in by_net.items():
            name = self.net_names[net]
            resistors = [(a, b, ohms) for a, b, ohms, *_ in self.resistors if self.nodes.net[a] == net]
            _check_resistors(name, resistors)
            shorts = [self.inductors[index][:2] for index in indices]
            start, finish = self._ends(net, name, resistors, shorts)
            currents = _short_currents(name, resistors, shorts, start, finish)
            figure = currents @ matrix[np.ix_(indices, indices)] @ currents
            if not figure > 0:
                raise ExtractionError(f"net {name}: no route inductor lies between the ends of its route")
            figures[name] = float(figure)
        return figures

    def wiring(self, partners):
        """What the wiring adds to each net of `partners` (name: the partner's name, or None).

        For each net: "c_ground", its capacitance to every net that is not in `partners`, the
        substrate and the supplies among them (F); "c_to", its capacitance to each other net of
        `partners` (F); "r_layers", the series resistance of its route between the ends that
        inductance() uses, split by layer and via at the typical sheet (ohm); and "l", the
        route's series inductance with its partner's route carrying the opposite current (H),
        half the inductance of the loop the two make. The spirals' own capacitors (kind
        "spiral") belong to the spiral model and are left out. A net with no wiring reads zero.
        """
        names = {name: net for net, name in self.net_names.items()}
        missing = sorted(name for name in partners if name not in names)
        if missing:
            raise ExtractionError(f"net {', '.join(missing)} is not in the layout")
        henries, matrix = self._matrix()

        solved = {}
        for name in partners:
            net = names[name]
            resistors = [(a, b, ohms) for a, b, ohms, *_ in self.resistors if self.nodes.net[a] == net]
            indices = [index for index, (a, _, _) in enumerate(self.inductors) if self.nodes.net[a] == net]
            if not resistors and not indices:
                solved[name] = (indices, np.zeros(0), {})
                continue
            _check_resistors(name, resistors)
            shorts = [self.inductors[index][:2] for index in indices]
            start, finish = self._ends(net, name, resistors, shorts)
            currents, voltages = _route_solution(name, resistors, shorts, start, finish)
            solved[name] = (indices, currents, voltages)

        found = {}
        for name, partner in partners.items():
            net = names[name]
            indices, currents, voltages = solved[name]
            r_layers = defaultdict(float)
            for a, b, ohms, layer, _ in self.resistors:
                if self.nodes.net[a] == net and a in voltages and b in voltages:
                    r_layers[layer] += float((voltages[a] - voltages[b]) ** 2 / ohms)
            loop = np.zeros(len(henries))
            loop[indices] = currents
            if partner is not None:
                if partner not in solved:
                    raise ExtractionError(f"net {name}: its partner {partner} is not among the nets read back")
                other, other_currents, _ = solved[partner]
                loop[other] = -other_currents
            inductance = float(loop @ matrix @ loop) / (2 if partner is not None else 1) if henries else 0.0
            c_ground, c_to = 0.0, defaultdict(float)
            for a, b, farad, kind in self.capacitors:
                ends = (self.net_names[self.nodes.net[a]], self.net_names[self.nodes.net[b]])
                if kind == "spiral" or name not in ends or ends[0] == ends[1]:
                    continue
                other_name = ends[1] if ends[0] == name else ends[0]
                if other_name in partners:
                    c_to[other_name] += farad
                else:
                    c_ground += farad
            found[name] = {"c_ground": c_ground, "c_to": dict(sorted(c_to.items())),
                           "r_layers": dict(sorted(r_layers.items())), "l": inductance}
        return found

    def _ends(self, net, name, resistors, shorts):
        """The route's ends as two sets of nodes.

        The route runs from the net's spiral pins, or from its labelled node where it
        reaches no spiral, to its transistor pins taken together, or where it has
        none to the node farthest along its wiring.
        """
        pins = defaultdict(set)
        for _, model, terminals, _ in self.devices:
            pins[model].update(node for node in terminals if self.nodes.net[node] == net)
        start = pins[kit.SPIRAL] or {node for node, found in self.node_names.items() if found == name}
        finish = pins[kit.NMOS]
        if not start:
            raise ExtractionError(f"net {name}: its route has no spiral pin and no labelled node to start from")
        if not finish:
            distance = _distances(resistors, shorts, start)
            far = max(distance, key=lambda node: (distance[node], -node))
            if distance[far] <= 0:
                raise ExtractionError(f"net {name}: its route has one end only")
            finish = {far}
        if start & finish:
            raise ExtractionError(f"net {name}: the two ends of its route share a node")
        return start, finish


def _check_resistors(name, resistors):
    for a, b, ohms in resistors:
        if not (math.isfinite(ohms) and ohms > 0):
            raise ExtractionError(f"net {name}: a resistor of {ohms:g} ohm between nodes {a} and {b}")


def _distances(resistors, shorts, start):
    """Least resistance from the start nodes to every node they reach, ohm (Dijkstra)."""
    adjacent = defaultdict(list)
    for a, b, ohms in list(resistors) + [(a, b, 0.0) for a, b in shorts]:
        adjacent[a].append((b, ohms))
        adjacent[b].append((a, ohms))
    distance = {node: 0.0 for node in start}
    queue = [(0.0, node) for node in sorted(start)]
    while queue:
        reach, node = heapq.heappop(queue)
        if reach > distance[node]:
            continue
        for other, ohms in adjacent[node]:
            if reach + ohms < distance.get(other, math.inf):
                distance[other] = reach + ohms
                heapq.heappush(queue, (reach + ohms, other))
    return distance


def _short_currents(name, resistors, shorts, start, finish):
    """Current through each short, from its first node to its second, for 1 A from start to finish."""
    return _route_solution(name, resistors, shorts, start, finish)[0]


def _route_solution(name, resistors, shorts, start, finish):
    """Currents through the shorts, as _short_currents gives them, and the voltage of every node
    that the start reaches, for 1 A driven from start to finish.

    Modified nodal analysis, with the current of every short as an unknown. The
    nodes of each end are tied together by further shorts.
    """
    reached = _distances(resistors, shorts, start)
    if not finish <= set(reached):
        raise ExtractionError(f"net {name}: the two ends of its route are not joined by its wiring")
    source, ground = min(start), min(finish)
    ties = [(source, node) for node in sorted(start - {source})] + [(ground, node) for node in sorted(finish - {ground})]
    branches = [(a, b) for a, b in shorts if a in reached] + ties

    # a loop of shorts leaves its current undetermined and the system singular
    joined = Nodes()
    place = {node: joined.new(0) for node in reached}
    for a, b in branches:
        if joined.find(place[a]) == joined.find(place[b]):
            raise ExtractionError(f"net {name}: its inductors close a loop without resistance")
        joined.join(place[a], place[b])

    index = {node: order for order, node in enumerate(sorted(reached))}
    size = len(index) + len(branches)
    system = np.zeros((size, size))
    for a, b, ohms in resistors:
        if a in reached:
            i, j = index[a], index[b]
            system[i, i] += 1 / ohms
            system[j, j] += 1 / ohms
            system[i, j] -= 1 / ohms
            system[j, i] -= 1 / ohms
    for order, (a, b) in enumerate(branches, len(index)):
        system[index[a], order] += 1
        system[index[b], order] -= 1
        system[order, index[a]] += 1
        system[order, index[b]] -= 1
    drive = np.zeros(size)
    drive[index[source]] = 1.0
    kept = [order for order in range(size) if order != index[ground]]
    solution = np.zeros(size)
    solution[kept] = np.linalg.solve(system[np.ix_(kept, kept)], drive[kept])

    currents = iter(solution[len(index):])
    voltages = {node: solution[order] for node, order in index.items()}
    return np.array([next(currents) if a in reached else 0.0 for a, _ in shorts]), voltages


class _Extractor:
    def __init__(self, gds, schematic, stack, cell=None, substrate=None, rf_nets=None):
        self.stack = stack
        self.rf_names = set(rf_nets) if rf_nets is not None else None
        self.spiral_nets = set()
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise ExtractionError(f"{gds}: {str(error).splitlines()[0]}") from None
        tops = list(self.layout.top_cells())
        if cell is not None:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise ExtractionError(f"{gds} has no cell {cell}")
        elif len(tops) == 1:
            self.top = tops[0]
        else:
            raise ExtractionError(f"{gds} has {len(tops)} top cells, name one")
        self.top.flatten(True)
        self.dbu = self.layout.dbu
        self.schematic, self.forms = read_schematic(schematic) if schematic is not None else (None, None)
        self.substrate_name = substrate
        self.lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.spiral_points = {}
        self.layers = {}

    def layer(self, name, datatype=None, text=False):
        key = (name, datatype, text)
        if key not in self.layers:
            self.layers[key] = self._make_layer(name, datatype, text)
        return self.layers[key]

    def _make_layer(self, name, datatype, text):
        number, kind = kit.LAYERS[name]
        index = self.layout.find_layer(number, kind if datatype is None else datatype)
        if index is None:
            index = self.layout.layer(number, kind if datatype is None else datatype)
        label = f"{name}_{datatype}" if datatype is not None else name
        return self.lvs.make_text_layer(index, label) if text else self.lvs.make_polygon_layer(index, label)

    def derive(self):
        lvs, r = self.lvs, {}
        for name in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "PWellBlock", "SalBlock", "EXTBlock",
                     "PolyRes", "RES", "MIM", "Vmim", "IND") + METALS + tuple(VIAS):
            r[name] = self.layer(name)
        self.ind = r["IND"]
        extent = db.Region(self.top.bbox().enlarged(1, 1))
        res_marker = r["PolyRes"] + r["RES"]
        pwell = extent - r["PWellBlock"] - r["NWell"]
        gate = (r["GatPoly"] & r["Activ"]) - res_marker
        nactiv = r["Activ"] - r["pSD"]
        pactiv = r["Activ"] & r["pSD"]
        self.sd = (nactiv - r["GatPoly"]) - r["NWell"]
        # fingers on one diffusion are one transistor of that many fingers, as the kit's PCell draws it
        self.diffusions = list((nactiv - r["NWell"]).merged().each())
        self.ptap = (pactiv & pwell) - r["GatPoly"]
        self.gate = nactiv & gate
        self.channel = gate
        self.poly = r["GatPoly"] - res_marker - self.ind
        self.metal = {name: r[name] - self.ind for name in METALS}
        self.metal["GatPoly"] = self.poly
        self.vias = {name: r[name] - self.ind for name in VIAS}
        self.cont = r["Cont"]
        self.mim = r["MIM"]
        self.mim_bottom = self.metal["Metal5"] & r["MIM"]
        rppd_body = res_marker & r["EXTBlock"] & r["SalBlock"] & r["pSD"]
        rppd_heads = self.poly.interacting(rppd_body)
        self.pwell = pwell
        for name, region in (("sd", self.sd), ("ptap", self.ptap), ("ngate", self.gate), ("poly", self.poly),
                             ("pwell", pwell), ("mim_bottom", self.mim_bottom), ("rppd_body", rppd_body),
                             ("rppd_heads", rppd_heads)):
            lvs.register(region, name)
        for name in METALS:
            lvs.register(self.metal[name], f"{name}_con")

        # connectivity, within each layer and between layers
        for region in [self.sd, self.ptap, self.poly, self.cont, pwell, self.mim, self.mim_bottom, r["Vmim"], rppd_heads,
                       self.gate] + list(self.metal.values()) + list(self.vias.values()):
            lvs.connect(region)
        for region in (self.sd, self.ptap, self.poly):
            lvs.connect(region, self.cont)
        lvs.connect(self.cont, self.metal["Metal1"])
        for via, (lower, upper) in VIAS.items():
            lvs.connect(self.metal[lower], self.vias[via])
            lvs.connect(self.vias[via], self.metal[upper])
        lvs.connect(pwell, self.ptap)
        lvs.connect(self.mim, r["Vmim"])
        lvs.connect(r["Vmim"], self.metal["TopMetal1"])
        lvs.connect(self.mim_bottom, self.metal["Metal5"])
        lvs.connect(rppd_heads, self.poly)
        lvs.connect(self.gate, self.poly)
        for name in METALS:
            texts = self.layer(name, kit.LABEL_DATATYPE, text=True)
            lvs.connect(self.metal[name], texts)
        for metal in ("TopMetal1", "TopMetal2"):
            self.layer(metal, kit.PIN_DATATYPE)
        self.layer("IND", kit.LABEL_DATATYPE, text=True)

        # devices
        lvs.extract_devices(db.DeviceExtractorMOS4Transistor(kit.NMOS.upper()),
                            {"SD": self.sd, "G": self.gate, "P": self.poly, "W": pwell})
        lvs.extract_devices(db.DeviceExtractorCapacitor(kit.MIM.upper(), kit.CMIM_AREA_CAP),
                            {"P1": self.mim, "P2": self.mim_bottom})
        lvs.extract_devices(db.DeviceExtractorResistorWithBulk(kit.RPPD.upper(), RPPD_SHEET),
                            {"R": rppd_body, "C": rppd_heads, "W": pwell})
        self.rppd_heads = rppd_heads

    def spirals(self):
        """IND markers with their LA and LB pins, and w, s, d and turns measured from the drawn winding."""
        found = []
        pins = {metal: self.layer(metal, kit.PIN_DATATYPE) for metal in ("TopMetal1", "TopMetal2")}
        texts = self.layer("IND", kit.LABEL_DATATYPE, text=True)
        top = self.layer("TopMetal2")
        winding = top + self.layer("TopMetal1")
        for marker in self.ind.merged().each():
            inside = db.Region(marker)
            ends = {}
            for text in texts.interacting(inside).each():
                where = text.trans.disp
                for metal, region in pins.items():
                    for pin in region.each():
                        if pin.bbox().contains(db.Point(where.x, where.y)):
                            ends[text.string.upper()] = (metal, pin.bbox())
            if set(ends) != {"LA", "LB"}:
                raise ExtractionError(f"spiral at {marker.bbox()} has pins {sorted(ends)}, not LA and LB")
            size = self._measure(marker.bbox(), winding & inside, top & inside, ends["LA"][1])
            found.append((marker.bbox(), ends, size))
        return found

    def _measure(self, marker, winding, tracks_layer, pin):
        """w, s, d and turns on the axis through the centre that runs across the leads."""
        # turn the spiral so that its leads point down, then the outer span across x is
        # the outer diameter and the centre lies that far below the top of the winding
        offset = pin.center() - marker.center()
        if abs(offset.x) > abs(offset.y):
            turn = db.Trans(db.Trans.R270 if offset.x > 0 else db.Trans.R90)
        else:
            turn = db.Trans(db.Trans.R0 if offset.y < 0 else db.Trans.R180)
        winding, tracks_layer = winding.transformed(turn), tracks_layer.transformed(turn)
        bbox = winding.bbox()
        if bbox.empty():
            raise ExtractionError(f"spiral at {marker}: no winding")
        cx = (bbox.left + bbox.right) // 2
        cy = bbox.top - bbox.width() // 2
        line = db.Region(db.Box(cx, cy - 1, bbox.right + 1, cy + 1)) & tracks_layer
        tracks = sorted((part.bbox().left, part.bbox().right) for part in line.each())
        if not tracks:
            raise ExtractionError(f"spiral at {marker}: no winding across its centre")
        widths = [right - left for left, right in tracks]
        if max(widths) - min(widths) > 2:
            raise ExtractionError(f"spiral at {marker}: tracks of unequal width {sorted(set(widths))}")
        w = widths[0] * self.dbu
        if len(tracks) > 1:
            s = (tracks[1][0] - tracks[0][1]) * self.dbu - kit.SPIRAL_TURN_STEP
        else:
            s = kit.SPIRAL_MIN_S
        d = 2 * (tracks[0][0] - cx) * self.dbu
        return {"w": round(w, 4), "s": round(s, 4), "d": round(d, 4), "nr_r": float(len(tracks))}

    def run(self):
        lvs = self.lvs
        self.derive()
        lvs.extract_netlist()
        netlist = lvs.netlist()
        circuit = netlist.top_circuit()
        if circuit is None:
            raise ExtractionError("the layout gives no circuit")

        # spirals, probed where each pin leaves the marker
        spiral_class = _device_class(netlist, kit.SPIRAL)
        spirals = {}
        for marker, ends, size in self.spirals():
            device = circuit.create_device(spiral_class, f"L{len(spirals) + 1}")
            for pin_name, terminal in (("LA", "A"), ("LB", "B")):
                metal, pin = ends[pin_name]
                outside = db.Region(pin) - self.ind
                if outside.is_empty():
                    raise ExtractionError(f"spiral pin {pin_name} at {pin} does not leave the IND marker")
                point = outside.bbox().center()
                net = self._net_at(circuit, self.metal[metal], point)
                if net is None:
                    raise ExtractionError(f"spiral pin {pin_name} at {pin} is not connected")
                device.connect_terminal(spiral_class.terminal_id(terminal), net)
                self.spiral_nets.add(net.cluster_id)
                self.spiral_points.setdefault(device.id(), {})[terminal] = (metal, point)
            for key, value in size.items():
                device.set_parameter(key, value)
            spirals[device.id()] = size

        fingers = self._fingers(circuit)
        netlist.combine_devices()
        if self.schematic is not None:
            names, device_names, ports = self._compare()
        else:
            names, device_names, ports = self._labels(circuit)
        return self._network(circuit, names, device_names, ports, fingers, spirals)

    def _fingers(self, circuit):
        """Each device's nets and a point inside each terminal, before parallel fingers are combined."""
        layers = {self.lvs.layer_of(region): name for name, region in (
            ("sd", self.sd), ("poly", self.poly), ("gate", self.gate), ("mim", self.mim),
            ("mim_bottom", self.mim_bottom), ("pwell", self.pwell), ("rppd_heads", self.rppd_heads))}
        terminals = defaultdict(dict)
        devices = {}
        for net in circuit.each_net():
            for ref in net.each_terminal():
                device = ref.device()
                devices[device.id()] = device
                name = device.device_class().terminal_definitions()[ref.terminal_id()].name
                if device.id() in self.spiral_points:
                    metal, point = self.spiral_points[device.id()][name]
                    terminals[device.id()][name] = (net.cluster_id, metal, point, None)
                    continue
                region, where = db.Region(), None
                for index, part in self.lvs.shapes_of_terminal(ref).items():
                    region += part
                    where = layers.get(index, where)
                if region.is_empty():
                    raise ExtractionError(f"{device.device_class().name} at {device.trans.disp}: "
                                          f"terminal {name} has no shape")
                terminals[device.id()][name] = (net.cluster_id, where, _inside(region), region.bbox())
        fingers = defaultdict(list)
        for key, device in devices.items():
            cls = device.device_class()
            found = terminals[key]
            missing = [d.name for d in cls.terminal_definitions() if d.name not in found]
            if missing:
                raise ExtractionError(f"{cls.name} at {device.trans.disp} has terminal {', '.join(missing)} open")
            params = {p.name: device.parameter(p.name) for p in cls.parameter_definitions()}
            finger = Finger(found, params, device.trans.disp)
            if cls.name == kit.NMOS.upper():
                finger.diffusion = self._diffusion(found["D"][2])
            fingers[(cls.name, frozenset(net for net, *_ in found.values()))].append(finger)
        return fingers

    def _diffusion(self, point):
        for index, polygon in enumerate(self.diffusions):
            if polygon.inside(point):
                return index
        raise ExtractionError(f"a transistor's drain at {point} lies on no diffusion")

    def _compare(self):
        comparer = db.NetlistComparer()
        self.lvs.reference = self.schematic
        if not self.lvs.compare(comparer):
            raise ExtractionError("the layout does not match the schematic netlist: " + self._mismatch())
        names, devices = {}, {}
        xref = self.lvs.xref()
        for pair in xref.each_circuit_pair():
            for net_pair in xref.each_net_pair(pair):
                if net_pair.first() is not None and net_pair.second() is not None:
                    names[net_pair.first().cluster_id] = net_pair.second().name.lower()
            for device_pair in xref.each_device_pair(pair):
                if device_pair.first() is not None and device_pair.second() is not None:
                    devices[device_pair.first().id()] = device_pair.second().name.lower()
        top = self.schematic.top_circuit()
        ports = [pin.name().lower() for pin in top.each_pin()]
        return names, devices, ports

    def _labels(self, circuit):
        """Without a schematic, nets are named by their labels and the substrate."""
        names, ports = {}, []
        for net in circuit.each_net():
            if net.name:
                names[net.cluster_id] = net.name.lower()
                ports.append(net.name.lower())
        return names, {}, ports

    def _mismatch(self):
        lines = []
        xref = self.lvs.xref()
        for pair in xref.each_circuit_pair():
            for net_pair in xref.each_net_pair(pair):
                if net_pair.status() != db.NetlistCrossReference.Match:
                    first = net_pair.first().expanded_name() if net_pair.first() else "-"
                    second = net_pair.second().name if net_pair.second() else "-"
                    lines.append(f"net {first} / {second}")
            for device_pair in xref.each_device_pair(pair):
                if device_pair.status() != db.NetlistCrossReference.Match:
                    first = device_pair.first().expanded_name() if device_pair.first() else "-"
                    second = device_pair.second().name if device_pair.second() else "-"
                    lines.append(f"device {first} / {second}")
        return "; ".join(lines[:8]) or "circuits differ"

    # RC network

    def _network(self, circuit, names, device_names, ports, fingers, spirals):
        stack, nodes = self.stack, Nodes()
        pwell_net = self._net_at(circuit, self.pwell, self._pwell_point())
        if pwell_net is None:
            raise ExtractionError("no substrate")
        substrate_net = pwell_net.cluster_id
        if substrate_net not in names:
            names[substrate_net] = self.substrate_name or "sub"
            if names[substrate_net] not in ports:
                ports.append(names[substrate_net])
        substrate = nodes.new(substrate_net)

        self.channels = Grid([Piece("channel", None, box, None) for box in _rectangles(self.channel)], round(20.0 / self.dbu))

        # long routes of the RF nets, each with an inductor at its middle
        segments, places = self._route_segments(circuit, names, substrate_net)
        selfs, mutuals = routes.inductances(segments)
        middles = {places[index]: index for index, _ in selfs}
        series = {}

        # pieces of every net on every wiring layer, and the diffusion under the contacts
        pieces = {name: [] for name in WIRING + ("Activ",)}
        resistors = []
        for net in circuit.each_net():
            key = net.cluster_id
            for layer in WIRING:
                region = self.lvs.shapes_of_net(net, self.metal[layer], True)
                if not region.is_empty():
                    resistors += self._wire(layer, key, region, nodes, pieces[layer], middles, series)
            for region, joined in ((self.lvs.shapes_of_net(net, self.sd, True), False),
                                   (self.lvs.shapes_of_net(net, self.ptap, True), True)):
                for polygon in region.merged().each():
                    node = substrate if joined else nodes.new(key)
                    if joined and key != substrate_net:
                        raise ExtractionError(f"a substrate tie at {polygon.bbox()} is not on the substrate net")
                    for box in _rectangles(db.Region(polygon)):
                        pieces["Activ"].append(Piece("Activ", key, box, node))
        grids = {name: Grid(found, round(20.0 / self.dbu)) for name, found in pieces.items()}
        self.pieces = pieces

        # vias and contacts
        for net in circuit.each_net():
            key = net.cluster_id
            for via, (lower, upper) in list(VIAS.items()) + [("Cont", (None, "Metal1"))]:
                region = self.lvs.shapes_of_net(net, self.vias[via] if via != "Cont" else self.cont, True)
                groups = defaultdict(int)
                for cut in region.merged().each():
                    centre = cut.bbox().center()
                    top = grids[upper].at(centre)
                    if lower is None:
                        bottom = grids["GatPoly"].at(centre)
                        landing = "GatPoly"
                        if bottom is None or bottom.net != key:
                            bottom, landing = grids["Activ"].at(centre), "Activ"
                        name = CONTACTS[landing]
                    else:
                        bottom, name = grids[lower].at(centre), via
                    if top is None or bottom is None or top.net != key or bottom.net != key:
                        raise ExtractionError(f"{via} at {centre} lands on no wire of its net")
                    groups[(bottom.node, top.node, name)] += 1
                for (a, b, name), count in groups.items():
                    resistors.append((a, b, stack.vias[name] / count, name, None))

        inductors, couplings = self._inductors(selfs, mutuals, series)
        extraction = Extraction(self.top.name, ports, names, substrate, nodes, resistors=resistors,
                                inductors=inductors, couplings=couplings,
                                sheets={name: stack.conductors[name].sheet for name in WIRING})
        self._devices(extraction, fingers, device_names, grids, spirals)
        self._capacitances(extraction, grids)
        self._merge(extraction)
        self._name_nodes(extraction, grids)
        return extraction

    def _rf_nets(self, names, substrate_net):
        """Nets that reach a spiral, other than the supplies and the substrate, or those named."""
        if self.rf_names is None:
            return {key for key in self.spiral_nets if key != substrate_net and names.get(key) not in SUPPLY_NETS}
        found = {key for key, name in names.items() if name in self.rf_names}
        missing = sorted(self.rf_names - {names[key] for key in found})
        if missing:
            raise ExtractionError(f"RF net {', '.join(missing)} is not in the layout")
        return found

    def _route_segments(self, circuit, names, substrate_net):
        """The RF nets' rectangles on the metals that are at least twice as long as wide, and where each lies."""
        rf_nets = self._rf_nets(names, substrate_net)
        segments, places = [], []
        for net in circuit.each_net():
            key = net.cluster_id
            if key not in rf_nets:
                continue
            for layer in METALS:
                region = self.lvs.shapes_of_net(net, self.metal[layer], True)
                for box in _rectangles(region):
                    segment = _route_segment(box, self.dbu, names.get(key, str(key)), layer, self.stack.conductors[layer])
                    if segment is not None:
                        segments.append(segment)
                        places.append((key, layer, _corners(box)))
        return segments, places

    def _inductors(self, selfs, mutuals, series):
        """Inductors in the order of their segments, and the coupling coefficient of every mutual."""
        order, inductors = {}, []
        for index, henry in selfs:
            if index not in series:
                raise ExtractionError(f"route segment {index} got no inductor")
            middle, upper = series[index]
            order[index] = len(inductors)
            inductors.append((middle, upper, henry))
        matrix = np.diag([henry for _, _, henry in inductors])
        couplings = []
        for first, second, mutual in mutuals:
            i, j = order[first], order[second]
            matrix[i, j] = matrix[j, i] = mutual
            couplings.append((i, j, mutual / math.sqrt(inductors[i][2] * inductors[j][2])))
        # a matrix that is not positive definite would make the routes a source of energy
        if inductors and np.linalg.eigvalsh(matrix).min() <= 0:
            raise ExtractionError("the inductance matrix of the routes is not positive definite")
        return inductors, couplings

    def _pwell_point(self):
        for polygon in self.pwell.each():
            return _inside(db.Region(polygon))
        raise ExtractionError("no substrate")

    def _net_at(self, circuit, region, point):
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        for net in circuit.each_net():
            if not self.lvs.shapes_of_net(net, region, True).interacting(probe).is_empty():
                return net
        return None

    def _wire(self, layer, net, region, nodes, found, middles=None, series=None):
        """Pieces of one net on one layer, with a resistor between every two that touch.

        A rectangle in `middles` is cut into an even number of pieces, and the
        resistor across its middle ends at a new node, from which its inductor
        will run to the upper piece. `series` gets (new node, upper piece's node)
        under the rectangle's segment index.
        """
        sheet = self.stack.conductors[layer].sheet
        row, splits = [], []
        for box in _rectangles(region):
            index = middles.get((net, layer, _corners(box))) if middles else None
            options = {"least": 2, "even": True} if index is not None else {}
            parts = [Piece(layer, net, part, nodes.new(net)) for part in _cut(box, self.dbu, **options)]
            if index is not None:
                half = len(parts) // 2
                splits.append((index, parts[half - 1].node, parts[half].node))
            row += parts
        found.extend(row)
        grid = Grid(row, round(20.0 / self.dbu))
        # A gate finger fed from its ends carries current that falls off along it, so
        # its centre-to-end resistance is a third of the lumped one (R/12 across two ends).
        spread = {piece.node: GATE_SPREAD if layer == "GatPoly" and any(True for _ in self.channels.overlapping(piece.box))
                  else 1.0 for piece in row}
        resistors = []
        for piece in row:
            for other in grid.overlapping(piece.box.enlarged(1, 1)):
                if other.node <= piece.node:
                    continue
                near = _squares(piece.box, other.box)
                if near is None:
                    continue
                squares = near * spread[piece.node] + _squares(other.box, piece.box) * spread[other.node]
                resistors.append((piece.node, other.node, sheet * squares, layer, squares))

        # split the resistor across each route's middle for its inductor
        for index, lower, upper in splits:
            hits = [place for place, (a, b, *_) in enumerate(resistors) if {a, b} == {lower, upper}]
            if len(hits) != 1:
                raise ExtractionError(f"the middle of a {layer} route has {len(hits)} resistors across it")
            _, _, ohms, _, squares = resistors[hits[0]]
            middle = nodes.new(net)
            resistors[hits[0]] = (lower, middle, ohms, layer, squares)
            series[index] = (middle, upper)
        return resistors

    def _devices(self, extraction, fingers, device_names, grids, spirals):
        """Every device as drawn: a multi-finger transistor is written finger by finger at its own nodes."""
        circuit = self.lvs.netlist().top_circuit()
        counts = defaultdict(int)
        for device in circuit.each_device():
            cls = device.device_class()
            model = cls.name.lower()
            nets = frozenset(device.net_for_terminal(d.id()).cluster_id for d in cls.terminal_definitions())
            group = sorted(fingers.get((cls.name, nets), ()), key=lambda f: (f.position.x, f.position.y))
            if not group:
                raise ExtractionError(f"{model} at {device.trans.disp}: its fingers are lost")
            counts[model] += 1
            name = device_names.get(device.id(), f"x{model}{counts[model]}")
            if not name.startswith("x"):
                name = "x" + name
            if model != kit.NMOS and len(group) != 1:
                raise ExtractionError(f"{len(group)} {model} in parallel at {device.trans.disp}: draw one")
            forms = Counter(finger.diffusion for finger in group)
            if model == kit.NMOS and self.forms is not None:
                self._check_form(name, group[0], sorted(forms.values()), extraction.net_names)
            for index, finger in enumerate(group, 1):
                nodes = {terminal: self._attach(value, grids, extraction) for terminal, value in finger.terminals.items()}
                params = finger.params
                if model == kit.NMOS:
                    # Each finger is written as its share of the whole transistor, so the model
                    # sees the drawn finger count in ng and the finger at its own nodes.
                    ng = forms[finger.diffusion]
                    values = {"w": params["W"] * ng, "l": params["L"], "ng": ng, "m": 1 / ng,
                              "as": params["AS"] * ng, "ad": params["AD"] * ng,
                              "ps": params["PS"] * ng, "pd": params["PD"] * ng}
                    pins = [nodes["D"], nodes["G"], nodes["S"], nodes["B"]]
                elif model == kit.MIM:
                    box = finger.terminals["A"][3]
                    values = {"w": box.width() * self.dbu, "l": box.height() * self.dbu}
                    pins = [nodes["A"], nodes["B"]]
                elif model == kit.RPPD:
                    values = {"w": params["W"], "l": params["L"], "b": 0}
                    pins = [nodes["A"], nodes["B"], nodes["W"]]
                else:
                    values = dict(spirals[device.id()])
                    pins = [nodes["A"], nodes["B"], extraction.substrate]
                    self._spiral_caps(extraction, nodes["A"], nodes["B"], values)
                label = f"{name}_{index}" if len(group) > 1 else name
                extraction.devices.append((label, model, pins, values))

    def _check_form(self, name, finger, drawn, net_names):
        """The finger counts drawn on each diffusion must be those the schematic gives the device."""
        net = {terminal: net_names.get(value[0]) for terminal, value in finger.terminals.items()}
        key = (net["G"], frozenset((net["D"], net["S"])), net["B"])
        written = sorted(self.forms.get(key, []))
        if written != drawn:
            raise ExtractionError(f"{name}: the schematic gives ng={'+'.join(map(str, written)) or 'none'} "
                                  f"and the layout draws {'+'.join(map(str, drawn))} fingers on a diffusion")

    def _attach(self, terminal, grids, extraction):
        """The node of a device terminal: the piece under a point inside it."""
        net, where, point, _ = terminal
        if where == "pwell":
            return extraction.substrate
        layer = {"sd": "Activ", "poly": "GatPoly", "gate": "GatPoly", "mim": "TopMetal1",
                 "mim_bottom": "Metal5", "rppd_heads": "GatPoly"}.get(where, where)
        piece = grids[layer].at(point) if layer in grids else None
        if piece is None or piece.net != net:
            raise ExtractionError(f"a device terminal at {point} on {layer} has no wire of its net")
        return piece.node

    def _spiral_caps(self, extraction, a, b, size):
        caps = spiral_parasitics(size)
        nodes, substrate_net = extraction.nodes, extraction.nodes.net[extraction.substrate]
        extraction.capacitors.append((a, b, caps.winding, "spiral"))
        for node in (a, b):
            under = nodes.new(substrate_net)
            extraction.capacitors.append((node, under, caps.oxide, "spiral"))
            extraction.capacitors.append((under, extraction.substrate, caps.substrate_c, "spiral"))
            extraction.resistors.append((under, extraction.substrate, caps.substrate_r, "substrate", None))

    def _capacitances(self, extraction, grids):
        stack = self.stack
        union = {name: db.Region([p.box for p in grids[name].pieces]).merged() for name in WIRING + ("Activ",)}
        below = ("Activ",) + WIRING
        for index, layer in enumerate(WIRING):
            area = union[layer]
            if layer == "GatPoly":
                area = area - self.channel
            if layer == "TopMetal1":
                area = area - self.mim
            lower_layers = list(reversed(below[:index + 1]))
            for lower in lower_layers:
                overlap = area & union[lower]
                if not overlap.is_empty():
                    self._plates(extraction, grids[layer], grids[lower], overlap, stack.plate(layer, lower))
                    area = area - union[lower]
            if not area.is_empty():
                self._plates(extraction, grids[layer], None, area, stack.plate(layer))
            self._fringes(extraction, grids[layer], union[layer], stack.fringe(layer))
            self._neighbours(extraction, grids[layer], union[layer], layer)

    def _plates(self, extraction, upper, lower, region, density):
        um2 = self.dbu * self.dbu
        for box in _rectangles(region):
            for top in upper.overlapping(box):
                part = box & top.box
                if part.empty() or part.area() == 0:
                    continue
                if lower is None:
                    extraction.capacitors.append((top.node, extraction.substrate, density * part.area() * um2, "area"))
                    continue
                for bottom in lower.overlapping(part):
                    shared = part & bottom.box
                    if shared.empty() or shared.area() == 0 or bottom.net == top.net:
                        continue
                    extraction.capacitors.append((top.node, bottom.node, density * shared.area() * um2, "crossing"))

    def _fringes(self, extraction, grid, region, per_um):
        for edge in region.edges().each():
            piece = self._edge_piece(grid, edge)
            extraction.capacitors.append((piece.node, extraction.substrate, per_um * edge.length() * self.dbu, "fringe"))

    def _edge_piece(self, grid, edge):
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        dx, dy = edge.dx(), edge.dy()
        norm = max(abs(dx), abs(dy))
        for sign in (1, -1):
            # a point one unit beside the edge, on either side
            point = db.Point(middle.x + sign * round(dy / norm), middle.y - sign * round(dx / norm))
            piece = grid.at(point)
            if piece is not None:
                return piece
        raise ExtractionError(f"no piece beside the edge {edge}")

    def _neighbours(self, extraction, grid, region, layer):
        metal = self.stack.conductors[layer]
        reach = round(COUPLING_REACH * metal.thickness / self.dbu)
        sidewall = self.stack.sidewall(layer)
        pairs = region.isolated_check(reach, False, db.Region.Projection)
        for pair in pairs.each():
            first, second = pair.first, pair.second
            run = min(first.length(), second.length())
            space = pair.distance()
            if run == 0 or space == 0:
                continue
            a, b = self._edge_piece(grid, first), self._edge_piece(grid, second)
            if a.net == b.net:
                continue
            extraction.capacitors.append((a.node, b.node, sidewall * run / space, "neighbour"))

    def _merge(self, extraction):
        """Joins the nodes of resistors below R_MERGE and renumbers every element."""
        nodes = extraction.nodes
        kept = []
        for a, b, ohms, layer, squares in extraction.resistors:
            if ohms < R_MERGE:
                nodes.join(a, b)
            else:
                kept.append((a, b, ohms, layer, squares))
        extraction.resistors = [(nodes.find(a), nodes.find(b), ohms, layer, squares)
                                for a, b, ohms, layer, squares in kept if nodes.find(a) != nodes.find(b)]
        extraction.capacitors = [(nodes.find(a), nodes.find(b), farad, kind)
                                 for a, b, farad, kind in extraction.capacitors if nodes.find(a) != nodes.find(b)]
        # an inductor is never dropped, because its index names it in the couplings
        inductors = []
        for a, b, henry in extraction.inductors:
            a, b = nodes.find(a), nodes.find(b)
            if a == b:
                raise ExtractionError(f"an inductor of {henry * 1e12:.3g} pH on net "
                                      f"{extraction.net_names.get(nodes.net[a])} is shorted by merged resistors")
            inductors.append((a, b, henry))
        extraction.inductors = inductors
        extraction.devices = [(name, model, [nodes.find(n) for n in pins], params)
                              for name, model, pins, params in extraction.devices]
        extraction.substrate = nodes.find(extraction.substrate)

    def _name_nodes(self, extraction, grids):
        """The node under a net's label keeps the bare name, every other is NET__k."""
        nodes = extraction.nodes
        bare = {}
        for layer in METALS:
            texts = self.layer(layer, kit.LABEL_DATATYPE, text=True)
            for text in texts.each():
                where = text.trans.disp
                piece = grids[layer].at(db.Point(where.x, where.y))
                if piece is not None and extraction.net_names.get(piece.net) == text.string.lower():
                    bare.setdefault(piece.net, nodes.find(piece.node))
        used = {nodes.find(n) for n in _all_nodes(extraction)}
        counters = defaultdict(int)
        names = {}
        for node in sorted(used):
            net = nodes.net[node]
            base = extraction.net_names.get(net)
            if base is None:
                raise ExtractionError(f"a net of the layout has no name in the schematic (cluster {net})")
            if bare.setdefault(net, node) == node:
                names[node] = base
            else:
                counters[net] += 1
                names[node] = f"{base}__{counters[net]}"
        extraction.node_names = names


def spiral_parasitics(size):
    """The capacitances and substrate resistance that the spiral model holds, for w, s, d in um and nr_r."""
    spiral = passives.Spiral(size["w"] * UM, size["s"] * UM, size["d"] * UM, int(size["nr_r"]))
    return passives.capacitances(spiral)


def _all_nodes(extraction):
    for a, b, *_ in extraction.resistors:
        yield a
        yield b
    for a, b, *_ in extraction.capacitors:
        yield a
        yield b
    for a, b, _ in extraction.inductors:
        yield a
        yield b
    for _, _, pins, _ in extraction.devices:
        yield from pins
    yield extraction.substrate


def _inside(region):
    """A point inside the first polygon of a region."""
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            return part.bbox().center()
    raise ExtractionError("an empty terminal")


def extract(gds, schematic=None, cell=None, stack_path=None, substrate=None, rf_nets=None):
    """The RC network of a layout, with inductors on the long routes of its RF nets.

    The RF nets are those that reach a spiral, other than SUPPLY_NETS and the
    substrate. `rf_nets` (a set of names) replaces that rule.
    """
    stack = read_stack(stack_path)
    extractor = _Extractor(gds, schematic, stack, cell=cell, substrate=substrate, rf_nets=rf_nets)
    return extractor.run()


# netlist

def _si(value, unit=""):
    return f"{value:.6g}{unit}"


def _shorted_names(extraction):
    """Node names with the two ends of every inductor under one name, the bare one where there is one."""
    names = extraction.node_names
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, _ in extraction.inductors:
        a, b = find(a), find(b)
        if a != b:
            keep, drop = (b, a) if "__" in names[a] and "__" not in names[b] else (a, b)
            parent[drop] = keep
    return {node: names[find(node)] for node in names}


def without_wiring(extraction):
    """A copy with every wire removed: each net is one node, and the spirals keep the capacitances
    and substrate resistors that stand beside them, as the schematic's spiral model holds them."""
    inner = {node for a, b, _, layer, _ in extraction.resistors if layer == "substrate" for node in (a, b)}
    inner.discard(extraction.substrate)
    single, names = {}, {}

    def node(old):
        if old in inner:
            names[old] = extraction.node_names[old]
            return old
        net = extraction.nodes.net[old]
        kept = single.setdefault(net, old)
        names[kept] = extraction.net_names[net]
        return kept

    copy = Extraction(extraction.cell, list(extraction.ports), extraction.net_names, node(extraction.substrate),
                      extraction.nodes, sheets=dict(extraction.sheets))
    copy.devices = [(name, model, [node(n) for n in pins], params) for name, model, pins, params in extraction.devices]
    copy.resistors = [(node(a), node(b), ohms, layer, squares)
                      for a, b, ohms, layer, squares in extraction.resistors if layer == "substrate"]
    copy.capacitors = [(node(a), node(b), farad, kind) for a, b, farad, kind in extraction.capacitors if kind == "spiral"]
    copy.node_names = names
    return copy


def resistor_value(layer, ohms, sheets):
    """A wire resistor's value as the netlist writes it: the thick metals scaled by the corner's sheet
    over the typical one in `sheets` (ohm/sq by layer), and every layer with its temperature coefficient."""
    if layer in CORNER_SHEET:
        return f"{ohms:.6g} scale={{{CORNER_SHEET[layer]}/{sheets[layer]:g}}} tc1={SHEET_TC[layer]:g}"
    if layer in SHEET_TC:
        return f"{ohms:.6g} tc1={SHEET_TC[layer]:g}"
    return f"{ohms:.6g}"


def write(extraction, path, source="", inductors=True):
    """The extraction as one subcircuit. Without `inductors` every inductor is a short and no K line is written."""
    shorted = not inductors and bool(extraction.inductors)
    names = _shorted_names(extraction) if shorted else extraction.node_names
    ports = extraction.ports
    missing = [port for port in ports if port not in names.values()]
    if missing:
        raise ExtractionError(f"ports {', '.join(missing)} have no node in the layout")
    lines = [f"* {extraction.cell}, extracted from {source} by violet_match.extract (generated)",
             "* thick-metal wires are written at typical sheet resistance and scaled to the corner's rsh_tm1 and rsh_tm2",
             "* a transistor of ng fingers on one diffusion is written finger by finger, each as m=1/ng of the whole"]
    if shorted:
        lines.append(f"* the {len(extraction.inductors)} route inductors are shorted here, "
                     "because signoff takes no L element; --routed writes them")
    lines.append(f".subckt {extraction.cell} {' '.join(ports)}")
    for name, model, pins, params in extraction.devices:
        nodes = " ".join(names[n] for n in pins)
        if model == kit.NMOS:
            share = f" m={params['m']:.10g}" if params["ng"] > 1 else ""
            values = (f"w={_si(params['w'], 'u')} l={_si(params['l'], 'u')} ng={params['ng']}{share} "
                      f"as={_si(params['as'], 'p')} ad={_si(params['ad'], 'p')} "
                      f"ps={_si(params['ps'], 'u')} pd={_si(params['pd'], 'u')}")
        elif model == kit.MIM:
            values = f"w={_si(params['w'], 'u')} l={_si(params['l'], 'u')}"
        elif model == kit.RPPD:
            values = f"w={_si(params['w'], 'u')} l={_si(params['l'], 'u')} b=0"
        else:
            values = " ".join(f"{key}={_si(params[key], 'u')}" for key in ("w", "s", "d")) + \
                     f" nr_r={int(params['nr_r'])} caps=0"
        lines.append(f"{name} {nodes} {model} {values}")
    for index, (a, b, ohms, layer, squares) in enumerate(extraction.resistors, 1):
        lines.append(f"R{index} {names[a]} {names[b]} {resistor_value(layer, ohms, extraction.sheets)}")
    for index, (a, b, farad, kind) in enumerate(extraction.capacitors, 1):
        lines.append(f"C{index} {names[a]} {names[b]} {farad:.6g}")
    if not shorted:
        for index, (a, b, henry) in enumerate(extraction.inductors, 1):
            lines.append(f"L{index} {names[a]} {names[b]} {henry:.6g}")
        for index, (first, second, k) in enumerate(extraction.couplings, 1):
            lines.append(f"K{index} L{first + 1} L{second + 1} {k:.6g}")
    lines.append(".ends")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="violet-match extract", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("schematic", help="the schematic netlist, which names the nets and gives the port order")
    parser.add_argument("out")
    parser.add_argument("--cell")
    parser.add_argument("--stack", help="ITF layer stack (default: the kit's typical)")
    parser.add_argument("--routed", metavar="OUT",
                        help="also write the netlist that keeps the route inductors and their couplings, which "
                             "signoff does not accept (OUT has them shorted)")
    args = parser.parse_args(argv)
    try:
        extraction = extract(args.gds, args.schematic, cell=args.cell, stack_path=args.stack)
        figures = extraction.inductance()
        write(extraction, args.out, source=args.gds, inductors=False)
        if args.routed:
            write(extraction, args.routed, source=args.gds, inductors=True)
    except (ExtractionError, ValueError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    per_net = ", ".join(f"{net} {henry * 1e9:.3f} nH" for net, henry in sorted(figures.items()))
    kept = f", kept in {args.routed}" if args.routed else ""
    print(f"extract: {args.out}: {len(extraction.devices)} devices, {len(extraction.resistors)} resistors, "
          f"{len(extraction.capacitors)} capacitors, {extraction.capacitance() * 1e15:.1f} fF, "
          f"{len(extraction.inductors)} inductors shorted{kept}" + (f" ({per_net})" if per_net else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
